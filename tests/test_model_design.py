# ----------------------------------------------------------------------------
# test_model_design.py    loop filter design
# ----------------------------------------------------------------------------

import math

import pytest

from model.design import design_filter, main, round_value
from model.loop import Loop, crossover, phase_margin, worst_margin

ICP  = 40e-6
KVCO = 1.0e9
N    = 14.5
CIN  = 50e-15


@pytest.fixture(scope="module")
def typical():
    return design_filter(ICP, KVCO, N, CIN)


def test_design_meets_bandwidth_and_margin(typical):
    loop = Loop(typical.loop.filter, ICP, KVCO, N)
    assert crossover(loop) == pytest.approx(2.5e6, rel=0.03)
    assert phase_margin(loop) == pytest.approx(typical.margin)
    assert worst_margin(loop)[0] >= 56.0


def test_design_resistor_follows_gain(typical):
    # with the zero well under fc and the poles well over, |Z(fc)| is close to R1
    r1 = 2 * math.pi * 2.5e6 * N / (ICP * KVCO)
    assert typical.loop.filter.r1 == pytest.approx(r1, rel=0.1)


def test_design_scales_with_oscillator_gain(typical):
    double = design_filter(ICP, 2 * KVCO, N, CIN)
    assert double.loop.filter.r1 == pytest.approx(typical.loop.filter.r1 / 2, rel=0.05)
    assert double.loop.filter.c1 == pytest.approx(typical.loop.filter.c1 * 2, rel=0.1)


def test_design_keeps_c3_under_a_fifth_of_c2(typical):
    network = typical.loop.filter
    assert network.cin == CIN
    assert network.c3_total == pytest.approx(network.c3 + CIN)
    assert network.c3_total < network.c2 / 5
    for value in (network.r1, network.c1, network.c2, network.r3, network.c3):
        assert round_value(value) == pytest.approx(value, rel=1e-9)


def test_round_value():
    assert round_value(5811.0) == pytest.approx(5800.0)
    assert round_value(0.2404e-12) == pytest.approx(0.24e-12, rel=1e-9, abs=0)
    assert round_value(15.72e3) == pytest.approx(16e3)


def test_command_prints_table(capsys):
    assert main(["--icp", "40e-6", "--kvco", "1.0e9", "--n", "14.5", "--cin", "50e-15"]) == 0
    printed = capsys.readouterr().out
    for label in ("R1", "C1", "C2", "R3", "C3 placed", "fc at typical", "worst phase margin"):
        assert label in printed


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_zero_divide_ratio_is_refused():
    with pytest.raises(ValueError, match="n must be above zero"):
        design_filter(ICP, KVCO, 0, CIN)


def test_negative_ring_input_is_refused():
    with pytest.raises(ValueError, match="cin must not be negative"):
        design_filter(ICP, KVCO, N, -CIN)


def test_oversized_ring_input_is_refused():
    with pytest.raises(ValueError, match="ring input"):
        design_filter(ICP, KVCO, N, 5e-12)


def test_command_without_divide_ratio_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["--icp", "40e-6", "--kvco", "1.0e9", "--cin", "50e-15"])
    assert stop.value.code != 0
    assert "--n" in capsys.readouterr().err


def test_command_with_garbled_value_fails():
    with pytest.raises(SystemExit) as stop:
        main(["--icp", "40u", "--kvco", "1.0e9", "--n", "14.5", "--cin", "50e-15"])
    assert stop.value.code != 0
