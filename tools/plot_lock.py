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


def read_responses(path):
    """Reference edge, run response and model response, s, from the loop
    bench's responses.txt (the responses less the modulator's steps, taken
    from their settled values)."""
    try:
        table = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_lock: {path}: {error}")
    if table.shape[1] != 3 or len(table) < 4:
        sys.exit(f"plot_lock: {path} does not hold three columns over four or more cycles")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the lock transient of a loop run.")
    parser.add_argument("data", help="loop.dat written by benches/loop.py")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--responses", help="responses.txt of the same run: its step response and the model's")
    parser.add_argument("--run", required=True, help="the run that wrote the data, named on the plot")
    parser.add_argument("--title", default="fujor_pll lock transient, tt, L = 14, K = 128, dithered")
    options = parser.parse_args(argv)
    try:
        waves = lockjudge.read_waveforms(options.data)
    except lockjudge.JudgeError as error:
        sys.exit(f"plot_lock: {error}")
    moments, errors = phase_errors(waves, options.vdd)
    if len(errors) < 4:
        sys.exit("plot_lock: fewer than four reference cycles with one divider edge")
    responses = read_responses(options.responses) if options.responses else None

    # phase error, step responses of the run and the model, and control voltage
    rows = 3 if responses is not None else 2
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=(6.4, 2.2 * rows + 0.6), dpi=90)
    upper, lower = axes[0], axes[-1]
    upper.plot(moments * 1e9, errors * 1e12, ".", markersize=3, label="each cycle")
    span = 8
    if len(errors) > span:
        mean = np.convolve(errors, np.ones(span) / span, mode="valid")
        upper.plot(moments[span - 1:] * 1e9, mean * 1e12, "-", label=f"mean of {span}")
    upper.set_ylabel("divider - reference (ps)")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(alpha=0.3)
    if responses is not None:
        middle = axes[1]
        middle.plot(responses[:, 0] * 1e9, responses[:, 1] * 1e12, ".", markersize=3, label="transistors")
        middle.plot(responses[:, 0] * 1e9, responses[:, 2] * 1e12, "-", linewidth=1, label="model")
        middle.set_ylabel("step response (ps)")
        middle.legend(loc="upper right", fontsize=8)
        middle.grid(alpha=0.3)
    lower.plot(waves["time"] * 1e9, waves["vctrl"], linewidth=0.8)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    upper.set_title(options.title, fontsize=10)
    figure.text(0.01, 0.01, f"Made by tools/plot_lock.py from the loop bench of {options.run} (schematic, pre-layout)",
                fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(options.output)


if __name__ == "__main__":
    main()
