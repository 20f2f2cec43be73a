#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_step_cap.py    loop phase-step response at two step caps
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import loop  # noqa: E402
import settle  # noqa: E402

CAPS  = (4e-12, 2e-12)
LIMIT = 1.0


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(coarse, fine, step):
    """Largest difference of two responses over their common cycles, in ps
    and in percent of the step, with the cycle where it falls."""
    count = min(len(coarse), len(fine))
    coarse, fine = np.asarray(coarse[:count], dtype=float), np.asarray(fine[:count], dtype=float)
    if count < 1 or not np.all(np.isfinite(coarse)) or not np.all(np.isfinite(fine)):
        raise loop.BenchError("a compared cycle is missing or not a finite number")
    if not np.isfinite(step) or abs(step) < 1e-15:
        raise loop.BenchError(f"the step ({step}) must be a finite number away from zero")
    difference = np.abs(fine - coarse)
    worst = int(np.argmax(difference))
    return {"ps": float(difference[worst]) * 1e12, "pct": float(100 * difference[worst] / abs(step)),
            "cycle": worst, "cycles": count}


def plain_errors(errors):
    """Phase errors less the modulator's own steps, from the reset word on."""
    source = settle.modulus_source()
    return np.asarray(errors) - settle.modulator_steps([source() for _ in range(len(errors))])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def own_folder(corner, cap):
    """A corner whose runs land in a folder of their own, so that two caps can
    find their lock points side by side."""
    folder = corner.folder / f"cap_{cap * 1e12:.0f}ps"
    folder.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(corner, folder=folder, step=cap, logs={}, lock=threading.Lock())


def run_cap(corner, setup, figures, parts, cycles):
    """Loop run at the corner's cap, compared with the model."""
    stop = setup["tfirst"] + (cycles + 0.5) * loop.REFERENCE_S
    seconds, rollbacks = loop.run_loop(corner, "loop", setup["band"], setup["presets"], setup["tfirst"], stop)
    try:
        tau = settle.slow_mode(figures, parts, setup["kvco"])
        found = settle.agreement(settle.read_waves(corner.folder / "loop.dat", ["ref", "div", "ck"]), corner.vdd,
                                 figures, parts, setup["kvco"], setup["vctrl"], startup=True,
                                 attempts=settle.LOOP_ATTEMPTS, tau=tau)
    except settle.SettleError as error:
        raise loop.BenchError(f"{corner.folder.name}: {error}") from None
    plain = plain_errors(found.errors)
    return {"setup": setup, "cpu": seconds, "rollbacks": rollbacks, "found": found, "plain": plain,
            "settled": float(np.mean(plain - found.run))}


