# ----------------------------------------------------------------------------
# test_model_spur.py    spur measurement against known phase tones
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model.spur import Spur, lines, spectrum, worst_of, worst_spur

RATE  = 500e6
COUNT = 1 << 18


def tones(*parts, noise=1e-6, seed=1):
    """Phase in rad: (offset Hz, peak rad, start phase) tones over a little white noise."""
    t = np.arange(COUNT) / RATE
    phase = np.random.default_rng(seed).normal(0.0, noise, COUNT)
    for offset, peak, start in parts:
        phase += peak * np.cos(2 * math.pi * offset * t + start)
    return phase


def dbc(peak):
    return 20 * math.log10(peak / 2)


# ----------------------------------------------------------------------------
# Known tones
# ----------------------------------------------------------------------------
# Offsets on and between bins, at both ends of the band.

@pytest.mark.parametrize("offset", [10e3, 13.7e3, 1.2345e6, 2.9296875e6, 124.99e6, 125e6])
@pytest.mark.parametrize("start", [0.0, 1.1])
def test_tone_level(offset, start):
    spur = worst_spur(tones((offset, 0.01, start)), RATE)
    assert spur.line
    assert spur.offset == pytest.approx(offset, abs=RATE / COUNT)
    assert spur.dbc == pytest.approx(dbc(0.01), abs=0.5)


def test_level_is_that_of_one_sideband():
    # beta = 0.02 rad is -40 dBc; 20*log10(beta) would give -34 and a sign slip +40
    spur = worst_spur(tones((3e6, 0.02, 0.3)), RATE)
    assert spur.dbc == pytest.approx(-40.0, abs=0.5)


def test_double_index_gives_six_db():
    single = worst_spur(tones((5e6, 0.005, 0.0)), RATE).dbc
    double = worst_spur(tones((5e6, 0.010, 0.0)), RATE).dbc
    assert double - single == pytest.approx(6.02, abs=0.1)


def test_negated_phase_gives_same_level():
    phase = tones((7.3e6, 0.01, 0.4))
    assert worst_spur(-phase, RATE).dbc == pytest.approx(worst_spur(phase, RATE).dbc, abs=0.01)


def test_tone_above_floor_of_noise():
    spur = worst_spur(tones((1e6, 1e-3, 0.0), noise=1e-4), RATE)
    assert spur.line
    assert spur.dbc == pytest.approx(dbc(1e-3), abs=0.5)
    assert spur.floor_db < spur.dbc - 10


# ----------------------------------------------------------------------------
# Worst of
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low_peak, high_peak", [(0.02, 0.005), (0.005, 0.02)])
def test_worst_line_in_either_order(low_peak, high_peak):
    spur = worst_spur(tones((200e3, low_peak, 0.0), (40e6, high_peak, 0.5)), RATE)
    expected = (200e3, low_peak) if low_peak > high_peak else (40e6, high_peak)
    assert spur.offset == pytest.approx(expected[0], abs=RATE / COUNT)
    assert spur.dbc == pytest.approx(dbc(expected[1]), abs=0.5)


def test_tones_outside_band_are_left_out():
    spur = worst_spur(tones((5e3, 0.1, 0.0), (180e6, 0.1, 0.0), (1e6, 0.001, 0.0)), RATE)
    assert spur.offset == pytest.approx(1e6, abs=RATE / COUNT)
    assert spur.dbc == pytest.approx(dbc(0.001), abs=0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_runs_in_either_order(order):
    spurs = [Spur(2.9e6, -44.0, -70.0, True), Spur(0.98e6, -51.0, -85.0, True)][::order]
    assert worst_of(spurs).dbc == -44.0


def test_noise_alone_gives_a_bound_not_a_line():
    spur = worst_spur(tones(noise=1e-4), RATE)
    assert not spur.line
    assert spur.dbc < -60


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [[], np.zeros(100), np.zeros((2, COUNT)), ["a"] * 1000])
def test_garbled_phase_is_refused(phase):
    with pytest.raises(ValueError):
        worst_spur(phase, RATE)


def test_phase_with_nan_is_refused():
    phase = tones((1e6, 0.01, 0.0))
    phase[1000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        worst_spur(phase, RATE)


def test_record_too_short_for_lowest_offset_is_refused():
    with pytest.raises(ValueError, match="cannot resolve"):
        worst_spur(tones((1e6, 0.01, 0.0))[:20000], RATE)


def test_band_above_the_spectrum_is_refused():
    with pytest.raises(ValueError, match="cannot resolve"):
        lines(spectrum(tones(), RATE / 4))


@pytest.mark.parametrize("spurs", [[], [None], [Spur(1e6, math.nan, -80.0, True)]])
def test_worst_of_refuses_missing_levels(spurs):
    with pytest.raises(ValueError):
        worst_of(spurs)
