# ----------------------------------------------------------------------------
# test_model_loop.py    linear loop known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model.loop import (Filter, Loop, closed_loop, crossover, phase_margin, step_response,
                        worst_margin)

ICP  = 40e-6
KVCO = 1.0e9
N    = 14.5
TREF = 4e-9

PLAN = Filter(r1=5.8e3, c1=60e-12, c2=1.4e-12, r3=16e3, c3=0.25e-12)


def plan_loop():
    return Loop(PLAN, ICP, KVCO, N)


# ----------------------------------------------------------------------------
# Closed-form loops
# ----------------------------------------------------------------------------

def test_resistive_filter_gives_first_order_loop():
    resistor = 10e3
    loop = Loop(Filter(r1=resistor, c1=1.0, c2=0.0, r3=0.0, c3=0.0), ICP, KVCO, N)
    fc = ICP * KVCO * resistor / (2 * math.pi * N)
    assert crossover(loop) == pytest.approx(fc, rel=1e-4)
    assert phase_margin(loop, delay=False) == pytest.approx(90.0, abs=0.01)
    assert phase_margin(loop) == pytest.approx(90.0 - 180.0 * fc * TREF, abs=0.01)


def test_series_rc_gives_second_order_loop():
    r1, c1 = 5.8e3, 60e-12
    loop = Loop(Filter(r1=r1, c1=c1, c2=0.0, r3=0.0, c3=0.0), ICP, KVCO, N)
    k = ICP * KVCO / N
    omega = math.sqrt((k * k * r1 * r1 + math.sqrt(k ** 4 * r1 ** 4 + 4 * k * k / c1 ** 2)) / 2)
    assert crossover(loop) == pytest.approx(omega / (2 * math.pi), rel=1e-4)
    expected = math.degrees(math.atan(omega * r1 * c1) - omega * TREF / 2)
    assert phase_margin(loop) == pytest.approx(expected, abs=0.01)


def test_first_order_step_response_is_exponential():
    resistor = 10e3
    loop = Loop(Filter(r1=resistor, c1=1.0, c2=1e-15, r3=1.0, c3=1e-15), ICP, KVCO, N)
    omega = ICP * KVCO * resistor / N
    times = np.linspace(0, 200e-9, 51)
    expected = 1 - np.exp(-omega * times)
    assert np.max(np.abs(step_response(loop, times, delay=False) - expected)) < 1e-3


# ----------------------------------------------------------------------------
# Filter impedance
# ----------------------------------------------------------------------------

def test_impedance_is_total_capacitance_at_low_frequency():
    omega = 2 * math.pi * 10.0
    impedance = PLAN.impedance(1j * omega)
    total = PLAN.c1 + PLAN.c2 + PLAN.c3
    assert abs(impedance) * omega * total == pytest.approx(1.0, rel=1e-5)
    assert math.degrees(np.angle(impedance)) == pytest.approx(-90.0, abs=0.01)


def test_impedance_falls_as_second_order_at_high_frequency():
    omega = 2 * math.pi * 100e9
    impedance = PLAN.impedance(1j * omega)
    assert abs(impedance) * omega ** 2 * PLAN.c2 * PLAN.r3 * PLAN.c3 == pytest.approx(1.0, rel=1e-3)
    assert abs(math.degrees(np.angle(impedance))) == pytest.approx(180.0, abs=0.5)


