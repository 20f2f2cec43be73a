# ----------------------------------------------------------------------------
# test_model_tracking.py    trim table, trim-step response and step trains
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from model.loop import Filter, Loop
from model.noise import jitter_seconds
from model.tracking import (MID_CODE, PATTERNS, TrimTable, fixed_branch_tau, peak_error, step_intervals,
                            train_variance, trim_step_error, trim_step_peak)

CASES   = Path(__file__).resolve().parent / "cases"
CARRIER = 3.625e9
TREF    = 4e-9


def loop():
    return Loop(Filter(1.1e3, 270e-12, 7.2e-12, 2.9e3, 1.3e-12, cin=20e-15), icp=40e-6, kvco=5e9, n=14.5,
                reset_delay=50e-12)


def linear_rows(step, codes=(0, 32, 64, 96, 127)):
    return {code: [(v, (1 + step * (code - 64)) * (3e9 + 4e9 * v)) for v in (0.2, 0.45)] for code in codes}


# ----------------------------------------------------------------------------
# Trim table
# ----------------------------------------------------------------------------

def test_ratio_is_linear_between_measured_codes():
    rows = linear_rows(0.003)
    rows[32] = [(v, f * 1.01) for v, f in rows[32]]
    table = TrimTable(rows)
    assert table.ratio(MID_CODE, 0.3) == pytest.approx(1.0)
    assert table.ratio(48, 0.3) == pytest.approx((0.904 * 1.01 + 1.0) / 2, rel=1e-9)
    assert table.step_pct(0.3) == pytest.approx(0.3, rel=1e-9)
    assert table.range_pct(0.3) == pytest.approx((-19.2, 18.9), abs=1e-9)


def test_ratio_follows_vctrl_and_holds_past_the_ends():
    rows = linear_rows(0.003)
    rows[127] = [(0.2, rows[127][0][1]), (0.45, rows[64][1][1] * 1.1)]
    table = TrimTable(rows)
    assert table.ratio(127, 0.2) == pytest.approx(1.189)
    assert table.ratio(127, 0.45) == pytest.approx(1.1)
    assert table.ratio(127, 0.325) == pytest.approx((1.189 + 1.1) / 2)
    assert table.ratio(127, 0.6) == pytest.approx(1.1)


@pytest.mark.parametrize("rows", [
    {code: rows for code, rows in linear_rows(0.003).items() if code != 127},
    {code: rows for code, rows in linear_rows(0.003).items() if code != 64},
    linear_rows(-0.003),
    linear_rows(0.003) | {96: [(0.2, 3.5e9), (0.3, 3.9e9)]},
    linear_rows(0.003) | {96: [(0.2, float("nan")), (0.45, 4.0e9)]},
    linear_rows(0.003) | {128: [(0.2, 4e9), (0.45, 5e9)]},
    {},
])
def test_bad_trim_rows_fail(rows):
    with pytest.raises(ValueError):
        TrimTable(rows)


# ----------------------------------------------------------------------------
# Trim step in lock
# ----------------------------------------------------------------------------

def test_trim_step_errors_sum_to_the_charge_that_moves_vctrl():
    # The pump must move every filter capacitor by step/kvco, and charge
    # icp*error flows in each reference cycle, so the errors sum to
    # -(C1 + C2 + C3)*step/(kvco*icp): negative for a faster ring.
    step = 0.003 * CARRIER
    errors = trim_step_error(loop(), step, 2e-6, 6000)
    total = 270e-12 + 7.2e-12 + 1.32e-12
    assert errors.sum() == pytest.approx(-total * step / (5e9 * 40e-6), rel=0.01)
    assert errors[0] == 0 and abs(errors[-1]) < 0.01 * abs(errors.min())


def test_trim_step_peak_falls_with_the_lag():
    step = 0.003 * CARRIER
    peaks = [trim_step_peak(loop(), step, tau) for tau in (1e-9, 1e-6, 2e-6, 5e-6)]
    assert all(peak < 0 for peak in peaks)
    assert np.all(np.diff(np.abs(peaks)) < 0)
    assert trim_step_peak(loop(), -step, 2e-6) == pytest.approx(-peaks[2], rel=1e-9)
    assert trim_step_peak(loop(), 2 * step, 2e-6) == pytest.approx(2 * peaks[2], rel=1e-9)


def test_peak_error_keeps_its_sign_in_either_order():
    assert peak_error([1.0, -3.0, 2.0]) == -3.0
    assert peak_error([2.0, -3.0, 1.0][::-1]) == -3.0
    assert peak_error([-1.0, 3.0, -2.0]) == 3.0
    with pytest.raises(ValueError):
        peak_error([])
    with pytest.raises(ValueError):
        peak_error([1.0, float("nan")])


