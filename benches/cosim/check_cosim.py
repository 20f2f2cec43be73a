#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_cosim.py    Co-simulated modulus against the Python copy
# ----------------------------------------------------------------------------
"""Moduli decoded from a co-simulation waveform, against model/mash.py."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

from model.mash import RESET_MODULUS, sequence  # noqa: E402
from waves import crossings, read_named  # noqa: E402

SIGNALS = ["v(div)", "v(rstn)", "v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(p4)"]


def read_waves(path):
    """Columns of a wrdata file by vector name. Raises ValueError on anything
    that is not a clean table holding every signal. Rows that repeat a time
    are dropped, because the run takes steps shorter than wrdata prints at the
    clock's breakpoints (26 rows at 9.75 ns at tt)."""
    return read_named(path, SIGNALS, merged=True)


def level_at(time, volts, moment):
    """Linear interpolation of one signal at one moment."""
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    fraction = (moment - time[low]) / (time[high] - time[low])
    return volts[low] + fraction * (volts[high] - volts[low])


def modulus_at(waves, moment, threshold):
    return sum((level_at(waves["time"], waves[f"v(p{bit})"], moment) > threshold) << bit for bit in range(5))


def decode(waves, vdd):
    """The modulus in reset before any divider edge, the moduli held between
    divider rising edges after reset, and the latest settling of any modulus
    bit after its edge (s)."""
    time, threshold = waves["time"], vdd / 2
    released = crossings(time, waves["v(rstn)"], threshold)
    all_edges = crossings(time, waves["v(div)"], threshold)
    if not len(released) or not len(all_edges) or min(released[0], all_edges[0]) < time[0] + 100e-12:
        raise ValueError("rstn must be low, and div must not rise, for the first 100 ps")

    # Sample before the first divider edge too, so that only the asynchronous
    # reset can have set the modulus.
    during_reset = modulus_at(waves, min(released[0], all_edges[0]) - 50e-12, threshold)
    edges = [edge for edge in all_edges if edge > released[0]]
    if len(edges) < 2:
        raise ValueError("fewer than two divider edges after reset")
    bit_edges = [np.concatenate((crossings(time, waves[f"v(p{bit})"], threshold),
                                 crossings(time, waves[f"v(p{bit})"], threshold, rising=False))) for bit in range(5)]

    moduli, settle = [], 0.0
    for edge, following in zip(edges, edges[1:]):
        moduli.append(modulus_at(waves, (edge + following) / 2, threshold))
        moves = [moment - edge for every in bit_edges for moment in every if edge < moment < following]
        settle = max([settle, *moves])
    return during_reset, moduli, settle


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", type=Path, nargs="?",
                        help="wrdata file with wr_singlescale and wr_vecnames (default: $SIGNOFF_DIR/cosim_waves.txt)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--cycles", type=int, default=50)
    parser.add_argument("--L", type=int, default=14)
    parser.add_argument("--K", type=int, default=128)
    parser.add_argument("--dither", type=int, choices=(0, 1), default=1)
    args = parser.parse_args(argv)
    if args.waves is None and "SIGNOFF_DIR" in os.environ:
        args.waves = Path(os.environ["SIGNOFF_DIR"], "cosim_waves.txt")
    if args.waves is None or args.vdd is None:
        parser.error("give the waveform file and --vdd, or run under signoff")

    try:
        during_reset, moduli, settle = decode(read_waves(args.waves), args.vdd)
    except (OSError, ValueError) as error:
        sys.exit(f"check_cosim: {error}")
    expected = sequence(args.L, args.K, args.dither, args.cycles)
    seen = moduli[:args.cycles]
    mismatches = sum(got != want for got, want in zip(seen, expected)) + args.cycles - len(seen)

    print(f"cosim_reset_modulus = {during_reset}")
    print(f"cosim_cycles = {len(seen)}")
    print(f"cosim_mismatches = {mismatches}")
    print(f"cosim_settle_ps = {settle * 1e12:.1f}")
    if during_reset != RESET_MODULUS:
        print(f"modulus {during_reset} during reset, not {RESET_MODULUS}", file=sys.stderr)
    if mismatches:
        print("seen     " + " ".join(map(str, seen)), file=sys.stderr)
        print("expected " + " ".join(map(str, expected)), file=sys.stderr)
    if mismatches or during_reset != RESET_MODULUS:
        sys.exit(1)


if __name__ == "__main__":
    main()
