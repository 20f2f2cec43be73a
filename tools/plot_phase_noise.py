#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_phase_noise.py    output phase noise by source from a model run
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

NAMES = ("ring", "pump", "pfd", "buffer", "filter", "quantization", "total")


class PlotError(Exception):
    pass


def read_table(path):
    """{name: column} from phase_noise.txt of a model bench run, and its jitter in ps."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    header = [line for line in lines if line.startswith("# offset_hz")]
    if len(header) != 1:
        raise PlotError(f"{path} has no column line")
    jitter = [line for line in lines if line.startswith("# jitter_ps = ")]
    if len(jitter) != 1:
        raise PlotError(f"{path} has no jitter line")
    try:
        jitter = float(jitter[0].split("=")[1])
    except ValueError:
        raise PlotError(f"{path}: the jitter line is garbled") from None
    names = header[0][1:].split()
    if names[0] != "offset_hz" or set(names[1:]) != set(NAMES):
        raise PlotError(f"{path}: columns {names[1:]}, expected {list(NAMES)}")
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: expected rows of {len(names)} finite numbers")
    return {name: data[:, index] for index, name in enumerate(names)}, jitter


def main():
    parser = argparse.ArgumentParser(description="Draw the output phase noise of each source and the total.")
    parser.add_argument("table", help="phase_noise.txt from a model bench run")
    parser.add_argument("--label", default="0.70 V, 25 C, L = 14, K = 3, dithered")
    parser.add_argument("--output", default="doc/plots/phase_noise_tt.png")
    arguments = parser.parse_args()

    try:
        table, jitter = read_table(arguments.table)
    except PlotError as error:
        sys.exit(f"plot_phase_noise.py: {error}")

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    offset = table["offset_hz"]
    for name in NAMES:
        style = {"color": "black", "linewidth": 2} if name == "total" else {"linewidth": 1}
        axes.semilogx(offset, table[name], label=name, **style)

    axes.set_xlim(offset[0], offset[-1])
    axes.set_ylim(np.min(table["total"]) - 70, np.max(table["total"]) + 10)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise, an estimate from the model bench run at tt\n{arguments.label}, "
                   f"{jitter:.2f} ps rms from 10 kHz to 100 MHz", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8, ncol=2)
    figure.text(0.01, 0.01, "Made by tools/plot_phase_noise.py from the model bench run at tt: loop model fed by "
                "schematic sensitivities and .noise (pre-layout)", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=100)


if __name__ == "__main__":
    main()
