# ----------------------------------------------------------------------------
# test_loop_offset.py    pump balance figures with known answers
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import loop_offset  # noqa: E402

VDD = 0.7
PERIOD = 4e-9
STEP = 1e-12


# ----------------------------------------------------------------------------
# Made-up runs
# ----------------------------------------------------------------------------
# Each cycle has a reference edge, a divider edge lag after it, up and dn
# rising fixed delays after their inputs, and a current pulse into vcp whose
# charge is gain times (lag - zero).

def train(time, rises, width):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - 2e-12, 0.0), (rise + 2e-12, VDD), (rise + width, VDD), (rise + width + 4e-12, 0.0)]
    points.append((time[-1] + 1, 0.0))
    moments, levels = zip(*points)
    return np.interp(time, moments, levels)


def run(lags, zero=20e-12, gain=40e-6, up_delay=18e-12, dn_delay=52e-12):
    cycles = len(lags)
    time = np.arange(0, (cycles + 1.5) * PERIOD, STEP)
    reference = PERIOD + np.arange(cycles) * PERIOD
    divider = reference + np.asarray(lags)
    current = np.zeros_like(time)
    for edge, lag in zip(reference, lags):
        pulse = (time >= edge + 100e-12) & (time < edge + 200e-12)
        current[pulse] = gain * (lag - zero) / 100e-12
    return {"time": time, "v(ref)": train(time, reference, PERIOD / 2), "v(div)": train(time, divider, PERIOD / 2),
            "v(up)": train(time, reference + up_delay, 40e-12), "v(dn)": train(time, divider + dn_delay, 40e-12),
            "i(vlock)": current}


# ----------------------------------------------------------------------------
# Cycles and zero
# ----------------------------------------------------------------------------

def test_cycles_of_known_edges_and_charge():
    lags = [-100e-12, -50e-12, 0.0, 50e-12, 100e-12]
    rows = loop_offset.cycles_of(run(lags), VDD, PERIOD)
    assert len(rows) == len(lags)
    assert rows[:, 0] == pytest.approx(lags, abs=0.05e-12)
    assert rows[:, 1] == pytest.approx([40e-6 * (lag - 20e-12) for lag in lags], rel=0.02, abs=0.01e-15)
    assert rows[:, 2] == pytest.approx(18e-12, abs=0.05e-12)
    assert rows[:, 3] == pytest.approx(52e-12, abs=0.05e-12)


@pytest.mark.parametrize("zero", [20e-12, -15e-12])
def test_zero_of_a_straight_charge_line(zero):
    lags = list(np.arange(-120e-12, 130e-12, 10e-12))
    found, slope = loop_offset.zero_of_line(loop_offset.cycles_of(run(lags, zero=zero), VDD, PERIOD))
    assert found == pytest.approx(zero, abs=0.5e-12)
    assert slope == pytest.approx(40e-6, rel=0.02)


def test_swapped_pfd_outputs_show_in_the_delays():
    waves = run([0.0, 10e-12, 20e-12])
    waves["v(up)"], waves["v(dn)"] = waves["v(dn)"], waves["v(up)"]
    rows = loop_offset.cycles_of(waves, VDD, PERIOD)
    assert rows[0, 2] == pytest.approx(52e-12, abs=0.05e-12)
    assert rows[0, 3] == pytest.approx(18e-12, abs=0.05e-12)


def test_a_falling_charge_line_or_too_few_cycles_fail():
    lags = list(np.arange(-120e-12, 130e-12, 10e-12))
    rows = loop_offset.cycles_of(run(lags, gain=-40e-6), VDD, PERIOD)
    with pytest.raises(loop_offset.OffsetError):
        loop_offset.zero_of_line(rows)
    rows = loop_offset.cycles_of(run([300e-12, 10e-12, 400e-12]), VDD, PERIOD)
    with pytest.raises(loop_offset.OffsetError):
        loop_offset.zero_of_line(rows)


def test_a_missing_divider_edge_fails():
    waves = run([0.0, 10e-12, 20e-12])
    waves["v(div)"] = np.zeros_like(waves["time"])
    with pytest.raises(loop_offset.OffsetError):
        loop_offset.cycles_of(waves, VDD, PERIOD)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

PARTS = {"r1": 1.1e3, "c1": 270e-12, "c2": 7.2e-12, "r3": 2.9e3, "c3": 1.3e-12}


def line(zero, gain=40e-6):
    return loop_offset.ChargeCurve([(lag, gain * (lag - zero)) for lag in np.linspace(-600e-12, 600e-12, 13)])


@pytest.mark.parametrize("zero", [20e-12, -5e-12])
def test_model_settles_on_the_zero_of_a_straight_curve(zero):
    found = loop_offset.model_offset(line(zero), PARTS, 5.08e9, 0.332, 44e-12, 1.2e-15)
    assert found == pytest.approx(zero, abs=0.5e-12)


def test_a_shifted_curve_moves_its_zero():
    assert loop_offset.shifted(line(20e-12), -25e-12).zero_lag() == pytest.approx(-5e-12, abs=1e-15)
