#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_step_cap.py    loop phase-step response at two step caps
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import lockjudge  # noqa: E402
import loop  # noqa: E402

STOP  = 160e-9
CAPS  = (4e-12, 2e-12)
BLOCK = 10
LIMIT = 1.0


# ----------------------------------------------------------------------------
# Response
# ----------------------------------------------------------------------------

def response(path, vdd):
    """Divider phase error at each reference edge, s, nan where a cycle has no
    divider edge of its own. Rows that repeat a printed time are dropped."""
    waves = loop.read_named(path)
    kept = np.concatenate(([True], np.diff(waves["time"]) > 0))
    if np.any(np.diff(waves["time"]) < 0):
        raise loop.BenchError(f"{path}: time falls from one row to the next")
    time = waves["time"][kept]
    reference = lockjudge.crossings(time, waves["v(ref)"][kept], vdd / 2)
    divider = lockjudge.crossings(time, waves["v(div)"][kept], vdd / 2)
    if len(reference) < 2 * BLOCK:
        raise loop.BenchError(f"{path}: {len(reference)} reference edges, {2 * BLOCK} needed")
    return lockjudge.phase_errors(reference[:-1], divider, float(np.median(np.diff(reference))))


def compare(coarse, fine, block=BLOCK):
    """Largest difference of the two responses, cycle by cycle and as block
    means, with the step taken as the coarse run's first error."""
    count = min(len(coarse), len(fine))
    coarse, fine = np.asarray(coarse[:count]), np.asarray(fine[:count])
    if np.isnan(coarse).any() or np.isnan(fine).any():
        raise loop.BenchError("a reference cycle without its own divider edge")
    step = abs(coarse[0])
    if step == 0:
        raise loop.BenchError("the coarse run starts with no phase error")
    cycle = float(np.max(np.abs(fine - coarse)))
    blocks = count // block
    means = [float(abs(fine[index * block:(index + 1) * block].mean() - coarse[index * block:(index + 1) * block].mean()))
             for index in range(blocks)]
    return {"step_ps": step * 1e12, "cycle_ps": cycle * 1e12, "cycle_pct": 100 * cycle / step,
            "block_ps": max(means) * 1e12, "block_pct": 100 * max(means) / step, "cycles": count}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def page(setup, corner, runs, figures):
    verdict = "meets" if figures["cycle_pct"] < LIMIT else "does not meet"
    rows = "\n".join(f"| {cap * 1e12:.0f} | {run['cpu']:.0f} | {run['rollbacks']} | {run['initial'] * 1e12:.1f} | "
                     f"{run['final'] * 1e12:.1f} |" for cap, run in runs.items())
    return f"""# Loop step cap

This page is written by `make loop-step-cap` (tools/loop_step_cap.py) and is not edited by hand.

## 1. Runs

The loop deck of benches/loop.py runs at {corner.name} for {STOP * 1e9:.0f} ns from the corner's own lock point
(band {setup['band']:05b}, vctrl {setup['vctrl']:.4f} V, schematic, pre-layout), with the same presets and the
same first reference edge at each step cap. The phase step is the first divider error of the 4 ps run. The
response is the divider phase error at each reference edge, which the modulator's words move by the same
amount in both runs.

The runs are listed in this table.

| Step cap (ps) | CPU (s) | Roll-backs | First error (ps) | Mean error of the last {BLOCK} cycles (ps) |
|---|---|---|---|---|
{rows}

## 2. Comparison

The differences between the two responses over {figures['cycles']} reference cycles are given below, as a share
of the {figures['step_ps']:.1f} ps step.

| Difference | ps | Share of the step |
|---|---|---|
| largest, cycle by cycle | {figures['cycle_ps']:.2f} | {figures['cycle_pct']:.2f}% |
| largest, means of {BLOCK} cycles | {figures['block_ps']:.2f} | {figures['block_pct']:.2f}% |

The cycle-by-cycle figure {verdict} the limit of {LIMIT:g}% that must hold before the 4 ps cap is kept.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop phase-step response at two step caps.")
    parser.add_argument("--record", required=True, help="page to write")
    options = parser.parse_args(argv)
    try:
        corner = loop.Corner.from_environment()
        setup = loop.prepare(corner)

        def one(cap):
            name = f"cap_{cap * 1e12:.0f}ps"
            seconds, rollbacks = loop.run_loop(corner, name, setup["band"], setup["presets"], setup["tfirst"],
                                               STOP, cap)
            errors = response(corner.folder / f"{name}.dat", corner.vdd)
            return {"cpu": seconds, "rollbacks": rollbacks, "errors": errors, "initial": errors[0],
                    "final": float(np.nanmean(errors[-BLOCK:]))}

        workers = int(os.environ.get("LOOP_STEP_CAP_WORKERS", len(CAPS)))
        with ThreadPoolExecutor(max_workers=workers) as pool:
            runs = dict(zip(CAPS, pool.map(one, CAPS)))
        figures = compare(runs[CAPS[0]]["errors"], runs[CAPS[1]]["errors"])
    except (loop.BenchError, lockjudge.JudgeError) as error:
        sys.exit(f"loop_step_cap.py: {error}")
    Path(options.record).write_text(page(setup, corner, runs, figures))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for cap, run in runs.items():
        print(f"cpu_{cap * 1e12:.0f}ps_s = {run['cpu']:.1f}")
        print(f"rollbacks_{cap * 1e12:.0f}ps = {run['rollbacks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