def measure(corner, cycles=None, workers=len(CAPS)):
    """Both caps, with the block figures for the model taken once at the
    coarse cap's lock point. Each cap finds its own lock point and first
    divider edge, because the cap moves the ring's period and so the control
    voltage that gives the target."""
    corners = {cap: own_folder(corner, cap) for cap in CAPS}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        setups = dict(zip(CAPS, pool.map(lambda cap: loop.prepare(corners[cap]), CAPS)))
    coarse = setups[CAPS[0]]
    figures, parts = loop.block_figures(corners[CAPS[0]], coarse["band"], coarse["vctrl"])
    if cycles is None:
        _, cycles, _ = loop.plan(figures, parts, coarse["kvco"], coarse["vctrl"])
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = dict(zip(CAPS, pool.map(lambda cap: run_cap(corners[cap], setups[cap], figures, parts, cycles), CAPS)))
    first, second = runs[CAPS[0]], runs[CAPS[1]]
    step = first["found"].step
    return runs, cycles, {
        "settled": compare(first["found"].run, second["found"].run, step),
        "plain": compare(first["plain"], second["plain"], step),
        "shift_ps": (second["settled"] - first["settled"]) * 1e12,
        "step_ps": step * 1e12,
    }


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def page(corner, runs, cycles, figures):
    settled, plain = figures["settled"], figures["plain"]
    verdict = "is under" if settled["pct"] < LIMIT else "is not under"
    rows = "\n".join(
        f"| {cap * 1e12:.0f} | {run['setup']['band']:05b} | {run['setup']['vctrl']:.5f} | "
        f"{run['found'].errors[0] * 1e12:.1f} | {run['settled'] * 1e12:.2f} | {run['found'].step_error_pct:.2f} | "
        f"{run['cpu']:.0f} | {run['rollbacks']} |" for cap, run in runs.items())
    return f"""# Loop step cap

This page is written by `make loop-step-cap` (tools/loop_step_cap.py) and is not edited by hand.

## 1. Runs

The loop deck of benches/loop.py runs at {corner.name} for {cycles} reference cycles at each step cap
(schematic, pre-layout). Each cap finds its own lock point with its ring runs, its own operating point and
its own first divider edge, and the first reference edge is placed {loop.PHASE_STEP * 1e12:.0f} ps ahead of
that edge, as in the bench. The response is the divider phase error at each reference edge less the
modulator's own steps, taken from its settled value, the offset of the lock judge's slow-mode fit over the
last 60 cycles. The agreement column is the bench's comparison with the model at that cap.

The runs are listed in this table.

| Step cap (ps) | Band | vctrl (V) | First error (ps) | Settled error (ps) | Agreement (%) | CPU (s) | Roll-backs |
|---|---|---|---|---|---|---|---|
{rows}

## 2. Comparison

The differences between the two runs over {settled['cycles']} reference cycles are given below, as a
share of the {figures['step_ps']:.1f} ps step of the {CAPS[0] * 1e12:.0f} ps run.

| Difference | ps | Share of the step | Cycle |
|---|---|---|---|
| responses from their settled values, as the bench compares them | {settled['ps']:.2f} | {settled['pct']:.2f}% | {settled['cycle']} |
| plain phase errors, settled shift included | {plain['ps']:.2f} | {plain['pct']:.2f}% | {plain['cycle']} |

The settled error moves by {figures['shift_ps']:.2f} ps from the {CAPS[0] * 1e12:.0f} ps cap to the
{CAPS[1] * 1e12:.0f} ps cap. The difference of the compared responses {verdict} the {LIMIT:g}% of the step
that must hold before the {CAPS[0] * 1e12:.0f} ps cap is kept.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop phase-step response at two step caps.")
    parser.add_argument("--record", required=True, help="page to write")
    parser.add_argument("--cycles", type=int, default=None,
                        help="reference cycles to run, in place of the bench's count from the model")
    options = parser.parse_args(argv)
    workers = int(os.environ.get("LOOP_STEP_CAP_WORKERS", len(CAPS)))
    try:
        corner = loop.Corner.from_environment()
        runs, cycles, figures = measure(corner, options.cycles, workers)
    except loop.BenchError as error:
        sys.exit(f"loop_step_cap.py: {error}")
    Path(options.record).write_text(page(corner, runs, cycles, figures))
    print(f"cycles = {cycles}")
    print(f"step_ps = {figures['step_ps']:.4g}")
    print(f"cap_error_ps = {figures['settled']['ps']:.4g}")
    print(f"cap_error_pct = {figures['settled']['pct']:.4g}")
    print(f"plain_error_pct = {figures['plain']['pct']:.4g}")
    print(f"settled_shift_ps = {figures['shift_ps']:.4g}")
    for cap, run in runs.items():
        label = f"{cap * 1e12:.0f}ps"
        print(f"vlock_{label}_v = {run['setup']['vctrl']:.6f}")
        print(f"agreement_{label}_pct = {run['found'].step_error_pct:.4g}")
        print(f"settled_{label}_ps = {run['settled'] * 1e12:.4g}")
        print(f"cpu_{label}_s = {run['cpu']:.1f}")
        print(f"rollbacks_{label} = {run['rollbacks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
