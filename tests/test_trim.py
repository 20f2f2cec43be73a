# ----------------------------------------------------------------------------
# test_trim.py    trim bench figures from known tables and waveforms
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

CASES = ROOT / "tests" / "cases"
VDD = 0.7


def clock(ghz, stop=4e-9, step=1e-12):
    time = np.arange(0, stop, step)
    wave = np.where(((time * ghz * 1e9) % 1) < 0.5, 0.0, VDD)
    return time, wave


def linear_table(step_ua=0.2, base_ua=20.0):
    """Trim and fixed currents that rise by step_ua a code."""
    codes = np.arange(trim.CODES)
    current = codes * step_ua * 1e-6
    return current, base_ua * 1e-6 + current


# ----------------------------------------------------------------------------
# Reading and frequency
# ----------------------------------------------------------------------------

def test_dac_points_read_in_code_order():
    current, fixed = trim.dac_points((CASES / "trim_dac_points.txt").read_text(), count=4)
    assert current == pytest.approx([1e-8, 2.1e-7, 4.1e-7, 6.1e-7])
    assert fixed[3] == pytest.approx(2.06e-5)


def test_dac_points_garbled_fail():
    with pytest.raises(trim.TrimError):
        trim.dac_points((CASES / "trim_dac_garbled.txt").read_text(), count=4)


def test_dac_points_missing_code_fails():
    text = (CASES / "trim_dac_points.txt").read_text().replace("trim_point 2 ", "trim_dot 2 ")
    with pytest.raises(trim.TrimError, match="codes"):
        trim.dac_points(text, count=4)


def test_dac_points_repeated_code_fails():
    text = (CASES / "trim_dac_points.txt").read_text().replace("trim_point 3 ", "trim_point 1 ")
    with pytest.raises(trim.TrimError):
        trim.dac_points(text, count=4)


def test_frequency_of_a_known_clock():
    assert trim.frequency(*clock(3.6), VDD / 2) == pytest.approx(3.6e9, rel=1e-3)


def test_frequency_without_edges_fails():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(trim.TrimError):
        trim.frequency(time, np.zeros_like(time), VDD / 2)


# ----------------------------------------------------------------------------
# Steps, order and range
# ----------------------------------------------------------------------------

def test_steps_of_a_geometric_series():
    frequencies = 3.6e9 * 1.003 ** np.arange(10)
    assert trim.steps_pct(frequencies) == pytest.approx([0.3] * 9)


def test_figures_with_steps_falling_over_the_codes():
    # f = 1 GHz per uA of fixed current: step = 0.2 / (20 + 0.2 k) %
    current, fixed = linear_table()
    codes = (0, 32, 64, 96, 127)
    values = trim.figures(current, fixed, codes, [fixed[code] * 1e15 for code in codes])
    assert values["step_max_pct"] == pytest.approx(100 * 0.2 / 20.0, rel=1e-6)
    assert values["step_max_code"] == 0
    assert values["step_min_pct"] == pytest.approx(100 * 0.2 / (20 + 0.2 * 126), rel=1e-6)
    assert values["step_min_code"] == 126
    assert values["step_mid_pct"] == pytest.approx(100 * 0.2 / (20 + 0.2 * 64), rel=1e-6)
    assert values["nonmonotonic_codes"] == 0
    assert values["range_below_pct"] == pytest.approx(100 * 12.8 / 32.8, rel=1e-6)
    assert values["range_above_pct"] == pytest.approx(100 * 12.6 / 32.8, rel=1e-6)
    assert values["range_pct"] == values["range_above_pct"]


def test_figures_with_steps_rising_over_the_codes():
    # a fixed current that grows faster than geometric, f = 1 GHz per uA
    codes_all = np.arange(trim.CODES)
    fixed = 20e-6 * np.exp(0.005 * codes_all + 2e-5 * codes_all ** 2)
    current = fixed - 20e-6
    codes = (0, 32, 64, 96, 127)
    values = trim.figures(current, fixed, codes, [fixed[code] * 1e15 for code in codes])
    assert values["step_min_code"] == 0
    assert values["step_max_code"] == 126
    assert values["step_min_pct"] == pytest.approx(100 * (np.exp(0.00502) - 1), rel=1e-6)
    assert values["step_max_pct"] == pytest.approx(100 * (np.exp(0.01006) - 1), rel=1e-6)
    assert values["nonmonotonic_codes"] == 0


def test_reversal_counted_either_way():
    assert trim.reversals([1, 2, 3, 2.5, 4]) == 1
    assert trim.reversals([1, 2, 2, 3]) == 1
    assert trim.reversals([4, 3, 2, 1]) == 3
    assert trim.reversals([1, 2, 3, 4]) == 0


def test_non_monotonic_dac_is_counted():
    current, fixed = linear_table()
    current[70], fixed[70] = current[68], fixed[68]
    codes = (0, 32, 64, 96, 127)
    values = trim.figures(current, fixed, codes, [fixed[code] * 1e15 for code in codes])
    assert values["nonmonotonic_codes"] == 1


def test_range_takes_the_lesser_side():
    centre = np.full(trim.CODES, 1.0)
    centre[0], centre[-1] = 0.9, 1.2
    below, above = trim.range_pct(centre)
    assert (below, above) == pytest.approx((10.0, 20.0))
    centre[0], centre[-1] = 0.8, 1.1
    below, above = trim.range_pct(centre)
    assert (below, above) == pytest.approx((20.0, 10.0))
    current, fixed = linear_table()
    codes = (0, 32, 64, 96, 127)
    values = trim.figures(current, fixed, codes, [fixed[code] * 1e15 for code in codes])
    assert values["range_pct"] == pytest.approx(min(values["range_below_pct"], values["range_above_pct"]))


def test_fit_needs_enough_points():
    with pytest.raises(trim.TrimError):
        trim.fitted([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(trim.TrimError):
        trim.fitted([1.0, 2.0, np.nan], [1.0, 2.0, 3.0])


def test_ring_codes_and_frequencies_must_pair():
    current, fixed = linear_table()
    with pytest.raises(trim.TrimError):
        trim.figures(current, fixed, (0, 64, 127), [1.0, 2.0])


def test_control_current_read_and_missing():
    assert trim.control_current("x\ncontrol_current 2.87e-05\n") == pytest.approx(2.87e-5)
    with pytest.raises(trim.TrimError):
        trim.control_current("trim_point 0 1e-08 2e-05\n")
    with pytest.raises(trim.TrimError):
        trim.control_current("control_current 2.87e-05z\n")
