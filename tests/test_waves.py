# ----------------------------------------------------------------------------
# test_waves.py    wrdata reader and edge finder
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import waves  # noqa: E402
from waves import WaveError  # noqa: E402

GHZ = 3.7e9


class LocalError(Exception):
    pass


def sine(step=1e-12, stop=5e-9):
    time = np.arange(0, stop, step)
    return time, 0.35 + 0.35 * np.sin(2 * math.pi * GHZ * time)


def write(path, text):
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_rising_crossings_of_a_sine():
    time, wave = sine()
    rises = waves.crossings(time, wave, 0.35)
    assert len(rises) == 19
    assert rises == pytest.approx(np.arange(19) / GHZ, abs=1e-15)


def test_falling_crossings_of_a_sine():
    time, wave = sine()
    falls = waves.crossings(time, wave, 0.35, rising=False)
    assert len(falls) == 18
    assert falls == pytest.approx((np.arange(18) + 0.5) / GHZ, abs=1e-15)


def test_crossing_of_a_ramp_between_samples():
    time = np.array([0.0, 10e-12, 20e-12, 30e-12])
    wave = np.array([0.0, 0.2, 0.6, 0.7])
    assert waves.crossings(time, wave, 0.35) == pytest.approx([13.75e-12], abs=1e-18)
    assert waves.crossings(time, wave[::-1], 0.35, rising=False) == pytest.approx([16.25e-12], abs=1e-18)


