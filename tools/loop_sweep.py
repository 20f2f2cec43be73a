#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_sweep.py    loop deck over first reference edges
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

STOP       = 150e-9
FIRST      = 3.80e-9
LAST       = 4.00e-9
SPACING    = 20e-12
PAIRING    = 2e-9
UNPREPARED = "no lock point"
CORNERS    = ("tt", "ss", "ff")
COLUMNS    = ("corner", "tfirst_ns", "end_ns", "reached", "rollbacks", "initial_error_ps", "cpu_s", "stop")


def starts():
    count = round((LAST - FIRST) / SPACING)
    return [FIRST + index * SPACING for index in range(count + 1)]


# ----------------------------------------------------------------------------
# Runs at one corner
# ----------------------------------------------------------------------------

def initial_error(corner, name):
    """First divider edge less the reference edge it belongs to, ps."""
    waves = loop.read_named(corner.folder / f"{name}.dat")
    reference = loop.crossings(waves["time"], waves["v(ref)"], corner.vdd / 2)
    divider = loop.crossings(waves["time"], waves["v(div)"], corner.vdd / 2)
    for edge in reference:
        near = divider[abs(divider - edge) < PAIRING]
        if len(near):
            return (near[0] - edge) * 1e12
    raise loop.BenchError(f"{name}: no divider edge within {PAIRING * 1e9:g} ns of a reference edge")


def run_one(corner, setup, tfirst):
    name = f"start_{tfirst * 1e12:.0f}"
    row = {"corner": corner.name, "tfirst_ns": f"{tfirst * 1e9:.2f}", "stop": ""}
    deck = loop.loop_deck(corner, name, setup["band"], setup["presets"], tfirst, STOP)
    try:
        seconds = loop.simulate(corner, name, deck, STOP, data=f"{name}.dat")
    except loop.BenchError as error:
        row["stop"] = str(error)
        seconds = 0.0
    log = corner.logs.get(name, "")
    data = corner.folder / f"{name}.dat"
    try:
        end = loop.last_time(data)
    except loop.BenchError:
        end = 0.0
    row["end_ns"] = f"{end * 1e9:.3f}"
    row["reached"] = "yes" if end >= STOP * (1 - 1e-6) and not row["stop"] else "no"
    row["rollbacks"] = str(log.count(loop.ROLLBACK))
    row["cpu_s"] = f"{seconds:.0f}"
    try:
        row["initial_error_ps"] = f"{initial_error(corner, name):.1f}"
    except loop.BenchError:
        row["initial_error_ps"] = "nan"
    return row


