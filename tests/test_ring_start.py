# ----------------------------------------------------------------------------
# test_ring_start.py    ring start from its enable edge, known waveforms
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import tuning  # noqa: E402

VDD = 0.7
STEP = 1e-12


def record(enable_at=0.12e-9, start_at=0.3e-9, ghz=5.0, stop=2e-9, early=None):
    """time, en and ck: en rises at enable_at, ck runs at ghz from start_at,
    with one extra pulse at early if given."""
    time = np.arange(0, stop, STEP)
    enable = np.where(time >= enable_at, VDD, 0.0)
    clock = np.zeros_like(time)
    if start_at is not None:
        phase = ((time - start_at) * ghz * 1e9) % 1
        clock = np.where((time >= start_at) & (phase < 0.5), VDD, 0.0)
    if early is not None:
        clock[(time >= early) & (time < early + 20e-12)] = VDD
    return time, enable, clock


def test_ring_started_after_its_enable_edge():
    figures = tuning.start_figures(*record(), VDD)
    assert figures["started"] == 1
    assert figures["start_ps"] == pytest.approx(180, abs=2)


def test_ring_that_never_starts():
    figures = tuning.start_figures(*record(start_at=None), VDD)
    assert figures["started"] == 0
    assert figures["start_ps"] == -1


def test_ring_that_starts_late():
    figures = tuning.start_figures(*record(start_at=0.8e-9), VDD)
    assert figures["started"] == 0


def test_ring_running_before_enable():
    figures = tuning.start_figures(*record(early=0.05e-9), VDD)
    assert figures["started"] == 0


def test_swapped_columns_do_not_pass():
    time, enable, clock = record()
    assert tuning.start_figures(time, clock, enable, VDD)["started"] == 0


def test_start_record_round_trip_and_garbled_file(tmp_path):
    time, enable, clock = record()
    np.savetxt(tmp_path / "ring_start.dat", np.column_stack([time, enable, time, clock]))
    assert tuning.start_figures(*tuning.read_start(tmp_path / "ring_start.dat"), VDD)["started"] == 1
    (tmp_path / "ring_start.dat").write_text("0 0 0\n1e-12 oops 0\n")
    with pytest.raises(tuning.TuningError):
        tuning.read_start(tmp_path / "ring_start.dat")
    with pytest.raises(tuning.TuningError):
        tuning.read_start(tmp_path / "missing.dat")


def test_repeated_time_rows_are_dropped_and_falling_time_fails(tmp_path):
    time, enable, clock = record()
    rows = np.column_stack([time, enable, time, clock])
    rows = np.insert(rows, 500, rows[499], axis=0)
    np.savetxt(tmp_path / "ring_start.dat", rows)
    read = tuning.read_start(tmp_path / "ring_start.dat")
    assert len(read[0]) == len(time)
    rows[700, 0] = rows[700, 2] = rows[690, 0]
    np.savetxt(tmp_path / "ring_start.dat", rows)
    with pytest.raises(tuning.TuningError):
        tuning.read_start(tmp_path / "ring_start.dat")