def test_rising_and_falling_edges_are_told_apart():
    # 30% duty, so a swapped direction moves every edge by 0.3 or 0.7 of a period
    sample = np.arange(1000)
    time = sample * 1e-12
    wave = np.where((sample % 100 >= 20) & (sample % 100 < 50), 0.7, 0.0)
    rises = waves.crossings(time, wave, 0.35)
    falls = waves.crossings(time, wave, 0.35, rising=False)
    assert rises[:3] == pytest.approx([19.5e-12, 119.5e-12, 219.5e-12], abs=1e-16)
    assert falls[:3] == pytest.approx([49.5e-12, 149.5e-12, 249.5e-12], abs=1e-16)
    assert rises[:3] != pytest.approx(falls[:3], abs=1e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_swapped_direction_misses_the_known_edges(rising):
    time = np.array([0.0, 1e-12, 2e-12, 3e-12, 4e-12])
    wave = np.array([0.0, 0.7, 0.7, 0.0, 0.0])
    found = waves.crossings(time, wave, 0.35, rising=rising)
    other = waves.crossings(time, wave, 0.35, rising=not rising)
    assert found == pytest.approx([0.5e-12] if rising else [2.5e-12])
    assert other != pytest.approx(found)


def test_a_sample_at_the_level_counts_as_below():
    time = np.array([0.0, 1e-12, 2e-12, 3e-12])
    assert waves.crossings(time, np.array([0.0, 0.35, 0.35, 0.7]), 0.35) == pytest.approx([2e-12])
    assert len(waves.crossings(time, np.array([0.0, 0.35, 0.0, 0.0]), 0.35)) == 0


def test_pulses_inside_the_record():
    sample = np.arange(400)
    time = sample * 1e-12
    high = ((sample >= 50) & (sample < 80)) | ((sample >= 200) & (sample < 260)) | (sample >= 350)
    found = waves.pulses(time, np.where(high, 0.7, 0.0), 0.35)
    assert len(found) == 2
    assert [fall - rise for rise, fall in found] == pytest.approx([30e-12, 60e-12], abs=1e-15)
    assert [rise for rise, _ in found] == pytest.approx([49.5e-12, 199.5e-12], abs=1e-15)


def test_node_names():
    assert waves.node_name("v(xpll.xpfd.up)") == "up"
    assert waves.node_name(" V(Ref) ") == "ref"
    assert waves.node_name("i(vset)") == "i(vset)"
    assert waves.node_name("time") == "time"


# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

def test_known_file_reads_back():
    time, clock, out, current = waves.read_columns(CASES / "divider_power.txt", 4)
    assert len(time) == 5
    assert current[2] == pytest.approx(-21e-6)


def test_repeated_last_time_is_dropped(tmp_path):
    path = write(tmp_path / "repeat.txt", "1.0e-12 0.1\n2.0e-12 0.2\n3.0e-12 0.3\n3.0e-12 0.31\n")
    time, wave = waves.read_columns(path, 2)
    assert list(time) == [1.0e-12, 2.0e-12, 3.0e-12]
    assert list(wave) == [0.1, 0.2, 0.3]


@pytest.mark.parametrize("text", ["1.0e-12 0.1\n2.0e-12 0.2\n2.0e-12 0.25\n3.0e-12 0.3\n",
                                  "1.0e-12 0.1\n3.0e-12 0.2\n2.0e-12 0.3\n",
                                  "1.0e-12 0.1\n2.0e-12 0.2\n3.0e-12 0.3\n3.0e-12 0.31\n3.0e-12 0.32\n",
                                  "1.0e-12 0.1\n2.0e-12 0.2\n1.0e-12 0.3\n"])
def test_time_that_does_not_increase_fails(tmp_path, text):
    with pytest.raises(WaveError, match="time does not increase"):
        waves.read_columns(write(tmp_path / "bad.txt", text), 2)


def test_merged_rows_are_dropped_only_on_request(tmp_path):
    path = write(tmp_path / "merged.txt", "1.0e-12 0.1\n2.0e-12 0.2\n2.0e-12 0.25\n2.0e-12 0.26\n3.0e-12 0.3\n")
    time, wave = waves.read_columns(path, 2, merged=True)
    assert list(time) == [1.0e-12, 2.0e-12, 3.0e-12]
    assert list(wave) == [0.1, 0.2, 0.3]
    write(path, "1.0e-12 0.1\n2.0e-12 0.2\n2.0e-12 0.25\n1.5e-12 0.3\n")
    with pytest.raises(WaveError, match="time does not increase"):
        waves.read_columns(path, 2, merged=True)


def test_garbled_data_fails():
    with pytest.raises(WaveError, match="not a number"):
        waves.read_columns(CASES / "divider_garbled.txt", 9)


def test_short_rows_fail():
    with pytest.raises(WaveError, match="row is short"):
        waves.read_columns(CASES / "divider_short_row.txt", 4)


def test_missing_data_fails(tmp_path):
    with pytest.raises(WaveError, match="was not written"):
        waves.read_columns(tmp_path / "absent.txt", 4)


@pytest.mark.parametrize("text, reason", [("", "fewer than two rows"),
                                          ("\n\n", "fewer than two rows"),
                                          ("1.0e-12 0.1\n", "fewer than two rows"),
                                          ("1.0e-12 0.1\n2.0e-12 nan\n", "not finite"),
                                          ("1.0e-12 0.1\n2.0e-12 inf\n", "not finite"),
                                          ("1.0e-12 0.1 0.2\n2.0e-12 0.2 0.3\n", "3 numbers a row, 2 expected"),
                                          ("1.0e-12 0.1\n2.0e-12 0.2 0.3\n", "row is short")])
def test_bad_tables_fail(tmp_path, text, reason):
    with pytest.raises(WaveError, match=reason):
        waves.read_columns(write(tmp_path / "bad.txt", text), 2)


def test_binary_file_fails(tmp_path):
    (tmp_path / "bad.txt").write_bytes(b"\xff\xfe\x00\x01" * 10)
    with pytest.raises(WaveError):
        waves.read_columns(tmp_path / "bad.txt", 2)


def test_the_callers_error_class_is_raised(tmp_path):
    with pytest.raises(LocalError, match="was not written"):
        waves.read_columns(tmp_path / "absent.txt", 2, error=LocalError)
    with pytest.raises(LocalError, match="not a number"):
        waves.read_named(CASES / "settle_waves_garbled.txt", error=LocalError)


def test_paired_time_columns(tmp_path):
    path = write(tmp_path / "paired.txt", "0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n2e-12 0.5 2e-12 0.6\n")
    time, first, second = waves.read_paired(path, 2)
    assert list(time) == [0, 1e-12, 2e-12]
    assert list(first) == [0.1, 0.3, 0.5]
    assert list(second) == [0.2, 0.4, 0.6]
    write(path, "0 0.1 0 0.2\n1e-12 0.3 1.1e-12 0.4\n2e-12 0.5 2e-12 0.6\n")
    with pytest.raises(WaveError, match="time columns differ"):
        waves.read_paired(path, 2)


# ----------------------------------------------------------------------------
# Named columns
# ----------------------------------------------------------------------------

HEADER = " time  v(ref)  v(xpll.ck)  i(vset)\n"


def test_named_columns_by_vector_and_by_node(tmp_path):
    path = write(tmp_path / "named.txt", "# a comment line\n" + HEADER + "0 0.1 0.2 1e-6\n1e-12 0.3 0.4 2e-6\n")
    by_vector = waves.read_named(path, ["v(ref)", "V(XPLL.CK)"])
    assert list(by_vector["v(xpll.ck)"]) == [0.2, 0.4]
    assert list(by_vector["time"]) == [0, 1e-12]
    by_node = waves.read_named(path, ["ref", "ck", "i(vset)"], key=waves.node_name)
    assert list(by_node["ck"]) == [0.2, 0.4]
    assert list(by_node["i(vset)"]) == [1e-6, 2e-6]


@pytest.mark.parametrize("text, reason", [(HEADER, "fewer than two rows"),
                                          ("", "name the columns"),
                                          ("v(ref) time\n0 0\n1 1\n", "name the columns"),
                                          (HEADER + "0 0.1 0.2\n1e-12 0.3 0.4\n", "row is short|3 numbers a row"),
                                          (HEADER + "0 0.1 0.2 1\n1e-12 0.3 oops 2\n", "not a number"),
                                          (HEADER + "0 0.1 0.2 1\n0 0.3 0.4 2\n1e-12 0.3 0.4 2\n",
                                           "time does not increase")])
def test_bad_named_tables_fail(tmp_path, text, reason):
    with pytest.raises(WaveError, match=reason):
        waves.read_named(write(tmp_path / "bad.txt", text))


def test_a_missing_column_fails(tmp_path):
    path = write(tmp_path / "named.txt", HEADER + "0 0.1 0.2 1\n1e-12 0.3 0.4 2\n")
    with pytest.raises(WaveError, match="no column for v[(]div[)]"):
        waves.read_named(path, ["v(ref)", "v(div)"])
    with pytest.raises(WaveError, match="no column for div"):
        waves.read_named(path, ["div"], key=waves.node_name)


def test_named_rows_that_repeat_a_time_are_dropped_only_on_request(tmp_path):
    path = write(tmp_path / "named.txt", HEADER + "0 0.1 0.2 1\n1e-12 0.3 0.4 2\n1e-12 0.5 0.6 3\n2e-12 0.7 0.8 4\n")
    with pytest.raises(WaveError, match="time does not increase"):
        waves.read_named(path)
    read = waves.read_named(path, merged=True)
    assert list(read["time"]) == [0, 1e-12, 2e-12]
    assert list(read["v(ref)"]) == [0.1, 0.3, 0.7]
