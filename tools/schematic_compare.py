#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# schematic_compare.py    leaf netlists compared as graphs
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tarfile
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from io import BytesIO
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Drain and source of the kit's FinFETs (BSIM-CMG) are interchangeable, so an N
# device gives both the same terminal class. Two-terminal passives likewise.
TERMINALS = {
    "N": ("ds", "g", "ds", "b"),
    "R": ("end", "end"),
    "C": ("end", "end"),
    "L": ("end", "end"),
    "V": ("plus", "minus"),
    "I": ("plus", "minus"),
}
GLOBAL_NETS = {"0", "gnd"}
SEARCH_LIMIT = 20000

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


class CompareError(Exception):
    """A netlist that cannot be read or a comparison that cannot be decided."""


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    kind: str
    signature: tuple
    terminals: list


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def nets(self):
        found = list(self.ports)
        for device in self.devices:
            for _, net in device.terminals:
                if net not in found:
                    found.append(net)
        return found


def tokens(line):
    """Words of a SPICE line, a {...} expression kept whole."""
    words, current, depth = [], "", 0
    for char in line:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise CompareError(f"unbalanced brace in: {line.strip()}")
        if char.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        elif not char.isspace():
            current += char
    if depth:
        raise CompareError(f"unbalanced brace in: {line.strip()}")
    if current:
        words.append(current)
    return words


def normal_value(text):
    """One spelling for a value: numbers by magnitude, expressions in lower case."""
    text = text.lower()
    match = NUMBER.match(text)
    if match:
        value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
        return f"{value:.12g}"
    return text


def parameters(words, line):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise CompareError(f"expected key=value, found '{word}' in: {line}")
        key = key.lower()
        if key in found:
            raise CompareError(f"parameter {key} given twice in: {line}")
        found[key] = normal_value(value)
    return tuple(sorted(found.items()))


def element(line):
    words = tokens(line)
    name, kind = words[0], words[0][0].upper()

    if kind == "N":
        if len(words) < 6 or any("=" in word for word in words[1:6]):
            raise CompareError(f"device needs four nodes and a model: {line}")
        nodes, model = words[1:5], words[5].lower()
        signature = (kind, model, None, parameters(words[6:], line))
        classes = TERMINALS[kind]
    elif kind in TERMINALS:
        if len(words) < 4 or any("=" in word for word in words[1:4]):
            raise CompareError(f"element needs two nodes and a value: {line}")
        nodes = words[1:3]
        signature = (kind, None, normal_value(words[3]), parameters(words[4:], line))
        classes = TERMINALS[kind]
    elif kind == "X":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2 or any("=" in word for word in words[1:len(plain) + 1]):
            raise CompareError(f"instance needs nodes and a subcircuit: {line}")
        nodes, model = plain[:-1], plain[-1].lower()
        signature = (kind, model, len(nodes), parameters(words[len(plain) + 1:], line))
        classes = tuple(f"pin{index}" for index in range(len(nodes)))
    else:
        raise CompareError(f"element of an unknown kind: {line}")
    return Device(name, kind, signature, list(zip(classes, nodes)))


