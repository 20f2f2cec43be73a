# ----------------------------------------------------------------------------
# test_blocks.py    block figure measurements for the loop model
# ----------------------------------------------------------------------------

import importlib.util
import math
import random
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("blocks_bench", ROOT / "benches" / "blocks.py")
blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocks)

VDD = 0.7
PERIOD = blocks.PERIOD
RESET = 45e-12
UP = 42e-6
DOWN = 43e-6


# ----------------------------------------------------------------------------
# Made-up PFD and pump waveforms
# ----------------------------------------------------------------------------

def ramp(time, start, stop, rise=5e-12):
    """0 before start, 1 from start to stop, with linear edges of rise."""
    return np.clip((time - start) / rise + 0.5, 0, 1) * np.clip((stop - time) / rise + 0.5, 0, 1)


def pump_waves(cycles, first=blocks.FIRST_EDGE, up=UP, down=DOWN, reset=RESET, step=1e-12):
    """ref, div, up, dn and pump current for a tristate PFD with a fixed reset
    time: up is high from the ref edge and dn from the div edge until both
    have been high for reset."""
    stop = first + len(cycles) * PERIOD
    time = np.arange(0, stop + PERIOD, step)
    ref, div, up_wave, dn_wave = (np.zeros_like(time) for _ in range(4))
    for index, (lag, _) in enumerate(cycles):
        edge = first + index * PERIOD
        end = max(edge, edge + lag) + reset
        ref += ramp(time, edge, edge + PERIOD / 2)
        div += ramp(time, edge + lag, edge + lag + PERIOD / 2)
        up_wave += ramp(time, edge, end)
        dn_wave += ramp(time, edge + lag, end)
    current = up * up_wave - down * dn_wave
    return time, current, ref * VDD, div * VDD, up_wave * VDD, dn_wave * VDD


def expected_charge(lag, up=UP, down=DOWN, reset=RESET):
    return up * (reset + max(lag, 0)) - down * (reset + max(-lag, 0))


# ----------------------------------------------------------------------------
# Charge per cycle
# ----------------------------------------------------------------------------

def test_charge_of_known_pulses():
    time = np.arange(0, 4e-9, 1e-12)
    current = 40e-6 * ramp(time, 1e-9, 1.1e-9) - 40e-6 * ramp(time, 2e-9, 2.05e-9)
    charge = blocks.charge_between(time, current, [0.5e-9, 1.5e-9, 0.5e-9], [1.5e-9, 2.5e-9, 2.5e-9])
    assert charge == pytest.approx([4e-15, -2e-15, 2e-15], abs=1e-19)


def test_window_outside_the_record_fails():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(blocks.BlockError):
        blocks.charge_between(time, np.zeros_like(time), [-1e-9], [1e-9])


@pytest.mark.parametrize("lag", [-600e-12, -100e-12, 0.0, 50e-12, 600e-12])
def test_cycle_charge_and_lag_of_a_made_up_pfd(lag):
    cycles = [(lag, False), (lag, True), (lag, True)]
    time, current, ref, div, *_ = pump_waves(cycles)
    found = blocks.cycle_charges(time, current, ref, div, cycles, blocks.FIRST_EDGE, PERIOD, VDD / 2)
    assert len(found) == 2
    for nominal, measured, charge in found:
        assert nominal == lag
        assert measured == pytest.approx(lag, abs=0.1e-12)
        assert charge == pytest.approx(expected_charge(lag), abs=1e-18)


def test_late_divider_gives_up_charge():
    cycles = [(300e-12, True), (-300e-12, True)]
    time, current, ref, div, *_ = pump_waves(cycles)
    late, early = blocks.cycle_charges(time, current, ref, div, cycles, blocks.FIRST_EDGE, PERIOD, VDD / 2)
    assert late[2] > 0 > early[2]
    assert late[2] == pytest.approx(UP * (RESET + 300e-12) - DOWN * RESET, abs=1e-18)


def test_missing_divider_edge_fails():
    cycles = [(0.0, True), (0.0, True)]
    time, current, ref, _, *_ = pump_waves(cycles)
    with pytest.raises(blocks.BlockError):
        blocks.cycle_charges(time, current, ref, np.zeros_like(ref), cycles, blocks.FIRST_EDGE, PERIOD, VDD / 2)


# ----------------------------------------------------------------------------
# Curve
# ----------------------------------------------------------------------------

def curve_cycles(lags, count=blocks.MEASURED_CYCLES, spread=0.0, seed=1):
    draw = random.Random(seed)
    return [(lag, lag, expected_charge(lag) + draw.gauss(0, spread)) for lag in lags for _ in range(count)]


def test_curve_means_and_scatter():
    cycles = [(lag, lag, charge) for lag, charges in ((-1e-10, (-4e-15, -6e-15)), (1e-10, (3e-15, 5e-15)))
              for charge in charges]
    curve = blocks.charge_curve(cycles, least=2)
    assert [point[0] for point in curve] == [-1e-10, 1e-10]
    assert [point[1] for point in curve] == pytest.approx([-5e-15, 4e-15], rel=1e-9, abs=0)
    assert [point[2] for point in curve] == pytest.approx([math.sqrt(2) * 1e-15] * 2, rel=1e-9, abs=0)


