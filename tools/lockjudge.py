#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lockjudge.py    lock from a loop run's own waveforms
# ----------------------------------------------------------------------------
"""Judge lock from the waveforms of a closed-loop transient."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from waves import crossings, node_name, read_named  # noqa: E402
from waves import pulses as high_spans  # noqa: E402

REQUIRED = ("ref", "div", "up", "dn", "ck", "p0", "p1", "p2", "p3", "p4", "vctrl")

# A window shorter than this cannot show that the loop holds its phase.
MIN_WINDOW = 60

# register reset values, L = 14 and K = 128
RATIO = 14 + 128 / 256

# largest slow-mode tail left at the end of the run
TAIL_LIMIT = 5e-12


class JudgeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, keyed by node name. Lines starting with '#' before the
    header are skipped."""
    return read_named(path, REQUIRED, key=node_name, error=JudgeError)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def pulses(time, wave, level):
    """(start, width) of each high pulse that both starts and ends inside the run."""
    return [(rise, fall - rise) for rise, fall in high_spans(time, wave, level)]


def partners(reference, divider, period):
    """Index of the divider edge that belongs to each reference edge, or -1
    where the half period either side holds no divider edge or more than one."""
    found = []
    for edge in reference:
        near = np.nonzero((divider >= edge - period / 2) & (divider < edge + period / 2))[0]
        found.append(near[0] if len(near) == 1 else -1)
    return np.array(found, dtype=int)


def phase_errors(reference, divider, period):
    """Divider edge less reference edge for each reference edge; nan where
    it has no divider edge of its own."""
    index = partners(reference, divider, period)
    return np.where(index >= 0, divider[index] - reference, np.nan)


def modulus_at(time, bits, level, moment):
    """The modulus that p4..p0 hold at one moment."""
    index = min(np.searchsorted(time, moment), len(time) - 1)
    return sum(int(bits[bit][index] > level) << bit for bit in range(5))


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def mean_between(time, wave, start, stop):
    """Time average of a wave from start to stop, with the wave interpolated
    linearly at both ends."""
    inside = (time > start) & (time < stop)
    moments = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]])
    return float(np.trapezoid(values, moments) / (stop - start))


def loop_phase(phase, partner, divider, clock, ratio, period):
    """Phase error with the modulator's steps taken out. A divider edge that
    comes n oscillator cycles after the first one, k reference cycles later,
    has been moved by n - k * ratio oscillator periods."""
    first = divider[partner[0]]
    counted = np.array([np.count_nonzero((clock > first) & (clock <= divider[edge])) for edge in partner])
    return phase - (counted - (partner - partner[0]) * ratio) * period / ratio


def settling(phase, block):
    """Mean phase error of the last block of cycles less that of the block
    before. Positive when the divider edge is still moving later."""
    return float(np.mean(phase[-block:]) - np.mean(phase[-2 * block:-block]))


# The filter's slowest mode decays near R1*C1, and in it the rise of vc1 and
# the fall of R1 times the pump current cancel at vctrl. Its tail can pass the
# block and drift tests, so it is fitted with the model's time constant.

def fit_tail(moments, phase, tau, end):
    """(tail, offset) of phase = a * exp(-(t - t0) / tau) + b, fitted by least
    squares with tau fixed and t0 the first moment. tail is the fitted
    exponential at end, a * exp(-(end - t0) / tau)."""
    moments, phase = np.asarray(moments, dtype=float), np.asarray(phase, dtype=float)
    if len(moments) != len(phase) or len(phase) < 3 or not np.all(np.isfinite(phase)):
        raise JudgeError(f"the slow mode needs three or more finite cycles, got {len(phase)}")
    decay = np.exp(-(moments - moments[0]) / tau)
    (amplitude, offset), *_ = np.linalg.lstsq(np.column_stack([decay, np.ones_like(decay)]), phase, rcond=None)
    return float(amplitude * np.exp(-(end - moments[0]) / tau)), float(offset)


def drift(time, vctrl, edges, block):
    """vctrl averaged over the last block of whole reference cycles less
    vctrl averaged over the first block. edges are the reference edges that
    bound the window, so ripple at the reference rate averages out."""
    first = mean_between(time, vctrl, edges[0], edges[block])
    last = mean_between(time, vctrl, edges[-block - 1], edges[-1])
    return last - first


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def checked_tau(tau):
    if tau is None:
        raise JudgeError("no tau: the slow mode's time constant at the corner must be given")
    try:
        tau = float(tau)
    except (TypeError, ValueError):
        raise JudgeError(f"tau must be a number of seconds, got {tau!r}") from None
    if not np.isfinite(tau) or tau <= 0:
        raise JudgeError(f"tau must be a finite time above zero, got {tau}")
    return tau