@pytest.mark.parametrize("arguments", [(0.003 * CARRIER, 0.0, 100), (0.003 * CARRIER, 2e-6, 0),
                                       (float("nan"), 2e-6, 100)])
def test_bad_trim_step_fails(arguments):
    with pytest.raises(ValueError):
        trim_step_error(loop(), *arguments)


# ----------------------------------------------------------------------------
# Step trains
# ----------------------------------------------------------------------------
# The lines of a periodic train must give the rms of the same train built in
# time from the step response, one step every interval.

def time_domain_rms(pattern, interval_cycles, tau, periods=12):
    step = 0.003 * CARRIER
    length = interval_cycles * len(pattern) * periods
    response = trim_step_error(loop(), step, tau, length)
    train = np.zeros(length)
    for index, start in enumerate(range(0, length, interval_cycles)):
        train[start:] += pattern[index % len(pattern)] * response[:length - start]
    settled = train[length // 2:]
    return float(np.sqrt(np.mean((settled - settled.mean()) ** 2)))


@pytest.mark.parametrize("name", ["ramp", "alternate"])
def test_train_lines_match_the_train_in_time(name):
    variance = train_variance(loop(), 0.003 * CARRIER, 1e-9, 1024 * TREF, PATTERNS[name], low=1.0, high=1e12)
    assert jitter_seconds(variance, CARRIER) == pytest.approx(time_domain_rms(PATTERNS[name], 1024, 1e-9), rel=0.02)


def test_train_scales_with_the_step():
    one = train_variance(loop(), 0.003 * CARRIER, 2e-6, 1024 * TREF, PATTERNS["alternate"])
    two = train_variance(loop(), 0.006 * CARRIER, 2e-6, 1024 * TREF, PATTERNS["alternate"])
    assert two == pytest.approx(4 * one, rel=1e-9)


def test_slower_train_gives_less_jitter():
    fast = train_variance(loop(), 0.003 * CARRIER, 2e-6, 1024 * TREF, PATTERNS["ramp"])
    slow = train_variance(loop(), 0.003 * CARRIER, 2e-6, 4096 * TREF, PATTERNS["ramp"])
    assert 0 < slow < fast


@pytest.mark.parametrize("pattern", [(), (1, 0), (2,), "ramp"])
def test_bad_pattern_fails(pattern):
    with pytest.raises(ValueError):
        train_variance(loop(), 0.003 * CARRIER, 2e-6, 1024 * TREF, pattern)


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

TRACKER = """module fujor_tracker #(
    parameter int         PERSIST_CYCLES = 256,
    parameter int         SLOW_INTERVAL  = 4096,
    parameter int         FAST_INTERVAL  = 1280,
    parameter logic [6:0] MID_CODE       = 7'd64
) ();
endmodule
"""


def test_step_intervals_come_from_the_tracker(tmp_path):
    path = tmp_path / "fujor_tracker.sv"
    path.write_text(TRACKER)
    assert step_intervals(path) == {"fast": 1280, "slow": 4096}


@pytest.mark.parametrize("text", [TRACKER.replace("FAST_INTERVAL", "QUICK_INTERVAL"),
                                  TRACKER.replace("= 1280", "= 8192"),
                                  TRACKER.replace("= 4096", "= 4k")])
def test_tracker_without_its_intervals_fails(tmp_path, text):
    path = tmp_path / "fujor_tracker.sv"
    path.write_text(text)
    with pytest.raises(ValueError):
        step_intervals(path)


def test_missing_tracker_fails(tmp_path):
    with pytest.raises(ValueError):
        step_intervals(tmp_path / "absent.sv")


RING = """.subckt fujor_ring vctrl band0 band1 band2 band3 band4 en hold ibias ck vdd vss
Rfilter ibias fixed_gate {1Meg*rscale} m=1
Cfilter vdd fixed_gate {2p*cscale} m=1
.ends fujor_ring
"""


def test_filter_time_constant_scales_with_the_corner():
    assert fixed_branch_tau(RING) == pytest.approx(2e-6)
    assert fixed_branch_tau(RING, 1.2, 0.8) == pytest.approx(1.92e-6)


@pytest.mark.parametrize("text", [RING.replace("Cfilter", "Cother"),
                                  RING.replace("fujor_ring", "fujor_bell"),
                                  RING.replace("Cfilter vdd", "Rfilter a b {1k*rscale} m=1\nCfilter vdd")])
def test_ring_without_one_filter_pair_fails(text):
    with pytest.raises(ValueError):
        fixed_branch_tau(text)