def test_curve_with_too_few_cycles_fails():
    with pytest.raises(blocks.BlockError):
        blocks.charge_curve(curve_cycles([-1e-10, 1e-10], count=blocks.MEASURED_CYCLES - 1))


def test_curve_of_the_wrong_sign_fails():
    cycles = [(lag, measured, -charge) for lag, measured, charge in curve_cycles([-3e-10, 3e-10])]
    with pytest.raises(blocks.BlockError):
        blocks.charge_curve(cycles)


def test_step_and_slopes_of_a_known_curve():
    lags = [-6e-10, -2e-10, -5e-11, 0.0, 5e-11, 2e-10, 6e-10]
    curve = [(lag, 42e-6 * lag + 0.18e-15 if lag > 0 else 41.4e-6 * lag) for lag in lags]
    step = blocks.curve_step(curve)
    assert step["step"] == pytest.approx(0.18e-15, abs=1e-21)
    assert step["slope_up"] == pytest.approx(42e-6)
    assert step["slope_down"] == pytest.approx(41.4e-6)
    shuffled = curve[:]
    random.Random(3).shuffle(shuffled)
    assert blocks.curve_step(shuffled) == pytest.approx(step, rel=1e-9)


def test_step_of_the_made_up_pfd():
    lags = [-6e-10, -2e-10, -1e-10, 1e-10, 2e-10, 6e-10]
    step = blocks.curve_step(blocks.charge_curve(curve_cycles(lags)))
    assert step["step"] == pytest.approx(0, abs=1e-21)
    assert step["slope_up"] == pytest.approx(UP)
    assert step["slope_down"] == pytest.approx(DOWN)


def test_step_needs_two_points_a_side():
    with pytest.raises(blocks.BlockError):
        blocks.curve_step([(-1e-10, -4e-15), (1e-10, 4e-15), (2e-10, 8e-15)])


def test_reset_width_of_overlapping_pulses():
    cycles = [(0.0, True), (20e-12, True), (-20e-12, True)]
    time, _, _, _, up, dn = pump_waves(cycles)
    centres = [blocks.FIRST_EDGE + index * PERIOD for index in range(3)]
    assert blocks.reset_width(time, up, dn, centres, PERIOD, VDD / 2) == pytest.approx(RESET, abs=0.2e-12)


def test_reset_width_without_dn_pulse_fails():
    cycles = [(0.0, True)]
    time, _, _, _, up, _ = pump_waves(cycles)
    with pytest.raises(blocks.BlockError):
        blocks.reset_width(time, up, np.zeros_like(up), [blocks.FIRST_EDGE], PERIOD, VDD / 2)


# ----------------------------------------------------------------------------
# Schedule and decks
# ----------------------------------------------------------------------------

def test_schedule_pairs_each_lag_with_its_negative():
    assert blocks.deck_lags((0.0, 1e-10)) == [0.0, 1e-10, -1e-10]
    cycles = blocks.schedule([0.0, 1e-10])
    assert len(cycles) == blocks.LEAD_CYCLES + 2 * (blocks.SETTLE_CYCLES + blocks.MEASURED_CYCLES)
    assert sum(1 for lag, kept in cycles if kept and lag == 1e-10) == blocks.MEASURED_CYCLES


def test_lag_set_meets_the_curve_plan():
    lags = sorted(lag for magnitudes in blocks.LAG_DECKS for lag in blocks.deck_lags(magnitudes))
    assert len(lags) >= 13 and lags[0] == -600e-12 and lags[-1] == 600e-12
    near = [lag for lag in lags if abs(lag) <= 200e-12 + 1e-15]
    assert np.max(np.diff(near)) <= 50e-12 + 1e-15


def test_clock_source_keeps_its_edges_with_grid_points():
    text = blocks.inverted_clock([4e-9], VDD, grid=[3.97e-9, 4.2e-9, 6.2e-9])
    pairs = [float(word) for word in text.replace("pwl(", "").replace(")", "").replace("+", "").split()]
    times, values = pairs[0::2], pairs[1::2]
    assert times == sorted(times)
    assert dict(zip(times, values))[4.2e-9] == 0.0
    assert dict(zip(times, values))[3.97e-9] == VDD
    assert np.interp(4.001e-9, times, values) < VDD / 2 < np.interp(3.999e-9, times, values)


def test_missing_template_fails():
    with pytest.raises(blocks.BlockError):
        blocks.fill("nodeck.sp")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.measure(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD)


# ----------------------------------------------------------------------------
# Divider, input and tuning
# ----------------------------------------------------------------------------

