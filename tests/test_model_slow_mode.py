# ----------------------------------------------------------------------------
# test_model_slow_mode.py    slowest closed-loop time constant
# ----------------------------------------------------------------------------

import math

import pytest

from model.loop import Filter, Loop, slowest_time_constant

ICP  = 40e-6
KVCO = 5e9
N    = 14.5
R1   = 1.1e3
C1   = 270e-12


def series_loop(r1, c1, icp=ICP, kvco=KVCO):
    """R1-C1 alone. The other parts are small enough that their poles lie
    decades above the loop's."""
    return Loop(Filter(r1=r1, c1=c1, c2=1e-15, r3=1.0, c3=1e-15), icp, kvco, N)


def roots(r1, c1, icp=ICP, kvco=KVCO):
    """Roots of s^2 + k*R1*s + k/C1 with k = Icp*Kvco/N."""
    k = icp * kvco / N
    middle, spread = k * r1 / 2, (k * r1 / 2) ** 2 - k / c1
    if spread < 0:
        return complex(-middle, math.sqrt(-spread)), complex(-middle, -math.sqrt(-spread))
    return -middle + math.sqrt(spread), -middle - math.sqrt(spread)


# ----------------------------------------------------------------------------
# Second-order loop
# ----------------------------------------------------------------------------

def test_overdamped_loop_gives_its_slow_root():
    slow, fast = roots(R1, C1)
    assert isinstance(slow, float) and slow > fast
    assert slowest_time_constant(series_loop(R1, C1), delay=False) == pytest.approx(-1 / slow, rel=1e-4)


def test_underdamped_loop_gives_its_envelope():
    pair = roots(300.0, C1)
    assert isinstance(pair[0], complex)
    assert slowest_time_constant(series_loop(300.0, C1), delay=False) == pytest.approx(-1 / pair[0].real, rel=1e-4)
    assert -1 / pair[0].real == pytest.approx(2 * N / (ICP * KVCO * 300.0), rel=1e-9)


def test_high_gain_tends_to_r1_c1():
    tau = slowest_time_constant(series_loop(R1, C1, kvco=100 * KVCO), delay=False)
    assert tau == pytest.approx(R1 * C1, rel=0.01)
    assert tau < R1 * C1


# ----------------------------------------------------------------------------
# Built filter
# ----------------------------------------------------------------------------
# Filter of the wider band span at its design point (Icp 40.08 uA, Kvco
# 5364 MHz/V, N 14.5). Its slow mode lies under R1*C1, because the loop gain is
# not high enough to pull it onto the zero.

def test_built_filter_and_its_corners():
    built = Filter(r1=1.1e3, c1=270e-12, c2=7.2e-12, r3=2.9e3, c3=1.3e-12, cin=20e-15)
    loop = Loop(built, 40.08e-6, 5.364e9, 14.5)
    tau = slowest_time_constant(loop)
    assert 0.6 * R1 * C1 < tau < R1 * C1
    assert slowest_time_constant(loop, delay=False) == pytest.approx(tau, rel=0.01)

    # passives at 1.2 stretch it and at 0.8 shrink it
    slow, fast = (slowest_time_constant(loop.scaled(rscale=scale, cscale=scale)) for scale in (1.2, 0.8))
    assert slow > 1.2 * tau and fast < 0.8 * tau


def test_unstable_loop_is_refused():
    built = Filter(r1=1.1e3, c1=270e-12, c2=7.2e-12, r3=2.9e3, c3=1.3e-12)
    with pytest.raises(ValueError, match="not stable"):
        slowest_time_constant(Loop(built, 40e-6, 5e12, 14.5))
