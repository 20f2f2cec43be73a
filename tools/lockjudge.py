#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lockjudge.py    lock from a loop run's own waveforms
# ----------------------------------------------------------------------------
"""Judge lock from the waveforms of a closed-loop transient.

The loop counts as locked when, over the last reference cycles of the run,
every PFD pulse is shorter than the stated width, every divider cycle holds
exactly the oscillator cycles that the modulus asked for, and no reference
cycle slipped (each holds one divider edge within half a reference period).
"""

import argparse
import sys

import numpy as np

REQUIRED = ("ref", "div", "up", "dn", "ck", "p0", "p1", "p2", "p3", "p4")


class JudgeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def column_key(name):
    """'v(xpll.up)' and 'up' both give 'up'."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.rsplit(".", 1)[-1]


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise JudgeError(f"cannot read {path}: {error.strerror}") from None
    if not header or column_key(header[0]) != "time":
        raise JudgeError(f"{path}: the first line must name the columns, starting with time")
    if any(len(row) != len(header) for row in rows):
        raise JudgeError(f"{path}: a row has another number of columns than the header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise JudgeError(f"{path}: a value is not a number") from None
    if len(data) < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise JudgeError(f"{path}: time must rise from row to row")
    waves = {column_key(name): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in REQUIRED if name not in waves]
    if missing:
        raise JudgeError(f"{path}: no column for {', '.join(missing)}")
    return waves


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, wave, level, rising=True):
    """Times at which the wave crosses the level, interpolated linearly."""
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def pulses(time, wave, level):
    """(start, width) of each high pulse that both starts and ends inside the run."""
    starts = crossings(time, wave, level, True)
    ends = crossings(time, wave, level, False)
    found = []
    for start in starts:
        after = ends[ends > start]
        if len(after):
            found.append((start, after[0] - start))
    return found


def phase_errors(reference, divider, period):
    """Divider edge less reference edge for each reference edge; nan where
    the half period either side holds no divider edge or more than one."""
    errors = []
    for edge in reference:
        near = divider[(divider >= edge - period / 2) & (divider < edge + period / 2)]
        errors.append(near[0] - edge if len(near) == 1 else np.nan)
    return np.array(errors)


def modulus_at(time, bits, level, moment):
    """The modulus that p4..p0 hold at one moment."""
    index = min(np.searchsorted(time, moment), len(time) - 1)
    return sum(int(bits[bit][index] > level) << bit for bit in range(5))


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def judge(waves, vdd, window, pulse_limit, settle_cycles, sample_delay, lag):
    time, level = waves["time"], vdd / 2
    reference = crossings(time, waves["ref"], level)
    divider = crossings(time, waves["div"], level)
    clock = crossings(time, waves["ck"], level)
    if len(reference) < window + settle_cycles + 2:
        raise JudgeError(f"only {len(reference)} reference edges: the run is too short to judge {window} cycles")
    period = float(np.median(np.diff(reference)))

    # phase error of each reference cycle, and slips after the first ones
    phase = phase_errors(reference[:-1], divider, period)
    initial = phase[~np.isnan(phase)][:1]
    slips = int(np.isnan(phase[settle_cycles:]).sum())

    # divider cycle lengths
    bits = [waves[f"p{bit}"] for bit in range(5)]
    asked = {}
    for index, edge in enumerate(divider[:-1]):
        asked[index + lag] = modulus_at(time, bits, level, edge + sample_delay)
    count_errors, cycles_counted = 0, 0
    first = np.searchsorted(divider, reference[settle_cycles])
    for index in range(max(first, lag), len(divider) - 1):
        counted = np.count_nonzero((clock > divider[index]) & (clock <= divider[index + 1]))
        cycles_counted += 1
        count_errors += counted != asked[index]

    # PFD pulses over the judged window
    start = reference[-window - 1]
    widths = [width for name in ("up", "dn") for begin, width in pulses(time, waves[name], level) if begin >= start]
    widest = max(widths, default=0.0)

    judged = phase[-window:]
    locked = slips == 0 and count_errors == 0 and widest < pulse_limit and not np.isnan(judged).any()
    return {
        "locked": int(locked),
        "max_pulse_ps": widest * 1e12,
        "count_errors": count_errors,
        "divider_cycles": cycles_counted,
        "slips": slips,
        "initial_error_ps": float(initial[0] * 1e12) if len(initial) else float("nan"),
        "final_error_ps": float(np.nanmean(judged) * 1e12),
        "judged_cycles": window,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("data", help="wrdata file with time, ref, div, up, dn, ck and p0..p4")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--window", type=int, default=40, help="reference cycles judged at the end")
    parser.add_argument("--pulse-limit", type=float, default=1.0e-9, help="widest PFD pulse allowed, s")
    parser.add_argument("--settle-cycles", type=int, default=2, help="reference cycles skipped at the start")
    parser.add_argument("--sample-delay", type=float, default=50e-12, help="modulus sampled this long after a divider edge, s")
    parser.add_argument("--lag", type=int, default=0, help="divider cycles from that sample to the cycle it sets")
    options = parser.parse_args(argv)
    try:
        figures = judge(read_waveforms(options.data), options.vdd, options.window, options.pulse_limit,
                        options.settle_cycles, options.sample_delay, options.lag)
    except JudgeError as error:
        print(f"lockjudge: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
