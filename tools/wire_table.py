#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wire_table.py    ring, divider and loop figures at wirescale 1 and 2
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
SCALES  = (1, 2)

# (label, bench, log, figure, digits)
FIGURES = (
    ("Lowest frequency (GHz)",              "ring",    "post.log",    "f_low_ghz",            3),
    ("Highest frequency (GHz)",             "ring",    "post.log",    "f_high_ghz",           3),
    ("Least band overlap (%)",              "ring",    "post.log",    "overlap_pct",          1),
    ("Gain at 3.625 GHz (MHz/V)",           "ring",    "post.log",    "kvco_mhz_per_v",       0),
    ("Least gain in 3.2 to 4.0 GHz (MHz/V)", "ring",   "post.log",    "kvco_least_mhz_per_v", 0),
    ("Most gain in 3.2 to 4.0 GHz (MHz/V)", "ring",    "post.log",    "kvco_most_mhz_per_v",  0),
    ("Ring power at 3.625 GHz (uW)",        "ring",    "post.log",    "power_3625_uw",        1),
    ("First cell top rate (GHz)",           "divider", "command.log", "top_ghz",              2),
    ("Divider power at 4.0 GHz (uW)",       "divider", "command.log", "power_uw",             2),
    ("Phase margin, worst band (deg)",      "model",   "command.log", "pm_deg",               2),
    ("Bandwidth at 3.625 GHz (MHz)",        "model",   "command.log", "bw_mhz",               3),
)

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class TableError(Exception):
    pass


def printed(path):
    """Every 'name = number' line of a bench log."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    values = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{path}: '{line.strip()}' is not a number") from None
    return values


def run_folder(root, corner, scale):
    """The run folder of one corner and wirescale, as signoff names it."""
    for name in (f"{corner}_wirescale_{scale}", f"{corner}_wirescale_{float(scale)}"):
        if (Path(root) / name).is_dir():
            return Path(root) / name
    raise TableError(f"{root} has no run at {corner} with wirescale {scale}")


def figure(roots, bench, log, name, corner, scale):
    values = printed(run_folder(roots[bench], corner, scale) / log)
    if name not in values:
        raise TableError(f"{bench} at {corner}, wirescale {scale}: {log} prints no {name}")
    return values[name]


def table(roots):
    header = "| Figure | Corner | Wirescale 1 | Wirescale 2 | Move |"
    lines = [header, "|---|---|---|---|---|"]
    for label, bench, log, name, digits in FIGURES:
        for corner in CORNERS:
            single, double = (figure(roots, bench, log, name, corner, scale) for scale in SCALES)
            if single == 0:
                raise TableError(f"{bench} {name} at {corner} is 0 with single wire loads")
            move = (double / single - 1) * 100
            lines.append(f"| {label} | {corner} | {single:.{digits}f} | {double:.{digits}f} | {move:+.1f}% |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the figures that move with doubled wire loads.")
    parser.add_argument("--ring", required=True, help="folder of the ring bench's runs at wirescale 1 and 2")
    parser.add_argument("--divider", required=True, help="folder of the divider bench's runs")
    parser.add_argument("--model", required=True, help="folder of the model bench's runs")
    arguments = parser.parse_args(argv)
    try:
        text = table({"ring": arguments.ring, "divider": arguments.divider, "model": arguments.model})
    except TableError as error:
        sys.exit(f"wire_table.py: {error}")
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
