#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gate.py    gated output buffer, enable at many ck phases
# ----------------------------------------------------------------------------

import argparse
import os
import random
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from ngspice import run_batch  # noqa: E402
from waves import WaveError, crossings, node_name, read_named  # noqa: E402

# The ring's fastest rate at each corner, f_high_ghz of the ring bench in the
# sign-off run of commit 940c553 (schematic, band 0 with vctrl at 0.45 V).
FASTEST_GHZ = {"tt": 7.64, "ss": 5.631, "ff": 10.83}

# enable schedule, in ck periods
SEED           = 20
TOGGLES        = 24
HIGH_PERIODS   = 8
LOW_PERIODS    = 8
BLIPS          = 4
BLIP_PERIODS   = (0.3, 1.5)
DIPS           = 4
LEAD_PERIODS   = 8
TAIL_PERIODS   = 6

# A falling enable stops clk_out within this many ck periods of its crossing
# at the en pin. The last sampling edge that takes it as high comes at most
# one period later, when that edge falls inside the first flip-flop's
# aperture. The last pulse that passes falls two and a half periods after that
# edge, and the chain from ck to clk_out adds under one period more (about 0.4
# of one at the fastest rate), so 4.5 periods are needed and 5 are allowed.
LATENCY_PERIODS = 5

# clock and enable sources
SOURCE_OHMS    = 1000
CLOCK_EDGE     = 15e-12
ENABLE_EDGE    = 20e-12
CLOCK_DELAY    = 2
LOAD           = "50f"
MAX_STEP       = 2e-12

# An excursion past a quarter of the supply from a rail that turns back
# before half the supply is a runt, and counts as a pulse of no width.
RUNT_SHARE     = 0.25
PERIOD_TOLERANCE = 0.005


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Enable schedule
# ----------------------------------------------------------------------------

def phases(count, generator):
    """count phases of ck, one in each of count equal slices of the period, in a seeded order."""
    values = [(slot + generator.random()) / count for slot in range(count)]
    generator.shuffle(values)
    return values


def schedule(seed=SEED):
    """Enable edges as (time in ck periods, level), level 1 for enabled.

    Long pulses come first, each edge at its own phase, then blips of the
    enable shorter than the latency, then dips inside one enabled stretch."""
    generator = random.Random(seed)
    rises, falls = phases(TOGGLES + BLIPS + 1, generator), phases(TOGGLES + DIPS + 1, generator)
    low, high = BLIP_PERIODS
    edges, cursor = [], LEAD_PERIODS

    # long pulses
    for index in range(TOGGLES):
        rise = cursor + rises[index]
        fall = int(rise) + HIGH_PERIODS + falls[index]
        edges += [(rise, 1), (fall, 0)]
        cursor = int(fall) + LOW_PERIODS

    # blips
    for index in range(BLIPS):
        rise = cursor + rises[TOGGLES + index]
        fall = rise + low + (high - low) * generator.random()
        edges += [(rise, 1), (fall, 0)]
        cursor = int(fall) + LOW_PERIODS

    # dips
    rise = cursor + rises[-1]
    edges.append((rise, 1))
    cursor = int(rise) + HIGH_PERIODS
    for index in range(DIPS):
        fall = cursor + falls[TOGGLES + index]
        back = fall + low + (high - low) * generator.random()
        edges += [(fall, 0), (back, 1)]
        cursor = int(back) + HIGH_PERIODS
    edges.append((cursor + falls[-1], 0))
    return edges


def stop_periods(edges):
    return int(edges[-1][0]) + TAIL_PERIODS


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def edge_times(time, wave, level):
    """Times of every crossing of level, rising or falling, in order."""
    both = np.concatenate([crossings(time, wave, level), crossings(time, wave, level, rising=False)])
    return np.sort(both)


def runts(time, wave, vdd, share=RUNT_SHARE):
    """Excursions that leave a rail by share of the supply and return to it
    without crossing half the supply."""
    events = []
    for level, tag in ((share * vdd, "low"), (vdd / 2, "half"), ((1 - share) * vdd, "high")):
        events += [(moment, tag, True) for moment in crossings(time, wave, level)]
        events += [(moment, tag, False) for moment in crossings(time, wave, level, rising=False)]
    events.sort()
    count = 0
    for band, turned in (("low", lambda rising: not rising), ("high", lambda rising: rising)):
        previous = None
        for _, tag, rising in events:
            if tag not in (band, "half"):
                continue
            if tag == band and turned(rising) and previous == (band, not rising):
                count += 1
            previous = (tag, rising)
    return count


def pulse_min_pct(out_edges, period, runt_count=0):
    """Shortest high or low pulse between two crossings, in percent of the period.
    A runt is a pulse of no width."""
    if len(out_edges) < 2:
        raise BenchError(f"clk_out crosses half the supply {len(out_edges)} times, so it holds no whole pulse")
    if runt_count:
        return 0.0
    return float(np.min(np.diff(out_edges))) / period * 100