def run(record, workers):
    """Every start at the corner of the signoff environment. Each run adds its
    line to record as it ends, so an unfinished sweep keeps what it ran."""
    corner = loop.Corner.from_environment()
    if corner.gate is loop.nullcontext:
        corner.gate = loop.slot_gate(Path(record).parent / "slots", workers)
    record = Path(record)

    # A corner without a lock point keeps its reason in the record, and none of its starts runs.
    try:
        setup = loop.prepare(corner)
    except loop.BenchError as error:
        record.write_text(f"# {corner.name}: {UNPREPARED}, {error}\n")
        raise
    record.write_text(f"# {corner.name}: band {setup['band']:05b}, vctrl {setup['vctrl']:.4f} V, "
                      f"first divider edge {setup['first_divider'] * 1e9:.3f} ns, "
                      f"step cap {corner.step * 1e12:.0f} ps\n")

    def one(tfirst):
        row = run_one(corner, setup, tfirst)
        with corner.lock, open(record, "a") as stream:
            stream.write("\t".join(row[column] for column in COLUMNS) + "\n")
        return row

    with ThreadPoolExecutor(max_workers=len(starts())) as pool:
        rows = list(pool.map(one, starts()))
    failed = [row for row in rows if row["reached"] != "yes" or row["rollbacks"] != "0"]
    print(f"runs = {len(rows)}")
    print(f"failed_runs = {len(failed)}")
    print(f"rollbacks = {sum(int(row['rollbacks']) for row in rows)}")
    print(f"cpu_s = {corner.cpu:.0f}")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(folder, output):
    """doc/runs page from the records of every corner. A corner without a
    record is listed as not run."""
    folder = Path(folder)
    headers, rows, missing = [], [], []
    for corner in CORNERS:
        path = folder / f"{corner}.txt"
        if not path.is_file():
            missing.append(f"{corner} (every start)")
            continue
        lines = path.read_text().splitlines()
        if not lines:
            sys.exit(f"loop_sweep.py: {path} is empty")
        headers.append(lines[0].lstrip("# "))
        found = []
        for line in lines[1:]:
            fields = line.split("\t")
            if len(fields) != len(COLUMNS):
                sys.exit(f"loop_sweep.py: {path}: {line!r} does not hold {len(COLUMNS)} fields")
            found.append(dict(zip(COLUMNS, fields)))
        if not found and headers[-1].startswith(f"{corner}: {UNPREPARED}"):
            missing.append(f"{corner} (every start, {UNPREPARED})")
            continue
        found.sort(key=lambda row: float(row["tfirst_ns"]))
        rows += found
        ran = {row["tfirst_ns"] for row in found}
        missing += [f"{corner} at {tfirst * 1e9:.2f} ns" for tfirst in starts() if f"{tfirst * 1e9:.2f}" not in ran]
    clean = [row for row in rows if row["reached"] == "yes" and row["rollbacks"] == "0"]
    unrun = len(CORNERS) * len(starts()) - len(rows)
    text = [
        "# Loop start sweep",
        "",
        "This page is written by `make loop-sweep` (tools/loop_sweep.py) and is not edited by hand.",
        "",
        "## 1. Runs",
        "",
        f"Each run is the loop deck of benches/loop.py (schematic, pre-layout, at the bench's step cap) for "
        f"{STOP * 1e9:.0f} ns, started at the corner's own lock point with the first reference edge "
        f"(tfirst) at {FIRST * 1e9:.2f} to {LAST * 1e9:.2f} ns in {SPACING * 1e12:.0f} ps steps. "
        "The deck starts from an operating point found with the filter nodes, the idle PFD, the ring "
        "stages and the divider held. "
        "A run passes when its data reach the end time and its log holds no "
        f"\"{loop.ROLLBACK}\" message.",
        "",
        "The lock points came from the bench's own ring runs at each corner. The initial error is the "
        "first divider edge less the reference edge it is paired with.",
        "",
    ]
    text += [f"- {line}" for line in headers] + [""]
    text += [
        f"## 2. Results",
        "",
        f"{len(clean)} of {len(rows)} runs passed"
        + (f", and {unrun} of the {len(CORNERS) * len(starts())} starts were not run" if unrun else "")
        + ". The table gives every run that was made.",
        "",
        "| Corner | tfirst (ns) | End (ns) | Reached end | Roll-backs | Initial error (ps) | CPU (s) | Stop |",
        "|---|---|---|---|---|---|---|---|",
    ]
    text += ["| " + " | ".join(row[column] or "-" for column in COLUMNS) + " |" for row in rows]
    if missing:
        text += ["", f"Not run: {', '.join(missing)}."]
    Path(output).write_text("\n".join(text) + "\n")
    return 0 if not missing and len(clean) == len(rows) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop deck over first reference edges.")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run", help="every start at the signoff corner")
    one.add_argument("--record", required=True)
    one.add_argument("--workers", type=int, default=int(os.environ.get("LOOP_SWEEP_WORKERS", "4")))
    page = commands.add_parser("table", help="write the doc/runs page")
    page.add_argument("folder")
    page.add_argument("output")
    options = parser.parse_args(argv)
    if options.command == "run":
        try:
            run(options.record, options.workers)
        except loop.BenchError as error:
            sys.exit(f"loop_sweep.py: {error}")
        return 0
    return table(options.folder, options.output)


if __name__ == "__main__":
    sys.exit(main())
