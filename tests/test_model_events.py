# ----------------------------------------------------------------------------
# test_model_events.py    event-driven loop against known answers
# ----------------------------------------------------------------------------

import itertools

import numpy as np
import pytest

from model.events import phase_step, simulate
from model.loop import Filter, Loop, step_response

ICP  = 40e-6
KVCO = 1.0e9
TREF = 4e-9
STEP = 100e-12

PLAN = Filter(r1=5.8e3, c1=60e-12, c2=1.4e-12, r3=16e3, c3=0.25e-12)


def integer_loop(n=14, icp=ICP):
    return Loop(PLAN, icp, KVCO, n)


# ----------------------------------------------------------------------------
# Phase step
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("n", [14, 15])
def test_phase_step_matches_linear_loop(n):
    loop = integer_loop(n)
    times, error = phase_step(loop, n, STEP, 1e-6)
    linear = STEP * (1 - step_response(loop, times))
    assert len(error) == 250
    assert np.max(np.abs(error - linear)) < 0.03 * STEP


def test_late_divider_raises_control_voltage():
    run = simulate(integer_loop(), 20, 14, phase_error=STEP)
    assert run.phase_error[0] == pytest.approx(STEP, rel=1e-6)
    assert run.vctrl[1] > run.vctrl[0]
    assert 0 < run.phase_error[5] < run.phase_error[0]


def test_early_divider_lowers_control_voltage():
    run = simulate(integer_loop(), 20, 14, phase_error=-STEP)
    assert run.phase_error[0] == pytest.approx(-STEP, rel=1e-6)
    assert run.vctrl[1] < run.vctrl[0]
    assert run.phase_error[0] < run.phase_error[5] < 0


def test_locked_loop_stays_locked():
    run = simulate(integer_loop(), 50, 14)
    assert np.max(np.abs(run.phase_error)) < 1e-16
    assert np.max(np.abs(run.vctrl - 0.33)) < 1e-12


# ----------------------------------------------------------------------------
# Divider and oscillator
# ----------------------------------------------------------------------------
# A pump of 1 fA leaves the loop open, so every edge follows from f0 alone.

def test_open_loop_divider_period():
    f0 = 3.6e9
    run = simulate(integer_loop(icp=1e-15), 20, 14, phase_error=STEP, f0=f0)
    expected = STEP + np.arange(len(run.phase_error)) * (14 / f0 - TREF)
    assert np.max(np.abs(run.phase_error - expected)) < 1e-15


def test_modulus_source_sets_each_divider_cycle():
    f0 = 14.5 / TREF
    sequence = itertools.cycle([14, 15])
    run = simulate(integer_loop(icp=1e-15), 20, lambda: next(sequence), f0=f0)
    assert list(run.moduli[:4]) == [14, 15, 14, 15]
    periods = np.diff(run.div_times)
    assert np.max(np.abs(periods - run.moduli[1:] / f0)) < 1e-15


@pytest.mark.parametrize("up, down, offset", [(1.1, 1.0, -0.1), (1.0, 1.1, 0.1)])
def test_pump_mismatch_settles_to_reset_delay_offset(up, down, offset):
    # equal charge needs up*reset = down*(reset + |offset|) when the divider
    # leads, so a 10% stronger up current leaves it 5 ps early
    loop = integer_loop()
    run = simulate(loop, 500, 14, up_current=up * ICP, down_current=down * ICP)
    assert run.phase_error[-1] == pytest.approx(offset * loop.reset_delay, rel=0.02)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_zero_modulus_is_refused():
    with pytest.raises(ValueError, match="modulus"):
        simulate(integer_loop(), 10, 0)


def test_fractional_constant_modulus_is_refused():
    with pytest.raises(ValueError, match="whole number"):
        simulate(integer_loop(), 10, 14.5)


def test_bad_modulus_from_source_is_refused():
    with pytest.raises(ValueError, match="modulus source"):
        simulate(integer_loop(), 10, lambda: 0)
    with pytest.raises(ValueError, match="modulus source"):
        simulate(integer_loop(), 10, lambda: "14")


def test_missing_modulus_is_refused():
    with pytest.raises(ValueError, match="modulus is missing"):
        simulate(integer_loop(), 10, None)


def test_bad_run_settings_are_refused():
    with pytest.raises(ValueError, match="cycles"):
        simulate(integer_loop(), 0, 14)
    with pytest.raises(ValueError, match="loop must be a Loop"):
        simulate(None, 10, 14)
    with pytest.raises(ValueError, match="phase_error"):
        simulate(integer_loop(), 10, 14, phase_error=-5e-9)