def test_divider_delay_of_a_made_up_chain():
    clock_period, delay = 1 / 3.6e9, 16e-12
    time = np.arange(0, 40 * clock_period, 0.5e-12)
    clock = VDD * (np.sin(2 * np.pi * time / clock_period) > 0)
    out = np.zeros_like(time)
    for start in np.arange(5, 40, 14):
        out += ramp(time, start * clock_period + delay, (start + 7) * clock_period + delay, rise=1e-12)
    mean, spread = blocks.divider_delay(time, clock, VDD * out, VDD / 2, skip=0)
    assert mean == pytest.approx(delay, abs=0.5e-12)
    assert spread < 0.5e-12


def test_input_capacitance_through_ripple_and_leakage():
    time = np.arange(0, 10e-9, 0.5e-12)
    level = 0.25 + 0.15 * ramp(time, 4.25e-9, 7.25e-9, rise=0.5e-9)
    current = 2e-15 * np.gradient(level, time) + 1e-9 + 2e-7 * np.sin(2 * np.pi * 3.6e9 * time)
    values = blocks.input_capacitance(time, current, blocks.INPUT_STEPS, 0.15)
    assert values == pytest.approx([2e-15, 2e-15], rel=0.02, abs=0)


def test_input_run_too_short_fails():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(blocks.BlockError):
        blocks.input_capacitance(time, np.zeros_like(time), blocks.INPUT_STEPS, 0.15)


def test_tuning_table_and_bands_in_use():
    points = [(code, level, 5.0 - 0.1 * code + level, 80.0) for code in range(4) for level in blocks.LEVELS]
    table = blocks.tuning_table(points, range(4))
    assert table[2] == [(0.2, pytest.approx(5.0e9)), (0.325, pytest.approx(5.125e9)), (0.45, pytest.approx(5.25e9))]
    assert blocks.bands_in_use({0: [(0.2, 4.1e9), (0.45, 4.5e9)], 1: [(0.2, 3.9e9), (0.45, 4.2e9)],
                                2: [(0.2, 2.9e9), (0.45, 3.1e9)]}) == [1]


def test_sweep_cut_short_keeps_the_whole_deck():
    codes = list(range(19, 32))
    whole = blocks.tuning_deck("header.spice", "cells.spice", VDD, codes, "tuning.dat")
    cut = blocks.tuning_deck("header.spice", "cells.spice", VDD, codes, "tuning.dat", through=24)
    differ = [(one, other) for one, other in zip(whole.splitlines(), cut.splitlines()) if one != other]
    assert len(whole.splitlines()) == len(cut.splitlines())
    assert [one.split()[:3] for one, _ in differ[1:]] == [["tran", "1p", "7.1895e-08"]]

    # The run stops where the ramps to code 25 begin.
    end = 1.5e-9 + sum(3 * blocks.plateau(code) for code in range(19, 25)) - blocks.TUNING_RAMP
    assert float(differ[1][1].split()[2]) == pytest.approx(end, abs=1e-15)
    assert "bands 19 to 24" in cut.splitlines()[0]
    assert blocks.tuning_deck("header.spice", "cells.spice", VDD, codes, "tuning.dat", through=31) == whole


def test_sweep_cut_after_a_code_it_lacks_fails():
    with pytest.raises(blocks.BlockError):
        blocks.tuning_deck("header.spice", "cells.spice", VDD, list(range(19, 32)), "tuning.dat", through=12)


def test_tuning_table_with_a_missing_level_fails():
    points = [(0, level, 4.0, 80.0) for level in blocks.LEVELS[:2]]
    with pytest.raises(blocks.BlockError):
        blocks.tuning_table(points, [0])


# ----------------------------------------------------------------------------
# Files and printed values
# ----------------------------------------------------------------------------

def test_garbled_waveform_fails():
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(CASES / "blocks_garbled.txt", 6)


def test_short_row_fails():
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(CASES / "blocks_short_row.txt", 6)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(tmp_path / "pulsed_1.txt", 6)


def test_printed_value_once():
    assert blocks.printed("v(vmid) = 3.32e-01\n", "v(vmid)") == pytest.approx(0.332)
    for output in ("", "v(vmid) = 3.3e-01\nv(vmid) = 3.3e-01\n", "v(vmid) = nan\n"):
        with pytest.raises(blocks.BlockError):
            blocks.printed(output, "v(vmid)")


def test_figure_that_is_not_finite_fails():
    with pytest.raises(blocks.BlockError):
        blocks.finite({"charge_curve": [(0.0, float("nan"))]})
    assert blocks.finite({"cin": 3.7e-16, "tuning": {0: [(0.2, 5e9)]}})["cin"] == 3.7e-16


def test_corner_scales_must_match_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.665\n.param rscale=1.2\n.param cscale=1.2\n.param wirescale=1\n")
    blocks.check_corner(header, {"corner": "ss", "rscale": "1.2", "cscale": 1.2, "wirescale": "1"})
    with pytest.raises(blocks.BlockError):
        blocks.check_corner(header, {"rscale": 0.8})
    header.write_text(".param vdd=0.665\n")
    with pytest.raises(blocks.BlockError):
        blocks.check_corner(header, {"cscale": 1.2})