def test_ring_input_counts_in_c3_but_not_in_cscale():
    network = Filter(r1=1e3, c1=10e-12, c2=1e-12, r3=2e3, c3=0.2e-12, cin=0.05e-12)
    assert network.c3_total == pytest.approx(0.25e-12, rel=1e-9, abs=0)
    corner = network.scaled(rscale=1.2, cscale=0.8)
    assert corner.r1 == pytest.approx(1.2e3)
    assert corner.r3 == pytest.approx(2.4e3)
    assert corner.c1 == pytest.approx(8e-12, rel=1e-9, abs=0)
    assert corner.c2 == pytest.approx(0.8e-12, rel=1e-9, abs=0)
    assert corner.c3_total == pytest.approx(0.16e-12 + 0.05e-12, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Plan filter
# ----------------------------------------------------------------------------

def test_plan_filter_bandwidth_and_margin():
    loop = plan_loop()
    assert crossover(loop) == pytest.approx(2.49e6, abs=0.01e6)
    assert phase_margin(loop) == pytest.approx(66.0, abs=0.5)
    assert phase_margin(loop, delay=False) > phase_margin(loop) + 1.0


def test_plan_filter_worst_margin_in_either_order():
    forward = worst_margin(plan_loop(), gains=(0.71, 1.41), passives=(0.8, 1.2))
    backward = worst_margin(plan_loop(), gains=(1.41, 0.71), passives=(1.2, 0.8))
    assert forward == pytest.approx(backward)
    margin, gain, passive = forward
    assert margin == pytest.approx(56.0, abs=0.5)
    assert (gain, passive) == pytest.approx((1.41, 1.2))


def test_closed_loop_tracks_at_low_frequency_and_rejects_high():
    loop = plan_loop()
    assert abs(closed_loop(loop, 1e3)) == pytest.approx(N, rel=1e-3)
    assert abs(closed_loop(loop, 100e6)) < 0.02 * N


def test_plan_step_response_rises_and_settles():
    times = np.arange(0, 1001) * TREF
    output = step_response(plan_loop(), times)
    assert output[0] == 0.0
    assert np.all(output[1:20] > 0)
    assert 1.05 < output.max() < 1.25
    assert output[-1] == pytest.approx(1.0, abs=0.01)


# ----------------------------------------------------------------------------
# First plan filter
# ----------------------------------------------------------------------------
# The first plan kept C3 = 2 pF at about 0.71 of C2 and quoted 2.21 MHz and
# 50.9 deg at typical, and 40 deg at 1.41 times the gain with passives at 1.2.
# Its R1, C1 and R3 are not recorded. The set below is a reconstruction that
# gives all three quoted figures to their printed precision.

def test_first_plan_reconstruction():
    first = Loop(Filter(r1=5.7e3, c1=45e-12, c2=2.8e-12, r3=2e3, c3=2e-12), ICP, KVCO, N)
    assert first.filter.c3 / first.filter.c2 == pytest.approx(0.71, abs=0.005)
    assert round(crossover(first) / 1e6, 2) == 2.21
    assert round(phase_margin(first), 1) == 50.9
    assert round(phase_margin(first.scaled(gain=1.41, rscale=1.2, cscale=1.2))) == 40


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_negative_capacitance_is_refused():
    with pytest.raises(ValueError, match="c2"):
        Filter(r1=5.8e3, c1=60e-12, c2=-1.4e-12, r3=16e3, c3=0.25e-12)


def test_missing_parameter_is_refused():
    with pytest.raises(ValueError, match="c3 is missing"):
        Filter(r1=5.8e3, c1=60e-12, c2=1.4e-12, r3=16e3, c3=None)
    with pytest.raises(TypeError):
        Filter(r1=5.8e3, c1=60e-12, c2=1.4e-12, r3=16e3)


def test_zero_divide_ratio_is_refused():
    with pytest.raises(ValueError, match="n must be above zero"):
        Loop(PLAN, ICP, KVCO, 0)


def test_garbled_value_is_refused():
    with pytest.raises(ValueError, match="icp must be a number"):
        Loop(PLAN, "forty", KVCO, N)
    with pytest.raises(ValueError, match="kvco must be finite"):
        Loop(PLAN, ICP, float("nan"), N)


def test_time_domain_needs_every_capacitor():
    loop = Loop(Filter(r1=5.8e3, c1=60e-12, c2=0.0, r3=0.0, c3=0.0), ICP, KVCO, N)
    with pytest.raises(ValueError, match="c2, r3 and c3"):
        step_response(loop, [0.0, 1e-9])
