# ----------------------------------------------------------------------------
# test_window.py    window detector bench measurements
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("window_bench", ROOT / "benches" / "window.py")
window = importlib.util.module_from_spec(spec)
spec.loader.exec_module(window)

CELL = """\
* fujor_window: a cut-down cell for the tests
.subckt fujor_window vctrl ibias hi lo vdd vss
Rmid hi_down lo_up {44.4k*rscale} m=1
Nhi_vctrl hi_diode vctrl hi_tail vss nmos_lvt l=20n nfin=128
Nhi_sink hi_b nbias vss vss nmos_rvt l=20n nfin=16
.ends fujor_window
"""


def known_sweeps():
    return (window.read_rows(CASES / "window_rising.txt", 3), window.read_rows(CASES / "window_falling.txt", 3))


# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------

def test_thresholds_of_known_sweeps():
    found = window.thresholds(*known_sweeps(), 0.7)
    assert found["hi_rise"] == pytest.approx(0.405, abs=1e-9)
    assert found["hi_fall"] == pytest.approx(0.395, abs=1e-9)
    assert found["lo_rise"] == pytest.approx(0.245, abs=1e-9)
    assert found["lo_fall"] == pytest.approx(0.235, abs=1e-9)


def test_crossing_interpolates_between_points():
    vctrl = np.array([0.40, 0.41])
    assert window.crossing(vctrl, np.array([0.7, 0.0]), 0.175, False) == pytest.approx(0.4075)
    assert window.crossing(vctrl, np.array([0.0, 0.7]), 0.175, True) == pytest.approx(0.4025)


def test_crossing_the_wrong_way_fails():
    vctrl = np.linspace(0.2, 0.45, 26)
    falling = np.where(vctrl < 0.405, 0.7, 0.0)
    with pytest.raises(window.BenchError):
        window.crossing(vctrl, falling, 0.35, True)


def test_stage_that_never_switches_fails():
    vctrl = np.linspace(0.2, 0.45, 26)
    with pytest.raises(window.BenchError):
        window.crossing(vctrl, np.full(26, 0.6), 0.35, False)


def test_stage_that_switches_twice_fails():
    vctrl = np.linspace(0.2, 0.45, 26)
    twice = np.where((vctrl < 0.3) | (vctrl > 0.4), 0.7, 0.0)
    with pytest.raises(window.BenchError):
        window.crossing(vctrl, twice, 0.35, False)


def test_sweeps_on_different_points_fail():
    rising, falling = known_sweeps()
    falling[:, 0] += 1e-3
    with pytest.raises(window.BenchError):
        window.thresholds(rising, falling, 0.7)


def test_swapped_sweeps_fail():
    rising, falling = known_sweeps()
    swapped = rising[:, [0, 2, 1]]
    with pytest.raises(window.BenchError):
        window.thresholds(swapped, falling, 0.7)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_margin_takes_the_nearer_end_in_either_order():
    assert window.margin_mv([0.42, 0.235]) == pytest.approx(30.0)
    assert window.margin_mv([0.235, 0.42]) == pytest.approx(30.0)
    assert window.margin_mv([0.41, 0.228]) == pytest.approx(28.0)
    assert window.margin_mv([0.228, 0.41]) == pytest.approx(28.0)


def test_threshold_outside_the_window_gives_a_negative_margin():
    assert window.margin_mv([0.46, 0.24]) == pytest.approx(-10.0)
    assert window.margin_mv([0.41, 0.19]) == pytest.approx(-10.0)


def test_no_thresholds_fail():
    with pytest.raises(window.BenchError):
        window.margin_mv([])


def test_hysteresis_of_known_sweeps():
    found = window.thresholds(*known_sweeps(), 0.7)
    assert window.hysteresis_mv(found) == pytest.approx({"hi": 10.0, "lo": 10.0})


def test_hysteresis_keeps_its_sign():
    found = {"hi_rise": 0.400, "hi_fall": 0.405, "lo_rise": 0.245, "lo_fall": 0.243}
    assert window.hysteresis_mv(found) == pytest.approx({"hi": -5.0, "lo": 2.0})


