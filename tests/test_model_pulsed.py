# ----------------------------------------------------------------------------
# test_model_pulsed.py    charge-curve loop runs against known answers
# ----------------------------------------------------------------------------

import itertools
import math
from fractions import Fraction

import numpy as np
import pytest

from model.events import EXTEND, ChargeCurve, simulate, simulate_pulsed
from model.loop import Filter, Loop, closed_loop
from model.spur import spur_run, worst_spur

ICP   = 42.6e-6
KVCO  = 2.0e9
STEP  = 100e-12
BUILT = Filter(r1=2.7e3, c1=110e-12, c2=2.8e-12, r3=7.4e3, c3=0.49e-12, cin=20e-15)


def linear_curve(icp=ICP, offset=0.0):
    return ChargeCurve([(lag, icp * lag + offset) for lag in np.linspace(-0.6e-9, 0.6e-9, 13)])


def loop_at(n, icp=ICP):
    return Loop(BUILT, icp, KVCO, n)


# ----------------------------------------------------------------------------
# Against the constant-current run
# ----------------------------------------------------------------------------
# A linear charge curve with the pump current as its slope is the same loop.

def test_phase_step_matches_constant_current_run():
    pulsed = simulate_pulsed(loop_at(14), 30, 14, linear_curve(), 14, phase_error=STEP)
    steady = simulate(loop_at(14), 30, 14, phase_error=STEP)
    pairs = min(len(pulsed.phase_error), len(steady.phase_error))
    assert np.max(np.abs(pulsed.phase_error[:pairs] - steady.phase_error[:pairs])) < 0.01 * STEP


@pytest.mark.parametrize("sign", [1, -1])
def test_divider_late_raises_control_voltage(sign):
    run = simulate_pulsed(loop_at(14), 20, 14, linear_curve(), 14, phase_error=sign * STEP)
    assert sign * (run.vctrl[2] - run.vctrl[0]) > 0
    assert 0 < sign * run.phase_error[5] < sign * run.phase_error[0]


@pytest.mark.parametrize("offset", [0.85e-15, -0.85e-15])
def test_loop_settles_at_charge_curve_zero(offset):
    curve = linear_curve(offset=offset)
    run = simulate_pulsed(loop_at(14), 3000, 14, curve, 14, phase_error=0.0)
    assert curve.zero_lag() == pytest.approx(-offset / ICP, rel=1e-9)
    assert run.phase_error[-1] == pytest.approx(-offset / ICP, abs=0.05e-12)


# ----------------------------------------------------------------------------
# Output phase
# ----------------------------------------------------------------------------
# With a pump of 1 fA the loop is open, and an oscillator 1 MHz above the
# carrier gains 1e6 cycles a second on it.

def test_open_loop_output_phase_ramp():
    run = simulate_pulsed(loop_at(14, icp=1e-15), 200, 14, linear_curve(1e-15), 14,
                          phase_error=0.0, f0=14 * 250e6 + 1e6)
    slope = np.polyfit(run.sample_times, run.output_phase, 1)[0]
    assert slope == pytest.approx(1e6, rel=1e-6)
    assert np.diff(run.sample_times) == pytest.approx(2e-9)


# A divider that takes 15 once every P cycles moves the output phase by a
# sawtooth whose fundamental the loop passes with its closed-loop gain.

@pytest.mark.parametrize("period", [200, 1000])
def test_periodic_modulus_spur_matches_linear_loop(period):
    ratio = Fraction(14 * period + 1, period)
    loop = loop_at(float(ratio))
    pattern = [15] + [14] * (period - 1)
    source = itertools.cycle(pattern)
    settle, record = 4000, 20000
    run = simulate_pulsed(loop, settle + record, lambda: next(source), linear_curve(), ratio, phase_error=0.0)
    phase = 2 * math.pi * run.output_phase[2 * settle:2 * (settle + record)]
    spur = worst_spur(phase, 500e6, low=100e3)

    sawtooth = np.cumsum(np.array(pattern) - float(ratio))
    fundamental = 2 * abs(np.fft.rfft(sawtooth)[1]) / period
    offset = 250e6 / period
    passed = abs(closed_loop(loop, offset)) / loop.n
    assert spur.offset == pytest.approx(offset, rel=1e-3)
    assert spur.dbc == pytest.approx(20 * math.log10(math.pi * fundamental * passed), abs=0.5)


def test_spur_run_with_dithered_modulator():
    run = spur_run(loop_at(14 + 128 / 256), linear_curve(), 14, 128, 1, settle=2000, record=1 << 14,
                   low=200e3)
    assert len(run.phase) == 2 * (1 << 14)
    assert -700 < run.lag_ps[0] < 0 < run.lag_ps[1] < 700
    assert run.spur.dbc < -35


# ----------------------------------------------------------------------------
# Charge curve
# ----------------------------------------------------------------------------

def test_charge_curve_interpolates_and_extends():
    curve = ChargeCurve([(-0.6e-9, -30e-15), (0.0, -1e-15), (0.6e-9, 25e-15)])
    assert curve(0.3e-9) == pytest.approx(12e-15, rel=1e-9, abs=0)
    assert curve(-0.7e-9) == pytest.approx(-30e-15 - 29e-15 / 6, rel=1e-9, abs=0)
    assert curve.zero_lag() == pytest.approx(1e-15 / 26e-15 * 0.6e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("lag", [-0.6e-9 - EXTEND * 1.01, 0.6e-9 + EXTEND * 1.01])
def test_lag_far_outside_curve_is_refused(lag):
    with pytest.raises(ValueError, match="not locked"):
        linear_curve()(lag)


@pytest.mark.parametrize("points", [
    [],
    [(0.0, 1e-15)],
    [(-1e-9, -1e-15), (-1e-9, 1e-15)],
    [(-1e-9, math.nan), (1e-9, 1e-15)],
    [(-1e-9, 1e-15), (1e-9, -1e-15)],
    [("early", -1e-15), (1e-9, 1e-15)],
    [(-1e-9,), (1e-9, 1e-15)],
])
def test_garbled_charge_curve_is_refused(points):
    with pytest.raises(ValueError):
        ChargeCurve(points)


def test_bad_run_settings_are_refused():
    with pytest.raises(ValueError):
        simulate_pulsed(loop_at(14), 10, 14, [(-1e-9, -1e-15), (1e-9, 1e-15)], 14)
    with pytest.raises(ValueError):
        simulate_pulsed(loop_at(14), 10, 14, linear_curve(), 14, samples_per_cycle=3)
    with pytest.raises(ValueError):
        simulate_pulsed(loop_at(14), 0, 14, linear_curve(), 14)