def parse(text, source="netlist"):
    """The one .subckt of a leaf netlist."""
    lines = text.replace("\r", "").replace("\n+", " ").split("\n")
    netlist, ended = None, False
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        where = f"{source} line {number}"
        if lower.startswith(".subckt"):
            words = line.split()
            if netlist is not None or len(words) < 2:
                raise CompareError(f"{where}: a second or empty .subckt")
            if len(set(words[2:])) != len(words[2:]):
                raise CompareError(f"{where}: a port is listed twice")
            netlist = Netlist(words[1], words[2:])
        elif lower.startswith(".ends"):
            if netlist is None or ended:
                raise CompareError(f"{where}: .ends without its .subckt")
            ended = True
        elif netlist is None or ended:
            if not lower.startswith((".end", ".title")):
                raise CompareError(f"{where}: line outside the subcircuit: {line}")
        elif line.startswith(".") or not line[0].isalpha():
            raise CompareError(f"{where}: unexpected line: {line}")
        else:
            try:
                netlist.devices.append(element(line))
            except CompareError as error:
                raise CompareError(f"{where}: {error}") from None
    if netlist is None or not ended:
        raise CompareError(f"{source}: no complete .subckt ... .ends")
    if not netlist.devices:
        raise CompareError(f"{source}: {netlist.name} holds no devices")
    names = Counter(device.name.lower() for device in netlist.devices)
    twice = [name for name, count in names.items() if count > 1]
    if twice:
        raise CompareError(f"{source}: instance {twice[0]} appears twice")
    return netlist


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} does not exist")
    return parse(path.read_text(), str(path))


# ----------------------------------------------------------------------------
# Graph matching
# ----------------------------------------------------------------------------

class Graph:
    """Devices and nets of one netlist, with integer colours."""

    def __init__(self, netlist):
        self.netlist = netlist
        self.nets = netlist.nets()
        index = {net: position for position, net in enumerate(self.nets)}
        self.pins = [[(cls, index[net]) for cls, net in device.terminals] for device in netlist.devices]
        self.attached = [[] for _ in self.nets]
        for number, pins in enumerate(self.pins):
            for cls, net in pins:
                self.attached[net].append((cls, number))

    def start(self, table):
        devices = [table.setdefault(("device",) + device.signature, len(table)) for device in self.netlist.devices]
        nets = []
        for position, net in enumerate(self.nets):
            if net in self.netlist.ports:
                key = ("port", self.netlist.ports.index(net))
            elif net.lower() in GLOBAL_NETS:
                key = ("global", net.lower())
            else:
                key = ("net",)
            nets.append(table.setdefault(key, len(table)))
        return devices, nets

    def step(self, colours, table):
        devices, nets = colours
        new_devices = [table.setdefault(("d", devices[number], tuple(sorted((cls, nets[net]) for cls, net in pins))),
                                        len(table)) for number, pins in enumerate(self.pins)]
        new_nets = [table.setdefault(("n", nets[net], tuple(sorted((cls, new_devices[device])
                                                                      for cls, device in self.attached[net]))),
                                     len(table)) for net in range(len(self.nets))]
        return new_devices, new_nets


def histogram(colours):
    return Counter(colours[0]), Counter(colours[1])


def classes(colours):
    return len(set(colours[0])) + len(set(colours[1]))


def refine(before, after, colours_before, colours_after):
    """Colour refinement of both graphs with one shared table until stable."""
    while True:
        table = {}
        next_before = before.step(colours_before, table)
        next_after = after.step(colours_after, table)
        if (classes(next_before) == classes(colours_before)
                and classes(next_after) == classes(colours_after)):
            return next_before, next_after
        colours_before, colours_after = next_before, next_after


def exact(before, after, device_map, net_map):
    """True when the bijection carries every device and port of before onto after."""
    for number, pins in enumerate(before.pins):
        other = device_map[number]
        if before.netlist.devices[number].signature != after.netlist.devices[other].signature:
            return False
        mapped = sorted((cls, net_map[net]) for cls, net in pins)
        if mapped != sorted(after.pins[other]):
            return False
    for position, port in enumerate(before.netlist.ports):
        if after.nets[net_map[before.nets.index(port)]] != after.netlist.ports[position]:
            return False
    return True


