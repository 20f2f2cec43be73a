#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_lock.py    lock transient of a loop run
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockjudge  # noqa: E402


def phase_errors(waves, vdd):
    """Reference edge times and the divider's error at each, where it has one."""
    time = waves["time"]
    reference = lockjudge.crossings(time, waves["ref"], vdd / 2)
    divider = lockjudge.crossings(time, waves["div"], vdd / 2)
    errors = lockjudge.phase_errors(reference, divider, float(np.median(np.diff(reference))))
    kept = ~np.isnan(errors)
    return reference[kept], errors[kept]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the lock transient of a loop run.")
    parser.add_argument("data", help="loop.dat written by benches/loop.py")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--title", default="fujor_pll lock transient, tt, L = 14, K = 128, dithered")
    options = parser.parse_args(argv)
    try:
        waves = lockjudge.read_waveforms(options.data)
    except lockjudge.JudgeError as error:
        sys.exit(f"plot_lock: {error}")
    moments, errors = phase_errors(waves, options.vdd)
    if len(errors) < 4:
        sys.exit("plot_lock: fewer than four reference cycles with one divider edge")

    # phase error and control voltage
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=90)
    upper.plot(moments * 1e9, errors * 1e12, ".", markersize=3, label="each cycle")
    span = 8
    if len(errors) > span:
        mean = np.convolve(errors, np.ones(span) / span, mode="valid")
        upper.plot(moments[span - 1:] * 1e9, mean * 1e12, "-", label=f"mean of {span}")
    upper.set_ylabel("divider - reference (ps)")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(alpha=0.3)
    lower.plot(waves["time"] * 1e9, waves["vctrl"], linewidth=0.8)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    upper.set_title(options.title, fontsize=10)
    figure.text(0.01, 0.01, "Made by tools/plot_lock.py from the loop bench (schematic, pre-layout)", fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(options.output)


if __name__ == "__main__":
    main()