def judge(waves, vdd, window=MIN_WINDOW, pulse_limit=1.0e-9, settle_cycles=2, sample_delay=50e-12, lag=0,
          block=10, settle_limit=5e-12, drift_limit=0.5e-3, ratio=RATIO, *, tau=None, tail_limit=TAIL_LIMIT):
    tau = checked_tau(tau)
    if not tail_limit > 0:
        raise JudgeError(f"the tail limit must be above zero, got {tail_limit}")
    if block < 1 or window < 2 * block:
        raise JudgeError(f"a window of {window} cycles cannot hold two blocks of {block}")
    time, level = waves["time"], vdd / 2
    reference = crossings(time, waves["ref"], level)
    divider = crossings(time, waves["div"], level)
    clock = crossings(time, waves["ck"], level)
    if len(reference) < window + settle_cycles + 2:
        raise JudgeError(f"only {len(reference)} reference edges: the run is too short to judge {window} cycles")
    period = float(np.median(np.diff(reference)))

    # phase error of each reference cycle, and slips after the first ones
    partner = partners(reference[:-1], divider, period)
    phase = np.where(partner >= 0, divider[partner] - reference[:-1], np.nan)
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

    # settling over the judged window
    judged = phase[-window:]
    complete = not np.isnan(judged).any()
    settle = tail = offset = float("nan")
    if complete:
        steady = loop_phase(judged, partner[-window:], divider, clock, ratio, period)

        # steps taken about their mean, so the fitted offset is the settled plain error
        steady = steady + np.mean(judged - steady)
        settle = settling(steady, block)
        tail, offset = fit_tail(reference[-window - 1:-1], steady, tau, time[-1])
    moved = drift(time, waves["vctrl"], reference[-window - 1:], block)

    settled = (complete and abs(settle) <= settle_limit and abs(moved) < drift_limit
               and abs(tail) < tail_limit)
    locked = (window >= MIN_WINDOW and slips == 0 and count_errors == 0 and widest < pulse_limit
              and settled)
    return {
        "locked": int(locked),
        "max_pulse_ps": widest * 1e12,
        "count_errors": count_errors,
        "divider_cycles": cycles_counted,
        "slips": slips,
        "initial_error_ps": float(initial[0] * 1e12) if len(initial) else float("nan"),
        "final_error_ps": float(np.nanmean(judged) * 1e12) if not np.isnan(judged).all() else float("nan"),
        "judged_cycles": window,
        "settle_ps": settle * 1e12,
        "vctrl_drift_mv": moved * 1e3,
        "tail_ps": tail * 1e12,
        "offset_ps": offset * 1e12,
        "tau_ns": tau * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("data", help="wrdata file with time, ref, div, up, dn, ck, p0..p4 and vctrl")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--window", type=int, default=MIN_WINDOW,
                        help=f"reference cycles judged at the end; under {MIN_WINDOW} never counts as locked")
    parser.add_argument("--pulse-limit", type=float, default=1.0e-9, help="widest PFD pulse allowed, s")
    parser.add_argument("--settle-cycles", type=int, default=2, help="reference cycles skipped at the start")
    parser.add_argument("--sample-delay", type=float, default=50e-12, help="modulus sampled this long after a divider edge, s")
    parser.add_argument("--lag", type=int, default=0, help="divider cycles from that sample to the cycle it sets")
    parser.add_argument("--block", type=int, default=10, help="reference cycles in each block of the settling test")
    parser.add_argument("--settle-limit", type=float, default=5e-12,
                        help="largest change of the mean phase error between the last two blocks, s")
    parser.add_argument("--drift-limit", type=float, default=0.5e-3,
                        help="vctrl drift over the window must stay under this, V")
    parser.add_argument("--ratio", type=float, default=RATIO, help="L + K/256 of the run")
    parser.add_argument("--tau", type=float, required=True,
                        help="time constant of the loop's slowest mode at the corner, from the loop model, s")
    parser.add_argument("--tail-limit", type=float, default=TAIL_LIMIT,
                        help="the fitted slow-mode tail at the end of the run must stay under this, s")
    options = parser.parse_args(argv)
    try:
        figures = judge(read_waveforms(options.data), options.vdd, options.window, options.pulse_limit,
                        options.settle_cycles, options.sample_delay, options.lag,
                        options.block, options.settle_limit, options.drift_limit, options.ratio,
                        tau=options.tau, tail_limit=options.tail_limit)
    except JudgeError as error:
        print(f"lockjudge: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
