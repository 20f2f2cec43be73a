#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_tunings.py    ring tuning tables for the logic bench
# ----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tools.tuning import TuningError, curves, run_points  # noqa: E402

CORNERS = {"ss": ("slow", 0.665), "tt": ("typical", 0.70), "ff": ("fast", 0.735)}
CONFIG  = ROOT / "build/logic/logic_tuning.toml"
RUNS    = ROOT / "build/signoff/logic_tuning.sim.logic_ring/spec/logic_ring"

# Temperature and supply ends of the typical process (name, degC, V), for the
# tracking cases. Two sweeps run at a time.
EXTREMES      = (("cold_low", -40, 0.665), ("cold_high", -40, 0.735),
                 ("hot_low",  125, 0.665), ("hot_high",  125, 0.735))
EXTREME_RUNS  = ROOT / "build/signoff/logic_tuning.sim.logic_extremes/spec/logic_extremes/tt"
PARALLEL      = 2

# The ring bench runs under its own name so that its run folder is not the
# one that the sign-off's ring bench uses.
SCRATCH = """include = "signoff/fujor.limits.toml"

[library]
cells     = ["fujor_pfd", "fujor_pump", "fujor_filter", "fujor_ring", "fujor_div23", "fujor_bias", "fujor_outbuf",
             "fujor_trim"]
schematic = "build/netlist/{cell}.spice"

[spice]
options = "method=trap"

[[bench]]
name    = "logic_ring"
deck    = "benches/ring.sp"
post    = "python3 tools/tuning.py"
minutes = 10

[[bench]]
name    = "logic_extremes"
command = "python3 benches/logic/make_tunings.py --measure"
cell    = ["fujor_pfd", "fujor_pump", "fujor_filter", "fujor_ring", "fujor_div23", "fujor_bias", "fujor_outbuf",
           "fujor_trim", "INVx2_ASAP7_75t_R"]
minutes = 30
"""


def run_ring(corner):
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(SCRATCH)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "logic_ring", "--corner", corner]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise TuningError(f"ring bench at {corner} failed:\n{done.stdout}{done.stderr}")
    return RUNS / corner


def ring_source():
    """The commit of the tree and whether its ring schematic differs from it."""
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else None

    commit = git("rev-parse", "--short", "HEAD") or "unknown commit"
    changed = git("status", "--porcelain", "xschem/fujor_ring.sch", "xschem/fujor_trim.sch")
    return f"commit {commit}" + (", ring or trim schematic changed from it" if changed else "")


# ----------------------------------------------------------------------------
# Temperature and supply ends
# ----------------------------------------------------------------------------
# The sweeps run as a command bench at tt, so that the kit header and the
# netlists come from signoff. Each end runs on a copy of the header with its
# temperature and supply, and sweeps every band in both tuning decks.

def bench_modules():
    """The tracking bench and the block measurements, whose folder is put on
    the path only here, because its scripts share names with packages."""
    if str(ROOT / "benches") not in sys.path:
        sys.path.append(str(ROOT / "benches"))
    import blocks
    import tracking
    return blocks, tracking


def measure_extremes():
    blocks, tracking = bench_modules()

    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{key}"] for key in ("HEADER", "NETLIST", "DIR"))
    except KeyError as error:
        sys.exit(f"make_tunings.py: --measure runs under signoff, which sets {error}")

    def sweep(extreme):
        run = tracking.Sweep(Path(folder), Path(header).resolve(), Path(netlist).resolve(), *extreme)
        run.begin()
        run.extend(tracking.SECOND[-1])
        return run.extreme()

    try:
        with ThreadPoolExecutor(PARALLEL) as pool:
            found = list(pool.map(sweep, EXTREMES))
    except (tracking.TrackingError, blocks.BlockError) as error:
        sys.exit(f"make_tunings.py: {error}")
    for extreme in found:
        bands = sorted(extreme.tuning.points)
        if bands != list(range(32)):
            sys.exit(f"make_tunings.py: {extreme.name} holds bands {bands}, not 0 to 31")
        print(f"vmid_{extreme.name}_v = {extreme.vmid:.4f}")
    print(f"cpu_s = {tracking.cpu_seconds():.1f}")


def run_extremes():
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(SCRATCH)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "logic_extremes", "--corner", "tt"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise TuningError(f"extreme sweeps failed:\n{done.stdout}{done.stderr}")
    return EXTREME_RUNS


def extreme_text(name, temperature, vdd, folder, source):
    _, tracking = bench_modules()

    path = Path(folder) / name / "tuning.txt"
    if not path.is_file():
        raise TuningError(f"{path} does not exist")
    try:
        extreme = tracking.read_extreme(path, name, temperature, vdd, complete=True)
    except tracking.TrackingError as error:
        raise TuningError(str(error)) from None
    lines = [
        "# Generated by benches/logic/make_tunings.py from tuning sweeps; do not edit by hand.",
        f"# Corner tt at {temperature:g} C and vdd {vdd} V, fujor_ring schematic (pre-layout) of {source}.",
        "# band  vctrl_v  frequency_hz",
    ]
    for band, rows in sorted(extreme.tuning.points.items()):
        lines += [f"{band:4d}  {vctrl:.4f}  {frequency:.6e}" for vctrl, frequency in rows]
    return "\n".join(lines) + "\n"


def table_text(corner, folder):
    name, vdd = CORNERS[corner]
    tuning = curves(run_points(folder, vdd))
    lines = [
        "# Generated by benches/logic/make_tunings.py from the ring bench; do not edit by hand.",
        f"# Corner {corner} ({name}), vdd {vdd} V, fujor_ring schematic (pre-layout) with its bench loads.",
        "# band  vctrl_v  frequency_hz",
    ]
    for band in sorted(tuning):
        levels, ghz = tuning[band]
        lines += [f"{band:4d}  {level:.3f}  {value * 1e9:.6e}" for level, value in zip(levels, ghz)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write tests/cases/tuning_*.txt from ring bench runs.")
    # argparse here refuses an empty list against choices, so corners are checked below
    parser.add_argument("corners", nargs="*", help=f"corners out of {', '.join(CORNERS)} (default all)")
    parser.add_argument("--reuse", action="store_true", help="convert the last run at each corner without running it")
    parser.add_argument("--extremes", action="store_true",
                        help="write the temperature and supply ends of tt instead of the corners")
    parser.add_argument("--measure", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.measure:
        measure_extremes()
        return
    if args.extremes:
        try:
            folder = EXTREME_RUNS if args.reuse else run_extremes()
            source = ring_source()
            texts = {name: extreme_text(name, temperature, vdd, folder, source)
                     for name, temperature, vdd in EXTREMES}
        except TuningError as error:
            sys.exit(f"make_tunings.py: {error}")
        for name, text in texts.items():
            target = ROOT / f"tests/cases/tuning_{name}.txt"
            target.write_text(text)
            print(f"{name}: wrote {target.relative_to(ROOT)}")
        return
    unknown = [corner for corner in args.corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corners {unknown}; choose from {', '.join(CORNERS)}")
    for corner in args.corners or list(CORNERS):
        try:
            folder = RUNS / corner if args.reuse else run_ring(corner)
            text = table_text(corner, folder)
        except TuningError as error:
            sys.exit(f"make_tunings.py: {error}")
        target = ROOT / f"tests/cases/tuning_{CORNERS[corner][0]}.txt"
        target.write_text(text)
        print(f"{corner}: wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
