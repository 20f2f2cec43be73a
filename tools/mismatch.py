#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch.py    seeded threshold offsets for one cell's devices
# ----------------------------------------------------------------------------

import math
import random
import re


class MismatchError(ValueError):
    pass


def seeded(text, cell, seed, vtsigma, rename=None):
    """The netlist with every device of cell given a delvtrand drawn from
    seed, sigma vtsigma/sqrt(nfin). With rename, only that cell is returned,
    under the new name, so that several seeds can share one deck."""
    draw = random.Random(seed)
    out, inside, found, count = [], False, False, 0
    for line in text.split("\n"):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1] == cell:
            inside, found = True, True
            if rename:
                line = line.replace(cell, rename, 1)
        elif inside and words[:1] and words[0].lower() == ".ends":
            inside = False
            if rename:
                out.append(line)
                continue
        elif inside and words and words[0][0] in "Nn":
            fins = re.search(r"\bnfin=(\d+)", line)
            if not fins or "delvtrand" in line:
                raise MismatchError(f"device line without a plain nfin or with its own delvtrand: {line}")
            line += f" delvtrand={draw.gauss(0, vtsigma / math.sqrt(int(fins[1]))):.6g}"
            count += 1
        if inside or not rename:
            out.append(line)
    if not found:
        raise MismatchError(f"no .subckt {cell} in the netlist")
    if not count:
        raise MismatchError(f"no device of {cell} found in the netlist")
    return "\n".join(out)
