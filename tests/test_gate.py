# ----------------------------------------------------------------------------
# test_gate.py    gated output buffer bench measurements
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("gate_bench", ROOT / "benches" / "gate.py")
gate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate)

VDD = 0.7
PERIOD = 100e-12
STEP = 1e-12
EDGE = 6e-12


def wave(edges, stop, start_high=False, high=VDD, low=0.0):
    """A wave sampled every STEP that ramps over EDGE at each edge time, with
    the level after each edge given by (time, level) pairs."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    values = np.full_like(time, high if start_high else low)
    level = high if start_high else low
    for moment, target in edges:
        ramp = np.clip((time - moment) / EDGE + 0.5, 0, 1)
        after = time >= moment - EDGE / 2
        values[after] = level + (target - level) * ramp[after]
        level = target
    return time, values


def clock_edges(stop, delay=0.0, duty=0.5):
    edges = []
    for start in np.arange(delay, stop, PERIOD):
        edges += [(start, VDD), (start + duty * PERIOD, 0.0)]
    return [(moment, level) for moment, level in edges if moment < stop - EDGE]


def gated(ck_edges, enabled_from, enabled_until, lag=30e-12):
    """clk_out of an ideal gate: each whole ck pulse that begins inside one of
    the enabled stretches, delayed by lag."""
    edges = []
    for (rise, _), (fall, _) in zip(ck_edges[::2], ck_edges[1::2]):
        if any(start <= rise < end for start, end in zip(enabled_from, enabled_until)):
            edges += [(rise + lag, VDD), (fall + lag, 0.0)]
    return edges


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def test_phases_fill_every_slice_once_and_repeat_with_the_seed():
    import random
    values = gate.phases(24, random.Random(5))
    assert sorted(int(value * 24) for value in values) == list(range(24))
    assert values == gate.phases(24, random.Random(5))
    assert values != gate.phases(24, random.Random(6))


def test_schedule_alternates_and_holds_enough_phases():
    edges = gate.schedule()
    times = [moment for moment, _ in edges]
    levels = [level for _, level in edges]
    assert times == sorted(times)
    assert levels == [1, 0] * (len(edges) // 2)
    rise_phases = {round(moment % 1, 6) for moment, level in edges if level}
    fall_phases = {round(moment % 1, 6) for moment, level in edges if not level}
    assert len(rise_phases) >= 20 and len(fall_phases) >= 20
    assert edges[0][0] >= gate.LEAD_PERIODS
    assert gate.stop_periods(edges) > times[-1] + gate.LATENCY_PERIODS


def test_schedule_long_pulses_outlast_the_latency():
    edges = gate.schedule()
    lows = [later[0] - earlier[0] for earlier, later in zip(edges[1::2], edges[2::2])]
    highs = [fall[0] - rise[0] for rise, fall in zip(edges[::2], edges[1::2])]
    assert sum(1 for low in lows if low > gate.LATENCY_PERIODS + 2) >= gate.TOGGLES
    assert sum(1 for high in highs if high > gate.LATENCY_PERIODS + 2) >= gate.TOGGLES


def test_enable_source_is_inverted_for_the_kit_inverter():
    text = gate.enable_source([(2.0, 1), (5.0, 0)], PERIOD, 0.0, VDD)
    numbers = [float(word) for word in text[4:-1].split()]
    assert numbers[1] == pytest.approx(VDD)
    assert numbers[-1] == pytest.approx(VDD)
    assert min(numbers[1::2]) == 0.0


# ----------------------------------------------------------------------------
# Pulses and runts
# ----------------------------------------------------------------------------

def test_square_wave_gives_its_duty():
    time, out = wave(clock_edges(2e-9, duty=0.5), 2e-9)
    edges = gate.edge_times(time, out, VDD / 2)
    assert gate.pulse_min_pct(edges, PERIOD) == pytest.approx(50, abs=0.2)
    time, out = wave(clock_edges(2e-9, duty=0.45), 2e-9)
    assert gate.pulse_min_pct(gate.edge_times(time, out, VDD / 2), PERIOD) == pytest.approx(45, abs=0.2)


@pytest.mark.parametrize("where", [0.3e-9, 1.5e-9])
def test_short_high_pulse_is_found_early_or_late(where):
    edges = [edge for edge in clock_edges(2e-9) if abs(edge[0] - where) > PERIOD]
    edges += [(where, VDD), (where + 0.2 * PERIOD, 0.0)]
    time, out = wave(sorted(edges), 2e-9)
    found = gate.pulse_min_pct(gate.edge_times(time, out, VDD / 2), PERIOD)
    assert found == pytest.approx(20, abs=0.3)


def test_short_low_pulse_counts_too():
    edges = clock_edges(2e-9)
    index = 9
    rise = edges[index + 1][0]
    edges[index] = (rise - 0.15 * PERIOD, 0.0)
    time, out = wave(edges, 2e-9)
    assert gate.pulse_min_pct(gate.edge_times(time, out, VDD / 2), PERIOD) == pytest.approx(15, abs=0.3)


def test_runt_from_either_rail():
    time, out = wave([(0.5e-9, 0.4 * VDD), (0.6e-9, 0.0)], 1e-9)
    assert gate.runts(time, out, VDD) == 1
    time, out = wave([(0.5e-9, 0.6 * VDD), (0.6e-9, VDD)], 1e-9, start_high=True)
    assert gate.runts(time, out, VDD) == 1
    time, out = wave(clock_edges(1e-9), 1e-9)
    assert gate.runts(time, out, VDD) == 0
    time, out = wave([(0.5e-9, 0.2 * VDD), (0.6e-9, 0.0)], 1e-9)
    assert gate.runts(time, out, VDD) == 0


def test_runt_makes_the_shortest_pulse_zero():
    edges = gate.edge_times(*wave(clock_edges(1e-9), 1e-9), VDD / 2)
    assert gate.pulse_min_pct(edges, PERIOD, runt_count=1) == 0.0


def test_too_few_crossings_fail():
    time, out = wave([(0.5e-9, VDD)], 1e-9)
    with pytest.raises(gate.BenchError):
        gate.pulse_min_pct(gate.edge_times(time, out, VDD / 2), PERIOD)


# ----------------------------------------------------------------------------
# Disabled windows and enabled stretches
# ----------------------------------------------------------------------------

def test_window_starts_after_the_latency_and_ends_at_the_next_rise():
    windows = gate.disabled_windows([3e-9], [1e-9], PERIOD, 5e-9, latency=5, starts_low=False)
    assert windows == [(pytest.approx(1.5e-9), 3e-9)]
    assert gate.disabled_edges([1.49e-9, 1.51e-9, 2.9e-9, 3.01e-9], windows) == 2


def test_run_that_starts_disabled_and_window_to_the_end():
    windows = gate.disabled_windows([2e-9], [3e-9], PERIOD, 4e-9, latency=5)
    assert windows == [(pytest.approx(0.5e-9), 2e-9), (pytest.approx(3.5e-9), 4e-9)]


def test_short_low_enable_has_no_window():
    assert gate.disabled_windows([1.3e-9], [1e-9], PERIOD, 2e-9, latency=5, starts_low=False) == []


def test_enabled_stretch_with_a_missing_pulse():
    ck = clock_edges(3e-9)
    ck_rises = [moment for moment, level in ck if level]
    out = gated(ck, [0.0], [3e-9])
    out_rises = [moment for moment, level in out if level]
    assert gate.enabled_misses(out_rises, ck_rises, [0.0], [2.9e-9], PERIOD) == 0
    assert gate.enabled_misses(out_rises[:10] + out_rises[12:], ck_rises, [0.0], [2.9e-9], PERIOD) == 1
    assert gate.enabled_misses(out_rises + [1.05e-9, 1.07e-9], ck_rises, [0.0], [2.9e-9], PERIOD) == 1


@pytest.mark.parametrize("first, second", [(2.5, 3.5), (3.5, 2.5)])
def test_latencies_take_the_longest_in_either_order(first, second):
    rises, falls = [0.0, 2e-9], [1e-9, 3e-9]
    out_edges = [first * PERIOD, 0.5e-9, 1e-9 + (first - 0.5) * PERIOD,
                 2e-9 + second * PERIOD, 2.6e-9, 3e-9 + (second - 0.5) * PERIOD]
    on, off = gate.enable_latencies(sorted(out_edges), rises, falls, PERIOD)
    assert on == pytest.approx(3.5)
    assert off == pytest.approx(3.0)


def test_latencies_need_a_long_pulse():
    with pytest.raises(gate.BenchError):
        gate.enable_latencies([0.1e-9, 0.15e-9], [0.0], [0.2e-9], PERIOD)


def test_phases_and_widest_gap():
    ck_rises = np.arange(0, 2e-9, PERIOD)
    found = gate.edge_phases([0.25e-9, 0.51e-9, 1.09e-9], ck_rises, PERIOD)
    assert found == pytest.approx([0.5, 0.1, 0.9])
    assert gate.widest_gap([0.1, 0.5, 0.9]) == pytest.approx(0.4)
    assert gate.widest_gap([0.9, 0.5, 0.1]) == pytest.approx(0.4)
    assert gate.widest_gap([0.45, 0.55]) == pytest.approx(0.9)
    with pytest.raises(gate.BenchError):
        gate.edge_phases([0.05e-9], ck_rises + 0.1e-9, PERIOD)


def test_clock_at_the_wrong_rate_fails():
    gate.check_clock(np.arange(0, 2e-9, PERIOD), PERIOD)
    with pytest.raises(gate.BenchError):
        gate.check_clock(np.arange(0, 2e-9, 2 * PERIOD), PERIOD)


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def run_waves(raw=False):
    """ck, en and clk_out over the bench's own schedule: clk_out from an ideal
    gate that follows the enable three ck edges late, or at once when raw."""
    planned = gate.schedule()
    stop = gate.stop_periods(planned) * PERIOD
    ck = clock_edges(stop)
    en = [(moment * PERIOD, VDD * level) for moment, level in planned]
    rises = [moment * PERIOD for moment, level in planned if level]
    falls = [moment * PERIOD for moment, level in planned if not level]
    if raw:
        out = []
        for (rise, _), (fall, _) in zip(ck[::2], ck[1::2]):
            for start, end in zip(rises, falls):
                begin, finish = max(rise, start), min(fall, end)
                if finish - begin > 2 * EDGE:
                    out += [(begin, VDD), (finish, 0.0)]
    else:
        def late(moment):
            return (np.floor(moment / PERIOD) + 3) * PERIOD
        out = gated(ck, [late(moment) for moment in rises], [late(moment) for moment in falls])
    time, ck_wave = wave(ck, stop)
    return time, ck_wave, wave(en, stop)[1], wave(out, stop)[1], planned, stop


def test_ideal_gate_meets_both_figures():
    time, ck, en, out, planned, stop = run_waves()
    values, rise_phases, fall_phases = gate.figures(time, ck, en, out, VDD, PERIOD, planned, stop)
    assert values["pulse_min_pct"] == pytest.approx(50, abs=0.5)
    assert values["disabled_edges"] == 0
    assert values["runts"] == 0
    assert values["enable_edges"] == len(planned)
    assert values["enable_latency_max"] < 4
    assert len(rise_phases) + len(fall_phases) == len(planned)


def test_raw_enable_gives_short_pulses():
    time, ck, en, out, planned, stop = run_waves(raw=True)
    values, _, _ = gate.figures(time, ck, en, out, VDD, PERIOD, planned, stop)
    assert values["pulse_min_pct"] < 20
    assert values["disabled_edges"] == 0


def test_edges_while_disabled_are_counted():
    time, ck, en, out, planned, stop = run_waves()
    fall = [moment for moment, level in planned if not level][3] * PERIOD
    moment = fall + 6.2 * PERIOD
    spike = wave([(moment, VDD), (moment + 0.5 * PERIOD, 0.0)], stop)[1]
    values, _, _ = gate.figures(time, ck, en, np.maximum(out, spike), VDD, PERIOD, planned, stop)
    assert values["disabled_edges"] == 2


def test_stuck_gate_and_short_run_fail():
    time, ck, en, out, planned, stop = run_waves()
    with pytest.raises(gate.BenchError):
        gate.figures(time, ck, en, np.zeros_like(out), VDD, PERIOD, planned, stop)
    with pytest.raises(gate.BenchError):
        gate.figures(time, ck, en, out, VDD, PERIOD, planned, stop * 1.1)
    with pytest.raises(gate.BenchError):
        gate.figures(time, ck, en, out, VDD, PERIOD, planned[:-2], stop)


def test_swapped_columns_do_not_pass():
    time, ck, en, out, planned, stop = run_waves()
    with pytest.raises(gate.BenchError):
        gate.figures(time, ck, out, en, VDD, PERIOD, planned, stop)


# ----------------------------------------------------------------------------
# Reading and running
# ----------------------------------------------------------------------------

def test_run_file_round_trip_and_bad_files(tmp_path):
    time, ck, en, out, _, _ = run_waves()
    path = tmp_path / "gate.txt"
    with open(path, "w") as stream:
        stream.write(" time v(ck) v(en) v(clk_out)\n")
        np.savetxt(stream, np.column_stack([time, ck, en, out])[:500])
    read = gate.read_run(path)
    assert np.allclose(read[3], out[:500])
    for name in ("gate_garbled.txt", "gate_no_clk_out.txt"):
        with pytest.raises(gate.BenchError):
            gate.read_run(CASES / name)
    with pytest.raises(gate.BenchError):
        gate.read_run(tmp_path / "missing.txt")


def test_unknown_corner_is_refused(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.sp"), SIGNOFF_NETLIST=str(tmp_path / "cells.sp"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.7", SIGNOFF_CORNER="nokit_slow")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "gate.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no fastest ring rate" in done.stderr
    assert not (tmp_path / "gate.sp").exists()
