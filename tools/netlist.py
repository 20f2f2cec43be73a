#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist.py    xschem leaf netlist to subcircuit with wire loads
# ----------------------------------------------------------------------------
"""Turn xschem's top-level netlist of a leaf cell into a .subckt that ngspice
and signoff read, and put a wire load of 0.15 fF times wirescale on every
signal net of the cell."""

import re
import sys
from pathlib import Path

SUPPLIES = {"vdd", "vss", "0", "gnd"}
WIRE_LOAD = "{0.15f*wirescale}"


def element_nodes(words):
    """Nodes of one element line, by its leading letter."""
    letter = words[0][0].upper()
    plain = [word for word in words[1:] if "=" not in word]
    if letter == "N":
        return plain[:4]
    if letter in "RCLVI":
        return plain[:2]
    if letter == "X":
        return plain[:-1]
    raise ValueError(f"element {words[0]} of an unknown kind")


def convert(text):
    lines = text.replace("\n+", " ").split("\n")
    head = next((line for line in lines if line.startswith("**.subckt ")), None)
    if head is None:
        raise ValueError("no top-level subcircuit: the schematic has no pins")
    name, *ports = head.split()[1:]
    body, nets = [], []

    # elements and their nets
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        body.append(line)
        for node in element_nodes(words):
            if node.lower() not in SUPPLIES and node not in nets:
                nets.append(node)
    if not body:
        raise ValueError(f"{name} holds no devices")
    ground = "vss" if "vss" in ports else "0"

    # wire loads
    loads = [f"Cwire_{index} {net} {ground} {WIRE_LOAD}" for index, net in enumerate(nets)]
    out = [f"* {name}: netlisted from its xschem schematic by tools/netlist.py",
           f".subckt {name} {' '.join(ports)}", *body, "* wire loads", *loads, f".ends {name}", ""]
    return "\n".join(out)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: netlist.py XSCHEM_NETLIST OUTPUT")
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        sys.exit(f"netlist.py: {source} does not exist (did xschem fail?)")
    try:
        text = convert(source.read_text())
    except ValueError as error:
        sys.exit(f"netlist.py: {source}: {error}")
    target.write_text(text)


if __name__ == "__main__":
    main(sys.argv)