def test_offset_rms_about_the_nominal_copy():
    nominal = {"hi_rise": 0.410, "lo_fall": 0.240}
    seeded = [{"hi_rise": 0.412, "lo_fall": 0.240}, {"hi_rise": 0.408, "lo_fall": 0.240}]
    assert window.offset_sigma_mv(nominal, seeded) == pytest.approx(2.0)


def test_offset_takes_the_worst_threshold_in_either_order():
    nominal = {"hi_rise": 0.410, "lo_fall": 0.240}
    small = [{"hi_rise": 0.411, "lo_fall": 0.243}, {"hi_rise": 0.409, "lo_fall": 0.237}]
    assert window.offset_sigma_mv(nominal, small) == pytest.approx(3.0)
    assert window.offset_sigma_mv(nominal, small[::-1]) == pytest.approx(3.0)
    swapped = [{"hi_rise": 0.413, "lo_fall": 0.241}, {"hi_rise": 0.407, "lo_fall": 0.239}]
    assert window.offset_sigma_mv(nominal, swapped) == pytest.approx(3.0)


def test_offset_of_one_seed_fails():
    with pytest.raises(window.BenchError):
        window.offset_sigma_mv({"hi_rise": 0.41}, [{"hi_rise": 0.41}])


def test_capacitance_of_a_known_current():
    assert window.capacitance_ff(2 * math.pi * 1e6 * 5e-15) == pytest.approx(5.0)


def test_current_lagging_the_source_fails():
    with pytest.raises(window.BenchError):
        window.capacitance_ff(-2 * math.pi * 1e6 * 5e-15)


def test_printed_value():
    assert window.printed("window_ua = 7.2143e+00\nibias_ua = 3.6e+00\n", "ibias_ua") == pytest.approx(3.6)


def test_printed_value_missing_or_repeated_fails():
    with pytest.raises(window.BenchError):
        window.printed("window_ua = 7.2\n", "ibias_ua")
    with pytest.raises(window.BenchError):
        window.printed("ibias_ua = 3.6\nibias_ua = 3.7\n", "ibias_ua")
    with pytest.raises(window.BenchError):
        window.printed("ibias_ua = nan3\n", "ibias_ua")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_missing_sweep_fails():
    with pytest.raises(window.BenchError):
        window.read_rows(CASES / "window_absent.txt", 3)


def test_garbled_sweep_fails():
    with pytest.raises(window.BenchError):
        window.read_rows(CASES / "window_garbled.txt", 3)


def test_short_row_fails():
    with pytest.raises(window.BenchError):
        window.read_rows(CASES / "window_short_row.txt", 3)


# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

def test_seeded_cell_is_renamed_and_drawn_by_fins():
    text = window.seeded_cell(CELL, 3, 0.015)
    assert ".subckt fujor_window_seed3 vctrl ibias hi lo vdd vss" in text
    assert "Rmid hi_down lo_up {44.4k*rscale} m=1" in text
    draws = [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]
    assert len(draws) == 2
    assert window.seeded_cell(CELL, 3, 0.015) == text
    assert window.seeded_cell(CELL, 4, 0.015) != text


def test_seeded_cell_sigma_scales_with_fins():
    draws = {128: [], 16: []}
    for seed in range(400):
        for line in window.seeded_cell(CELL, seed, 0.015).splitlines():
            if "delvtrand=" in line:
                fins = int(line.split("nfin=")[1].split()[0])
                draws[fins].append(float(line.split("delvtrand=")[1]))
    assert np.std(draws[128]) == pytest.approx(0.015 / math.sqrt(128), rel=0.15)
    assert np.std(draws[16]) == pytest.approx(0.015 / math.sqrt(16), rel=0.15)


def test_netlist_without_the_cell_fails():
    with pytest.raises(window.BenchError):
        window.seeded_cell(CELL.replace("fujor_window", "fujor_other"), 1, 0.015)


def test_device_without_fins_fails():
    with pytest.raises(window.BenchError):
        window.seeded_cell(CELL.replace(" nfin=16", ""), 1, 0.015)
