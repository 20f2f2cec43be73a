# ----------------------------------------------------------------------------
# test_ring_tuning.py    ring tuning figures from known waveforms
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import tuning  # noqa: E402

VDD = 0.7
LEVELS = (0.2, 0.325, 0.45)


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def band_ghz(code, vctrl):
    return 6.0 / (1 + 0.08 * code) * (1 + 0.6 * (vctrl - 0.325))


def waveform(schedule, step=2e-12, plateau=2e-9, duty=0.5):
    """Columns as the bench writes them, from (code, vctrl, GHz, supply current) plateaus."""
    times, clock, current, setting, bits = [], [], [], [], []
    for index, (code, vctrl, ghz, amps) in enumerate(schedule):
        time = index * plateau + np.arange(0, plateau, step)
        phase = (time * ghz * 1e9) % 1
        times.append(time)
        clock.append(np.where(phase < duty, VDD, 0.0))
        current.append(np.full(time.shape, -amps))
        setting.append(np.full(time.shape, vctrl))
        bits.append(np.array([[VDD * ((code >> bit) & 1) for bit in range(5)]] * len(time)))
    return (np.concatenate(times), np.concatenate(clock), np.concatenate(current),
            np.concatenate(setting), np.concatenate(bits))


def write_table(path, columns):
    time, clock, current, setting, bits = columns
    vectors = [clock, current, setting] + [bits[:, bit] for bit in range(5)]
    np.savetxt(path, np.column_stack([part for vector in vectors for part in (time, vector)]))


def points_for(ghz_of):
    return [(code, level, ghz_of(code, level), 50.0) for code in range(32) for level in LEVELS]


# ----------------------------------------------------------------------------
# Plateaus
# ----------------------------------------------------------------------------

def test_plateaus_give_frequency_power_and_code():
    schedule = [(1, 0.2, 4.0, 100e-6), (16, 0.45, 2.5, 40e-6), (5, 0.325, 3.1, 70e-6)]
    found = tuning.plateaus(*waveform(schedule, duty=0.3), VDD)
    assert [(code, level) for code, level, _, _ in found] == [(1, 0.2), (16, 0.45), (5, 0.325)]
    for (_, _, ghz, microwatts), (_, _, want, amps) in zip(found, schedule):
        assert ghz == pytest.approx(want, rel=2e-3)
        assert microwatts == pytest.approx(amps * VDD * 1e6, rel=1e-6)


def test_plateau_outside_the_window_is_skipped():
    schedule = [(0, 0.0, 5.0, 1e-6), (0, 0.2, 5.0, 1e-6)]
    found = tuning.plateaus(*waveform(schedule), VDD)
    assert [(code, level) for code, level, _, _ in found] == [(0, 0.2)]


def test_stopped_clock_fails():
    columns = waveform([(3, 0.2, 4.0, 1e-6)])
    columns = (columns[0], np.zeros_like(columns[1]), *columns[2:])
    with pytest.raises(tuning.TuningError):
        tuning.plateaus(*columns, VDD)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_of_a_known_bank():
    values = tuning.figures(points_for(band_ghz))
    assert values["f_high_ghz"] == pytest.approx(band_ghz(0, 0.45))
    assert values["f_low_ghz"] == pytest.approx(band_ghz(31, 0.2))
    # the fastest pair overlaps least: codes 0 and 1
    span0 = band_ghz(0, 0.45) - band_ghz(0, 0.2)
    shared = band_ghz(1, 0.45) - band_ghz(0, 0.2)
    assert values["overlap_pct"] == pytest.approx(100 * shared / span0)
    assert values["power_uw"] == 50.0


def test_gain_in_the_band_nearest_the_middle():
    # codes 5 and 6 both reach 3.625 GHz, code 6 nearer the middle
    slope = {5: 1.5, 6: 2.5}
    offset = {5: 0.42, 6: 0.30}

    def ghz(code, vctrl):
        if code in slope:
            return 3.625 + slope[code] * (vctrl - offset[code])
        return band_ghz(code, vctrl) + (10 if code < 5 else -10)

    points = points_for(ghz)
    assert tuning.gain_mhz_per_v(tuning.curves(points)) == pytest.approx(2500)
    assert tuning.gain_mhz_per_v(tuning.curves(points[::-1])) == pytest.approx(2500)


@pytest.mark.parametrize("worst", [0, 30])
def test_least_overlap_found_at_either_end(worst):
    def ghz(code, vctrl):
        shift = 0.07 if code > worst else 0.0
        return band_ghz(code, vctrl) * (1 - shift)

    values = tuning.overlap_pct(tuning.curves(points_for(ghz)))
    pair = [ghz(worst, level) for level in LEVELS], [ghz(worst + 1, level) for level in LEVELS]
    shared = max(pair[1]) - min(pair[0])
    assert values == pytest.approx(100 * shared / max(max(p) - min(p) for p in pair))


def test_msb_sized_as_next_bit_gives_negative_overlap():
    def ghz(code, vctrl):
        units = (code & 15) + (8 if code & 16 else 0)
        return band_ghz(units, vctrl)

    assert tuning.overlap_pct(tuning.curves(points_for(ghz))) < 0


def test_gain_spread_over_the_segments_in_range():
    # code 0 stays above 4 GHz and code 31 below 3.2 GHz; codes 1 and 2 reach in
    def ghz(code, vctrl):
        if code == 1:
            return 3.9 + (1.2 if vctrl > 0.3 else 2.0) * (vctrl - 0.325)
        if code == 2:
            return 3.3 + 1.6 * (vctrl - 0.325)
        return 20.0 + vctrl if code == 0 else 1.0 + vctrl * 0.1 * (32 - code)

    curves = tuning.curves(points_for(ghz))
    assert tuning.gain_spread(curves) == pytest.approx((1200, 2000))
    assert tuning.gain_spread(dict(reversed(list(curves.items())))) == pytest.approx((1200, 2000))


def test_gain_spread_out_of_range_fails():
    with pytest.raises(tuning.TuningError, match="no code reaches"):
        tuning.gain_spread(tuning.curves(points_for(band_ghz)), low=20, high=30)


def test_power_taken_nearest_4_ghz():
    points = [(3, 0.2, 3.7, 60.0), (2, 0.45, 4.05, 90.0), (1, 0.45, 4.6, 120.0)]
    assert tuning.power_uw(points) == 90.0
    assert tuning.power_uw(points[::-1]) == 90.0


def test_missing_code_fails():
    points = [point for point in points_for(band_ghz) if point[0] != 17]
    with pytest.raises(tuning.TuningError):
        tuning.figures(points)


def test_target_out_of_reach_fails():
    with pytest.raises(tuning.TuningError):
        tuning.gain_mhz_per_v(tuning.curves(points_for(lambda code, vctrl: band_ghz(code, vctrl) + 20)))


# ----------------------------------------------------------------------------
# Files and the command
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(tuning.TuningError):
        tuning.read_table(tmp_path / "ring.dat")


def test_garbled_table_fails():
    with pytest.raises(tuning.TuningError):
        tuning.read_table(ROOT / "tests" / "cases" / "ring_garbled.dat")


def test_table_round_trip(tmp_path):
    schedule = [(2, 0.325, 4.4, 80e-6)]
    write_table(tmp_path / "ring.dat", waveform(schedule))
    (code, level, ghz, microwatts), = tuning.run_points(tmp_path, VDD)
    assert (code, level) == (2, 0.325)
    assert ghz == pytest.approx(4.4, rel=2e-3)


def test_command_fails_without_a_run(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "tuning.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