def search(before, after, colours_before, colours_after, budget):
    budget[0] -= 1
    if budget[0] < 0:
        raise CompareError(f"no decision within {budget[1]} search steps")
    colours_before, colours_after = refine(before, after, colours_before, colours_after)
    if histogram(colours_before) != histogram(colours_after):
        return False

    # smallest class left to split
    best = None
    for part in (0, 1):
        for colour, count in Counter(colours_before[part]).items():
            if count > 1 and (best is None or count < best[2]):
                best = (part, colour, count)
    if best is None:
        device_map = {number: colours_after[0].index(colour) for number, colour in enumerate(colours_before[0])}
        net_map = {number: colours_after[1].index(colour) for number, colour in enumerate(colours_before[1])}
        return exact(before, after, device_map, net_map)

    # pair one member with each candidate in turn
    part, colour, _ = best
    chosen = colours_before[part].index(colour)
    fresh = max(max(colours_before[0] + colours_before[1]), max(colours_after[0] + colours_after[1])) + 1
    for candidate, other in enumerate(colours_after[part]):
        if other != colour:
            continue
        trial_before = [list(colours_before[0]), list(colours_before[1])]
        trial_after = [list(colours_after[0]), list(colours_after[1])]
        trial_before[part][chosen] = fresh
        trial_after[part][candidate] = fresh
        if search(before, after, trial_before, trial_after, budget):
            return True
    return False


def difference(before, after):
    """A short reason for a mismatch that counting alone shows."""
    kinds = Counter(device.signature for device in before.devices)
    others = Counter(device.signature for device in after.devices)
    for signature in sorted(set(kinds) | set(others), key=str):
        if kinds[signature] != others[signature]:
            kind, model, value, params = signature
            label = " ".join(str(part) for part in (kind, model, value) if part is not None)
            label += "".join(f" {key}={setting}" for key, setting in params)
            return f"{label}: {kinds[signature]} before, {others[signature]} after"
    if len(before.nets()) != len(after.nets()):
        return f"{len(before.nets())} nets before, {len(after.nets())} after"
    return "connections differ"


@dataclass
class Result:
    devices_before: int
    devices_after: int
    nets_before: int
    nets_after: int
    match: bool
    reason: str


def compare(before, after, limit=SEARCH_LIMIT):
    """Match two parsed netlists as graphs; port nets pair up by port order."""
    result = Result(len(before.devices), len(after.devices), len(before.nets()), len(after.nets()), False, "")
    if len(before.ports) != len(after.ports):
        result.reason = f"{len(before.ports)} ports before, {len(after.ports)} after"
        return result
    reason = difference(before, after)
    if reason != "connections differ":
        result.reason = reason
        return result
    graph_before, graph_after = Graph(before), Graph(after)
    table = {}
    start_before, start_after = graph_before.start(table), graph_after.start(table)
    result.match = search(graph_before, graph_after, start_before, start_after, [limit, limit])
    result.reason = "match" if result.match else "connections differ"
    return result


# ----------------------------------------------------------------------------
# Netlisting and record
# ----------------------------------------------------------------------------

def netlist_tree(tree, cell, folder):
    """Netlist tree/xschem/CELL.sch as the Makefile does, into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    raw = folder / f"{cell}.spice"
    raw.unlink(missing_ok=True)
    schematic = tree / "xschem" / f"{cell}.sch"
    if not schematic.is_file():
        raise CompareError(f"{schematic} does not exist")
    environment = dict(os.environ, FUJOR_XSCHEM=str(tree / "xschem" / "devices"))
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(tree / "xschem" / "xschemrc"),
                          "--tcl", "set undo_type memory", "-o", str(folder), str(schematic)],
                         env=environment, capture_output=True, text=True, cwd=tree)
    if run.returncode != 0 or not raw.is_file():
        raise CompareError(f"xschem failed on {schematic}: {(run.stderr or run.stdout).strip()[-300:]}")
    target = folder / f"{cell}.subckt.spice"
    run = subprocess.run([sys.executable, str(tree / "tools" / "netlist.py"), str(raw), str(target)],
                         capture_output=True, text=True, cwd=tree)
    if run.returncode != 0:
        raise CompareError(f"netlist.py failed on {cell}: {run.stderr.strip()}")
    return target


def revision_tree(revision, folder):
    """xschem/ and tools/netlist.py as they stand at a git revision."""
    archive = subprocess.run(["git", "archive", revision, "xschem", "tools/netlist.py"],
                             capture_output=True, cwd=ROOT)
    if archive.returncode != 0:
        raise CompareError(f"git archive {revision}: {archive.stderr.decode().strip()}")
    folder.mkdir(parents=True, exist_ok=True)
    with tarfile.open(fileobj=BytesIO(archive.stdout)) as bundle:
        bundle.extractall(folder, filter="data")
    return folder


RECORD_HEAD = """\
# Schematic redraw record

