#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tuning.py    ring tuning figures from a ring bench run
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from waves import crossings, read_paired  # noqa: E402

WINDOW     = (0.2, 0.45)
MIDDLE     = 0.325
TARGET_GHZ = 3.625
POWER_GHZ  = 4.0
RANGE_GHZ  = (3.2, 4.0)
BITS       = 5

# vctrl through R3 and the mirror gate settle within 0.1 ns of a step
SETTLE     = 0.25e-9

# start from the enable edge
START_LIMIT  = 0.5e-9
START_SPAN   = 1.2e-9
START_EDGES  = 4
START_SPREAD = 0.2


class TuningError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform table
# ----------------------------------------------------------------------------

# The sweep takes steps shorter than wrdata prints at its breakpoints (70 rows
# of one time at 16.38 ns at tt), so both records drop rows that repeat a time.

def read_table(path):
    """time, ck, ring supply current, vset and band0..band4 from ngspice
    wrdata output, in which every vector carries its own time column."""
    time, clock, current, setting, *bands = read_paired(path, 3 + BITS, error=TuningError, merged=True)
    return time, clock, current, setting, np.column_stack(bands)


# ----------------------------------------------------------------------------
# Plateaus
# ----------------------------------------------------------------------------

def plateaus(time, clock, current, setting, bands, vdd):
    """(code, vctrl, GHz, uW) for every stretch of constant code and control setting."""
    code = np.zeros(len(time), dtype=int)
    for bit in range(BITS):
        code |= (bands[:, bit] > vdd / 2).astype(int) << bit
    level = np.round(setting, 4)
    edges = np.nonzero((np.diff(code) != 0) | (np.diff(level) != 0))[0] + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [len(time)]))
    found = []
    for start, end in zip(starts, ends):
        if not WINDOW[0] - 1e-6 <= level[start] <= WINDOW[1] + 1e-6:
            continue
        span = slice(start, end)
        inside = time[span] >= time[start] + SETTLE
        if np.count_nonzero(inside) < 3:
            continue
        seen, wave, drawn = time[span][inside], clock[span][inside], current[span][inside]
        rises = crossings(seen, wave, vdd / 2)
        if len(rises) < 2:
            raise TuningError(f"code {code[start]} at {level[start]:g} V has {len(rises)} rising edges after settling")
        period = (rises[-1] - rises[0]) / (len(rises) - 1)
        cycles = (seen > rises[0]) & (seen < rises[-1])
        grid = np.concatenate(([rises[0]], seen[cycles], [rises[-1]]))
        charge = np.trapezoid(np.interp(grid, seen, drawn), grid)
        power = -charge / (rises[-1] - rises[0]) * vdd
        found.append((int(code[start]), float(level[start]), 1e-9 / period, power * 1e6))
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def curves(points):
    """{code: (vctrl array, GHz array)} sorted by vctrl; every code needs both window ends."""
    table = {}
    for code, vctrl, ghz, _ in points:
        table.setdefault(code, {})[vctrl] = ghz
    missing = [code for code in range(2 ** BITS) if code not in table]
    if missing:
        raise TuningError(f"no plateau for codes {missing}")
    result = {}
    for code, row in table.items():
        levels = sorted(row)
        if not math.isclose(levels[0], WINDOW[0]) or not math.isclose(levels[-1], WINDOW[1]) or len(levels) < 3:
            raise TuningError(f"code {code} lacks a window end or the middle")
        result[code] = (np.array(levels), np.array([row[level] for level in levels]))
    return result


def overlap_pct(tuning):
    """Least overlap of adjacent codes, as a share of the wider span. Disjoint bands give a negative share."""
    worst = math.inf
    for code in range(2 ** BITS - 1):
        low_a, high_a = tuning[code][1].min(), tuning[code][1].max()
        low_b, high_b = tuning[code + 1][1].min(), tuning[code + 1][1].max()
        shared = min(high_a, high_b) - max(low_a, low_b)
        worst = min(worst, 100 * shared / max(high_a - low_a, high_b - low_b))
    return worst