def disabled_windows(rises, falls, period, stop, latency=LATENCY_PERIODS, starts_low=True):
    """(start, end) from latency periods after each falling enable to the next
    rising one, or to the end of the run. A run that starts disabled opens
    with a window from latency periods after time zero."""
    rises, falls = np.asarray(rises), np.asarray(falls)
    begins = ([0.0] if starts_low else []) + list(falls)
    windows = []
    for begin in begins:
        later = rises[rises > begin]
        end = later[0] if len(later) else stop
        start = begin + latency * period
        if start < end:
            windows.append((start, end))
    return windows


def disabled_edges(out_edges, windows):
    out_edges = np.asarray(out_edges)
    return sum(int(np.count_nonzero((out_edges >= start) & (out_edges < end))) for start, end in windows)


def enabled_misses(out_rises, ck_rises, rises, falls, period, latency=LATENCY_PERIODS):
    """Rising edges of clk_out missing or extra against ck, from latency
    periods after each rising enable to the next falling one.

    Only stretches of at least two periods are compared. clk_out lags ck by
    less than a period, so the two counts may differ by one."""
    out_rises, ck_rises, falls = np.asarray(out_rises), np.asarray(ck_rises), np.asarray(falls)
    misses = 0
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            continue
        start, end = rise + latency * period, later[0]
        if end - start < 2 * period:
            continue
        want = int(np.count_nonzero((ck_rises >= start) & (ck_rises < end)))
        got = int(np.count_nonzero((out_rises >= start) & (out_rises < end)))
        misses += max(0, abs(got - want) - 1)
    return misses


def enable_latencies(out_edges, rises, falls, period):
    """Longest time, in periods, from a rising enable to the next clk_out edge,
    and from a falling enable to the last clk_out edge before the next rise.
    Enable pulses shorter than LATENCY_PERIODS are left out."""
    out_edges, rises, falls = np.asarray(out_edges), np.asarray(rises), np.asarray(falls)
    on, off = [], []
    for rise in rises:
        fall = falls[falls > rise]
        if len(fall) and fall[0] - rise < LATENCY_PERIODS * period:
            continue
        after = out_edges[out_edges > rise]
        if len(after):
            on.append((after[0] - rise) / period)
    for fall in falls:
        rise = rises[rises > fall]
        if len(rise) and rise[0] - fall < LATENCY_PERIODS * period:
            continue
        inside = out_edges[(out_edges > fall) & (out_edges < (rise[0] if len(rise) else np.inf))]
        off.append((inside[-1] - fall) / period if len(inside) else 0.0)
    if not on or not off:
        raise BenchError("the run holds no enable pulse longer than the latency")
    return max(on), max(off)


def edge_phases(edges, ck_rises, period):
    """Phase of each edge after the last rising edge of ck before it, as a share of the period."""
    ck_rises = np.asarray(ck_rises)
    found = []
    for edge in edges:
        before = ck_rises[ck_rises <= edge]
        if not len(before):
            raise BenchError(f"an enable edge at {edge:.4g} s comes before the first edge of ck")
        found.append(((edge - before[-1]) / period) % 1)
    return found


def widest_gap(values):
    """Largest gap between neighbouring phases around the circle of one period."""
    ordered = sorted(values)
    if not ordered:
        raise BenchError("no enable edge to take a phase from")
    gaps = np.diff(ordered + [ordered[0] + 1])
    return float(np.max(gaps))


def check_clock(ck_rises, period, tolerance=PERIOD_TOLERANCE):
    if len(ck_rises) < 10:
        raise BenchError(f"ck rises {len(ck_rises)} times")
    measured = float(np.median(np.diff(ck_rises)))
    if abs(measured - period) > tolerance * period:
        raise BenchError(f"ck runs at a period of {measured * 1e12:.2f} ps, not {period * 1e12:.2f} ps")


