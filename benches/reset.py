#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reset.py    Reset test of fujor_logic in Icarus
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = "benches/reset/tb_reset.sv"
SOURCE_LIST = "rtl/fujor_logic.f"
OUTPUT_BITS = 33
LEAST_SAMPLES = 1000
RUN_SECONDS = 300


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

def sources(root):
    """Logic sources under root, in the order of the source list."""
    listing = Path(root) / SOURCE_LIST
    if not listing.is_file():
        raise BenchError(f"{listing} is missing")
    names = [line.strip() for line in listing.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if not names:
        raise BenchError(f"{listing} names no source")
    paths = [Path(root) / name for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError("missing source " + ", ".join(missing))
    return paths


def run(command, what, timeout=RUN_SECONDS):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found, so the {what} cannot run") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} did not finish within {timeout} s") from None
    if done.returncode != 0:
        raise BenchError(f"{what} failed with exit code {done.returncode}\n{done.stdout}{done.stderr}")
    return done.stdout


def simulate(root, folder):
    """Compile and run the testbench; return its output."""
    program = Path(folder) / "tb_reset.vvp"
    run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(program), str(Path(root) / TESTBENCH),
         *map(str, sources(root))], "compilation")
    return run(["vvp", "-n", str(program)], "simulation")


# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

def unknown_outputs(text):
    """Unknown output bits from the testbench's closing line, which must be
    there once and agree with the lines that name each unknown bit."""
    found = re.findall(r"(?m)^tb_reset: (\d+) output bits, (\d+) samples, lock (\d), (\d+) unknown$", text)
    if len(found) != 1:
        raise BenchError("the testbench printed no closing line, or more than one")
    bits, samples, lock, unknown = map(int, found[0])
    named = re.findall(r"(?m)^unknown output (\S+), first at \d+ ps$", text)
    if bits != OUTPUT_BITS:
        raise BenchError(f"the testbench checked {bits} output bits, not {OUTPUT_BITS}")
    if samples < LEAST_SAMPLES:
        raise BenchError(f"the testbench took {samples} samples, fewer than {LEAST_SAMPLES}")
    if lock != 1:
        raise BenchError("the run never reached lock, so the closed-loop states went unchecked")
    if unknown != len(named) or unknown > bits:
        raise BenchError(f"the closing line gives {unknown} unknown bits but {len(named)} are named")
    return unknown


def main():
    parser = argparse.ArgumentParser(description="Reset test of fujor_logic")
    parser.add_argument("--root", default=str(ROOT), help="tree holding the sources and the testbench")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="work folder")
    arguments = parser.parse_args()
    try:
        if arguments.folder:
            Path(arguments.folder).mkdir(parents=True, exist_ok=True)
            text = simulate(arguments.root, arguments.folder)
        else:
            with tempfile.TemporaryDirectory() as folder:
                text = simulate(arguments.root, folder)
        unknown = unknown_outputs(text)
    except BenchError as error:
        sys.exit(f"reset.py: {error}")
    for line in text.splitlines():
        if line.startswith("unknown output "):
            print(line, file=sys.stderr)
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
