#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tuning.py    ring tuning curves from a ring bench run
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tuning  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Draw frequency against vctrl for every band code.")
    parser.add_argument("run", help="folder of a ring bench run, holding ring.dat")
    parser.add_argument("--vdd", type=float, default=0.70)
    parser.add_argument("--label", default="tt, 0.70 V, 25 C")
    parser.add_argument("--output", default="doc/plots/tuning_tt.png")
    arguments = parser.parse_args()

    try:
        curves = tuning.curves(tuning.run_points(arguments.run, arguments.vdd))
    except tuning.TuningError as error:
        sys.exit(f"plot_tuning.py: {error}")

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    colours = plt.get_cmap("viridis")
    for code, (levels, ghz) in sorted(curves.items()):
        axes.plot(levels, ghz, marker=".", linewidth=1, color=colours(code / 31))
    for edge in (3.2, 4.0):
        axes.axhline(edge, color="grey", linestyle="--", linewidth=0.8)

    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"fujor_ring tuning, band codes 0 (top) to 31, {arguments.label}", fontsize=10)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, "Made by tools/plot_tuning.py from the ring bench (schematic, pre-layout)", fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=100)


if __name__ == "__main__":
    main()