This page is written by `{command}` and is not edited by hand.

## 1. Method

Each cell was netlisted twice with the commands of `make netlists` (xschem, then tools/netlist.py): once from the schematic at revision {revision}, the last one before the cells were drawn with wires, and once from the schematic in xschem/ when this page was written. The two netlists were compared as graphs. Devices are matched by kind, model, value and every parameter, port nets by their place in the port list, and the other nets through their connections, with net and instance names ignored. Drain and source of an N device count as one terminal class, because the kit's BSIM-CMG FinFETs are symmetric. Colour refinement narrows the candidates and a backtracking search must then find one exact mapping of devices and nets. netgen is not used, because it skips the N instances of the kit's OSDI devices.

## 2. Cells

The device counts include the wire-load capacitors that tools/netlist.py adds, one for each signal net.

| Cell | Devices before | Devices after | Nets before | Nets after | Match |
|---|---|---|---|---|---|
"""


def record(cells, revision, target, command):
    rows, failed = [], 0
    short = subprocess.run(["git", "rev-parse", "--short", revision], capture_output=True, text=True, cwd=ROOT)
    if short.returncode != 0:
        raise CompareError(f"unknown revision {revision}")
    (ROOT / "build").mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="schematic_compare_", dir=ROOT / "build") as scratch:
        scratch = Path(scratch)
        old_tree = revision_tree(revision, scratch / "revision")
        for cell in cells:
            try:
                result = compare(read(netlist_tree(old_tree, cell, scratch / "before")),
                                 read(netlist_tree(ROOT, cell, scratch / "after")))
                verdict = "yes" if result.match else f"no ({result.reason})"
                rows.append(f"| {cell} | {result.devices_before} | {result.devices_after} "
                            f"| {result.nets_before} | {result.nets_after} | {verdict} |")
                failed += not result.match
            except CompareError as error:
                rows.append(f"| {cell} | | | | | no (could not compare: {error}) |")
                failed += 1
            print(rows[-1])
    text = RECORD_HEAD.format(command=command, revision=short.stdout.strip()) + "\n".join(rows) + "\n"
    Path(target).write_text(text)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="schematic_compare.py")
    parser.add_argument("--record", metavar="FILE", help="compare CELLs against REVISION and write a record")
    parser.add_argument("--revision", default="f74fbd6", help="git revision of the earlier schematics")
    parser.add_argument("inputs", nargs="+", metavar="INPUT", help="BEFORE AFTER netlists, or CELLs with --record")
    options = parser.parse_args(argv)
    try:
        if options.record:
            command = "python3 tools/schematic_compare.py --record " + " ".join(
                [options.record, "--revision", options.revision] + options.inputs)
            failed = record(options.inputs, options.revision, options.record, command)
            return 1 if failed else 0
        if len(options.inputs) != 2:
            parser.error("give two netlists, BEFORE and AFTER")
        result = compare(read(options.inputs[0]), read(options.inputs[1]))
    except CompareError as error:
        print(f"schematic_compare.py: {error}", file=sys.stderr)
        return 2
    print(f"devices {result.devices_before} -> {result.devices_after}, "
          f"nets {result.nets_before} -> {result.nets_after}: {result.reason}")
    return 0 if result.match else 1


if __name__ == "__main__":
    sys.exit(main())