def figures(time, ck, en, out, vdd, period, planned, stop):
    """Every figure of one run from its waves and the planned enable edges."""
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    ck_rises = crossings(time, ck, vdd / 2)
    check_clock(ck_rises, period)
    rises, falls = crossings(time, en, vdd / 2), crossings(time, en, vdd / 2, rising=False)
    want_rises = sum(1 for _, level in planned if level)
    if len(rises) != want_rises or len(falls) != len(planned) - want_rises:
        raise BenchError(f"en rises {len(rises)} and falls {len(falls)} times, "
                         f"{want_rises} and {len(planned) - want_rises} planned")
    out_edges = edge_times(time, out, vdd / 2)
    runt_count = runts(time, out, vdd)
    windows = disabled_windows(rises, falls, period, time[-1])
    misses = enabled_misses(crossings(time, out, vdd / 2), ck_rises, rises, falls, period)
    if misses:
        raise BenchError(f"clk_out misses or adds {misses} pulses against ck while enabled")
    on, off = enable_latencies(out_edges, rises, falls, period)
    rise_phases, fall_phases = edge_phases(rises, ck_rises, period), edge_phases(falls, ck_rises, period)
    return {
        "pulse_min_pct":          pulse_min_pct(out_edges, period, runt_count),
        "crossing_pulse_min_pct": pulse_min_pct(out_edges, period),
        "disabled_edges":         disabled_edges(out_edges, windows),
        "runts":                  runt_count,
        "pulses":                 len(out_edges) // 2,
        "enable_edges":           len(rises) + len(falls),
        "disabled_periods":       sum(end - start for start, end in windows) / period,
        "latency_periods":        LATENCY_PERIODS,
        "enable_latency_max":     on,
        "disable_latency_max":    off,
        "rise_phase_gap_pct":     widest_gap(rise_phases) * 100,
        "fall_phase_gap_pct":     widest_gap(fall_phases) * 100,
    }, rise_phases, fall_phases


# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------

DECK = """\
* gate bench: fujor_outbuf at {ghz} GHz, enable toggled {count} times
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}

* clock through a source resistance and two kit inverters
vclock clock_source 0 pulse(0 {{vdd}} {delay:.6g} {clock_edge:.6g} {clock_edge:.6g} {high:.6g} {period:.6g})
rclock clock_source clock_in {ohms}
xclock1 0 vdd clock_in clock_mid INVx2_ASAP7_75t_R
xclock2 0 vdd clock_mid ck INVx2_ASAP7_75t_R

* enable through a source resistance and a kit inverter, so the source is inverted
venable enable_source 0 {enable}
renable enable_source enable_in {ohms}
xenable 0 vdd enable_in en INVx2_ASAP7_75t_R

xbuffer ck en clk_out vdd 0 fujor_outbuf
cload clk_out 0 {load}

.control
tran 1p {stop:.6g} 0 {step:.3g} uic
set wr_singlescale
set wr_vecnames
wrdata gate.txt v(ck) v(en) v(clk_out)
.endc
.end
"""


def enable_source(planned, period, delay, vdd):
    """PWL of the enable source, which the kit inverter turns over."""
    points, level = [(0.0, 1)], 0
    for moment, wanted in planned:
        start = delay + moment * period
        points += [(start, 1 - level), (start + ENABLE_EDGE, 1 - wanted)]
        level = wanted
    return "pwl(" + " ".join(f"{moment:.6g} {state * vdd:.6g}" for moment, state in points) + ")"


def deck(header, netlist, ghz, planned, vdd):
    period = 1 / (ghz * 1e9)
    delay = CLOCK_DELAY * period
    return DECK.format(ghz=ghz, count=len(planned), header=header, netlist=netlist, delay=delay,
                       clock_edge=CLOCK_EDGE, high=period / 2 - CLOCK_EDGE, period=period, ohms=SOURCE_OHMS,
                       enable=enable_source(planned, period, delay, vdd), load=LOAD,
                       stop=delay + stop_periods(planned) * period, step=MAX_STEP)


def read_run(path):
    """time, ck, en and clk_out of one run."""
    waves = read_named(path, ["ck", "en", "clk_out"], key=node_name, error=BenchError)
    return waves["time"], waves["ck"], waves["en"], waves["clk_out"]


def simulate(folder, text):
    """Run the gate deck; returns its CPU seconds."""
    return run_batch(folder, "gate", text, BenchError)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gated output buffer with the enable toggled at many ck phases.")
    parser.add_argument("--ghz", type=float, help="clock rate in place of the corner's fastest ring rate")
    options = parser.parse_args(argv)
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        sys.exit(f"gate.py: runs under signoff, which sets SIGNOFF_HEADER, _NETLIST, _DIR, _VDD and _CORNER ({error})")
    ghz = options.ghz or FASTEST_GHZ.get(corner)
    if not ghz or ghz <= 0:
        sys.exit(f"gate.py: no fastest ring rate for corner {corner!r} (known: {', '.join(FASTEST_GHZ)}); "
                 f"give one with --ghz")

    planned = schedule()
    period = 1 / (ghz * 1e9)
    delay = CLOCK_DELAY * period
    try:
        cpu = simulate(folder, deck(header, netlist, ghz, planned, vdd))
        values, rise_phases, fall_phases = figures(*read_run(folder / "gate.txt"), vdd, period, planned,
                                                   delay + stop_periods(planned) * period)
    except (BenchError, WaveError) as error:
        sys.exit(f"gate.py: {error}")

    print(f"# rising enable at ck phases {' '.join(f'{phase:.3f}' for phase in rise_phases)}", file=sys.stderr)
    print(f"# falling enable at ck phases {' '.join(f'{phase:.3f}' for phase in fall_phases)}", file=sys.stderr)
    print(f"clock_ghz = {ghz:.4g}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