def gain_mhz_per_v(tuning, target=TARGET_GHZ):
    """Slope at the target in the code that reaches it nearest the window middle."""
    best = None
    for code, (levels, ghz) in tuning.items():
        for index in range(len(levels) - 1):
            low, high = ghz[index], ghz[index + 1]
            if min(low, high) <= target <= max(low, high) and high != low:
                slope = (high - low) / (levels[index + 1] - levels[index])
                where = levels[index] + (target - low) / slope
                if best is None or abs(where - MIDDLE) < abs(best[0] - MIDDLE):
                    best = (where, slope)
    if best is None:
        raise TuningError(f"no code reaches {target} GHz inside the window")
    return best[1] * 1e3


def gain_spread(tuning, low=RANGE_GHZ[0], high=RANGE_GHZ[1]):
    """Least and greatest slope, MHz/V, of the segments that reach into the range."""
    slopes = []
    for levels, ghz in tuning.values():
        for index in range(len(levels) - 1):
            if max(ghz[index], ghz[index + 1]) >= low and min(ghz[index], ghz[index + 1]) <= high:
                slopes.append((ghz[index + 1] - ghz[index]) / (levels[index + 1] - levels[index]) * 1e3)
    if not slopes:
        raise TuningError(f"no code reaches {low} to {high} GHz inside the window")
    return min(slopes), max(slopes)


def power_uw(points, target=POWER_GHZ):
    nearest = min(points, key=lambda point: abs(point[2] - target))
    return nearest[3]


def figures(points):
    tuning = curves(points)
    every = [ghz for _, ghz in tuning.values()]
    least, most = gain_spread(tuning)
    return {
        "f_low_ghz": min(ghz.min() for ghz in every),
        "f_high_ghz": max(ghz.max() for ghz in every),
        "overlap_pct": overlap_pct(tuning),
        "kvco_mhz_per_v": gain_mhz_per_v(tuning),
        "kvco_least_mhz_per_v": least,
        "kvco_most_mhz_per_v": most,
        "power_uw": power_uw(points),
        "power_3625_uw": power_uw(points, TARGET_GHZ),
    }


# ----------------------------------------------------------------------------
# Start from the enable edge
# ----------------------------------------------------------------------------

def read_start(path):
    """time, en and ck from the start record (wrdata of v(en) and v(ck))."""
    return read_paired(path, 2, error=TuningError, merged=True)


def start_figures(time, enable, clock, vdd):
    """started = 1 when ck is quiet until the first rising edge of en, its
    first rising edge follows within START_LIMIT, and START_EDGES or more
    edges of steady period follow within START_SPAN."""
    enabled = crossings(time, enable, vdd / 2)
    if not len(enabled):
        raise TuningError("en never rises")
    edge = enabled[0]
    clocks = crossings(time, clock, vdd / 2)
    early = np.count_nonzero(clocks < edge)
    after = clocks[(clocks > edge) & (clocks <= edge + START_SPAN)]
    delay = after[0] - edge if len(after) else math.inf
    steady = False
    if len(after) >= START_EDGES:
        periods = np.diff(after)
        steady = periods.max() - periods.min() <= START_SPREAD * np.median(periods)
    started = early == 0 and delay <= START_LIMIT and steady
    return {"started": int(started), "start_ps": delay * 1e12 if math.isfinite(delay) else -1.0}


def run_points(folder, vdd):
    return plateaus(*read_table(Path(folder) / "ring.dat"), vdd)


def main():
    try:
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("tuning.py: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        values = figures(run_points(folder, vdd))
        values.update(start_figures(*read_start(Path(folder) / "ring_start.dat"), vdd))
    except TuningError as error:
        sys.exit(f"tuning.py: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
