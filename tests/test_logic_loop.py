# ----------------------------------------------------------------------------
# test_logic_loop.py    logic bench harness and its checks
# ----------------------------------------------------------------------------

import importlib.util
import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.logic_loop import (LogicLoopError, Record, case, hold_file, load_hold, lock_time_us, read_record,
                              run_cases)
from model.plant import HoldTableError, Tuning, read_tracking

ROOT       = Path(__file__).resolve().parents[1]
FAULT      = ROOT / "tests/faults/dither_last_stage.patch"
TRIM_FAULT = ROOT / "tests/faults/trim_step_sign.patch"


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def rtl_copy(folder, patch=None):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    if patch:
        with open(patch) as text:
            subprocess.run(["patch", "-p1", "-s", "-d", str(folder)], stdin=text, check=True)
    return folder


# ----------------------------------------------------------------------------
# Record helpers
# ----------------------------------------------------------------------------

def test_record_changes_known_answer():
    record = Record("known", None, cycles=200, marks={"reset_release": 4},
                    changes={"locked": [[1, 0], [50, 1], [80, 0], [90, 1]]})
    assert record.value_at("locked", 49) == 0
    assert record.value_at("locked", 50) == 1
    assert record.rises("locked", 1) == 50
    assert record.rises("locked", 1, after=51) == 90
    assert not record.ever("locked", 0, after=51, before=80)
    assert record.ever("locked", 0, after=51, before=81)
    assert record.ever("locked", 1, after=60, before=61)
    assert record.lock_us == pytest.approx(46 * 4e-3)


def test_record_moduli_between():
    record = Record("known", None, moduli=np.array([14, 15, 13, 16], dtype=np.uint8),
                    modulus_cycles=np.array([10, 11, 12, 13]))
    assert list(record.moduli_between(11, 13)) == [15, 13]


def test_read_record_missing_and_garbled(tmp_path):
    assert read_record("gone", tmp_path / "gone").crashed
    (tmp_path / "garbled").mkdir()
    (tmp_path / "garbled/result.json").write_text("{\"cycles\": 3,")
    assert read_record("garbled", tmp_path / "garbled").crashed
    (tmp_path / "short").mkdir()
    (tmp_path / "short/result.json").write_text(json.dumps({"cycles": 3, "changes": {}, "reads": [], "marks": {},
                                                             "unknown": [], "error": None, "cpu_s": 0.1}))
    assert read_record("short", tmp_path / "short").crashed


# ----------------------------------------------------------------------------
# Bench checks on known inputs
# ----------------------------------------------------------------------------

def test_shortest_period_known_answer():
    assert bench.shortest_period([3, 1, 4, 1, 5] * 40) == 5
    assert bench.shortest_period([9, 9] + [3, 1, 4] * 40, start=2) == 3
    assert bench.shortest_period([9, 9] + [3, 1, 4] * 40) is None
    assert bench.shortest_period(list(range(200))) is None
    assert bench.shortest_period([1, 2, 3, 1, 2]) is None


def flat_tuning():
    return Tuning({band: [(0.2, 3.6e9 * 1.06 ** (9 - band) - 0.26e9), (0.45, 3.6e9 * 1.06 ** (9 - band) + 0.24e9)]
                   for band in range(32)})


def test_band_problem_known_answer():
    table = flat_tuning()
    assert bench.band_problem(table, 3.6e9, 9, 0.33) is None
    assert bench.band_problem(table, 3.6e9, 12, 0.33) is not None
    assert bench.band_problem(table, 3.62e9, 8, 0.33) is not None
    assert bench.band_problem(table, 3.58e9, 10, 0.33) is not None
    assert bench.band_problem(table, 3.6e9 * 1.05, 9, 0.33) is not None
    assert bench.band_problem(table, 3.6e9 * 0.95, 9, 0.33) is not None

    # the residual is taken where the search counted, 320 MHz above at 0.49 V
    assert bench.band_problem(table, 3.6e9, 9, 0.49) is not None


@pytest.mark.parametrize("enabled, problem", [
    ([[1, 0], [50, 1], [80, 0]], None),
    ([[1, 0], [49, 1], [80, 0]], "cycle 49"),
    ([[1, 0], [51, 1], [80, 0]], "cycle 50"),
    ([[1, 0], [50, 1], [81, 0]], "cycle 80"),
    ([[1, 1], [50, 1], [80, 0]], "cycle 1"),
])
def test_output_problems_known_answer(enabled, problem):
    record = Record("known", None, cycles=200, changes={"locked": [[1, 0], [50, 1], [80, 0]], "output_en": enabled})
    found = bench.output_problems(record)
    assert (found == []) if problem is None else (len(found) == 1 and problem in found[0])


def test_output_problems_window():
    record = Record("known", None, cycles=200, changes={"locked": [[1, 0], [50, 1], [80, 0]],
                                                        "output_en": [[1, 1], [50, 1], [80, 0]]})
    assert bench.output_problems(record, start=50) == []
    assert bench.output_problems(record, start=2) != []
    assert bench.output_problems(record, start=0, end=1) == []
    assert bench.output_problems(record, start=1, end=2) != []


def test_counted_problem_known_answer():
    table = flat_tuning()
    target_band = bench.searched_bands(table, 14, 128, 0.33)
    changes = {"hold": [[1, 1], [600, 0]], "band": [[1, 31], [100, 16], [590, target_band[0]]]}
    record = Record("known", None, cycles=700, changes=changes)
    assert bench.counted_problem(record, 50, table, 0.33, "retry") == []
    record.changes["band"][-1] = [590, target_band[0] + 1]
    found = bench.counted_problem(record, 50, table, 0.33, "retry")
    assert len(found) == 1 and f"kept band {target_band[0] + 1}" in found[0]
    record.changes["band"][-1] = [590, target_band[0] - 1]
    assert bench.counted_problem(record, 50, table, 0.33, "retry") != []


def test_drift_tables_end_at_the_asked_vctrl():
    table = flat_tuning()
    tables = bench.drift_tables(table, 9, 3.6e9, 0.45)
    factors = [entry.frequency(9, 0.45) / table.frequency(9, 0.45) for entry in tables.values()]
    assert list(tables)[0] == "drift_0"
    assert factors[-1] == pytest.approx(3.6e9 / 3.84e9, rel=1e-12)
    assert all(later < earlier for earlier, later in zip(factors, factors[1:]))
    assert max(earlier / later for earlier, later in zip(factors, factors[1:])) <= 1 / bench.DRIFT_STEP + 1e-12
    assert len(tables) == math.ceil(math.log(3.6 / 3.84) / math.log(bench.DRIFT_STEP))


# flat_tuning: band 9 is 3.6 GHz at 0.33 V with 2 GHz/V

def test_settled_vctrl_known_answer():
    table = flat_tuning()
    assert bench.settled_vctrl(table, 9, 3.6e9) == pytest.approx(0.33, abs=1e-9)
    assert bench.settled_vctrl(table, 9, 3.7e9) == pytest.approx(0.38, abs=1e-9)
    assert bench.settled_vctrl(table, 9, 3.6e9 * 1.01, factor=1.01) == pytest.approx(0.33, abs=1e-9)
    assert bench.settled_vctrl(table, 9, 3.6e9, factor=1.01) == pytest.approx(0.33 - 1.8e-2 / 1.01, abs=1e-9)


@pytest.mark.parametrize("vctrl, factor", [(0.43, 1.0), (0.22, 1.0), (0.43, 1.18), (0.22, 0.82)])
def test_drift_to_ends_at_the_asked_vctrl(vctrl, factor):
    table = flat_tuning()
    tables = bench.drift_to(table, 9, 3.6e9, vctrl, factor)
    final = tables[list(tables)[-1]]
    assert final.frequency(9, vctrl) * factor == pytest.approx(3.6e9, rel=1e-12)
    scales = [entry.frequency(9, 0.3) / table.frequency(9, 0.3) for entry in tables.values()]
    rising = scales[-1] > 1
    assert all((later > earlier) == rising for earlier, later in zip(scales, scales[1:]))
    assert max(max(earlier / later, later / earlier) for earlier, later in zip([1.0] + scales, scales)) \
        <= 1 / bench.DRIFT_STEP + 1e-12


def tracking_record(vctrl, locked=None, hi=None, lo=None, trim=None):
    changes = {"locked": locked or [[1, 0], [10, 1]], "hi": hi or [[1, 0]], "lo": lo or [[1, 0]],
               "trim": trim or [[1, 64]]}
    return Record("known", None, cycles=len(vctrl), changes=changes, vctrl=np.array(vctrl, dtype=float))


def test_held_problems_known_answer():
    assert bench.held_problems(tracking_record([0.3] * 100), 20, 100, "held") == []
    lost = tracking_record([0.3] * 100, locked=[[1, 0], [10, 1], [60, 0], [70, 1]])
    found = bench.held_problems(lost, 20, 100, "held")
    assert len(found) == 1 and "cycle 60" in found[0]
    assert bench.held_problems(lost, 70, 100, "held") == []
    assert bench.held_problems(tracking_record([0.3] * 100), 5, 100, "held") != []
    for value in (0.46, 0.19):
        found = bench.held_problems(tracking_record([0.3] * 50 + [value] + [0.3] * 49), 20, 100, "held")
        assert len(found) == 1 and "outside" in found[0]
        assert bench.held_problems(tracking_record([0.3] * 50 + [value] + [0.3] * 49), 60, 100, "held") == []


def test_inside_problems_known_answer():
    record = tracking_record([0.42] * 100, hi=[[1, 0], [30, 1], [80, 0]], lo=[[1, 0], [90, 1]])
    assert bench.inside_problems(record, 20, "end") == []
    assert bench.inside_problems(record, 85, "end") == []
    assert "hi 1" in bench.inside_problems(record, 50, "end")[0]
    assert "lo 1" in bench.inside_problems(record, 95, "end")[0]


def test_trim_span_known_answer():
    record = tracking_record([0.3] * 100, trim=[[1, 64], [30, 65], [40, 66], [60, 63], [90, 64]])
    assert bench.trim_span(record, 35, 70) == (63, 66)
    assert bench.trim_span(record, 61, 80) == (63, 63)
    assert bench.trim_span(record, 1, 100) == (63, 66)


def test_bench_fails_when_the_logic_cannot_run(monkeypatch, capsys):
    def broken(cases, root=None, work=None, holds=None):
        raise LogicLoopError("the logic did not compile")
    monkeypatch.setattr(bench, "run_cases", broken)
    assert bench.main(["slip", "override"]) == 1
    assert "failures = 2" in capsys.readouterr().out


def test_bench_counts_a_crashed_case(monkeypatch, capsys):
    def crashed(cases, root=None, work=None, holds=None):
        return {entry["name"]: Record(entry["name"], "Traceback\nRuntimeError: plant stopped") for entry in cases}
    monkeypatch.setattr(bench, "run_cases", crashed)
    assert bench.main(["slip"]) == 1
    out = capsys.readouterr().out
    assert "failures = 1" in out and "crashed: RuntimeError: plant stopped" in out and "lock_us" not in out


def test_bench_refuses_an_unknown_case(capsys):
    assert bench.main(["nokit"]) == 1
    assert "failures = 1" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Harness on the logic
# ----------------------------------------------------------------------------

def test_lock_time_typical(tmp_path):
    assert 1.0 < lock_time_us("typical", 14, 128, True, work=tmp_path) < 8.0


@pytest.mark.parametrize("tuning, L, K", [("typical", 14, 256), ("typical", 11, 0), ("nokit", 14, 128)])
def test_lock_time_bad_input(tmp_path, tuning, L, K):
    with pytest.raises(ValueError):
        lock_time_us(tuning, L, K, True, work=tmp_path)


def test_hold_tables_by_corner(tmp_path):
    assert hold_file("slow").name == "hold_buffer_ss.txt"
    assert hold_file("tt").name == "hold_buffer_tt.txt"
    assert hold_file("fast", tmp_path) == tmp_path / "hold_buffer_ff.txt"
    with pytest.raises(HoldTableError):
        hold_file("nokit")
    with pytest.raises(HoldTableError, match="does not exist"):
        load_hold("typical", tmp_path)


def test_missing_hold_table_stops_the_run(tmp_path):
    with pytest.raises(HoldTableError, match="does not exist"):
        run_cases([case("any", "typical", [])], work=tmp_path, holds=tmp_path / "empty")
    assert not (tmp_path / "cases").exists()
    with pytest.raises(HoldTableError, match="no hold buffer table"):
        case("any", flat_tuning(), [])
    with pytest.raises(ValueError, match="does not exist"):
        lock_time_us("typical", 14, 128, True, work=tmp_path, hold=tmp_path / "gone.txt")


def test_unknown_figure_stops_the_run(tmp_path):
    with pytest.raises(ValueError):
        run_cases([case("any", "typical", [], {"icp": 40e-6})], work=tmp_path)
    assert not (tmp_path / "cases").exists()


def test_crashed_case_leaves_the_next_alone(tmp_path):
    records = run_cases([case("broken", "typical", [{"op": "bogus"}]),
                         case("after", "typical", [{"op": "run", "cycles": 50}])], work=tmp_path)
    assert records["broken"].crashed
    assert not records["after"].crashed
    assert records["after"].cycles == 58


def test_compile_error_fails(tmp_path):
    folder = rtl_copy(tmp_path)
    with open(folder / "rtl/fujor_logic.sv", "a") as text:
        text.write("\nmodule broken (\n")
    with pytest.raises(LogicLoopError):
        run_cases([case("any", "typical", [])], root=folder)


def test_missing_source_list_fails(tmp_path):
    folder = rtl_copy(tmp_path)
    (folder / "rtl/fujor_logic.f").unlink()
    with pytest.raises(LogicLoopError):
        run_cases([case("any", "typical", [])], root=folder)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    folder = rtl_copy(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(LogicLoopError):
        run_cases([case("any", "typical", [])], root=folder)


# ----------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------

def test_dither_last_stage_fault_caught(tmp_path):
    folder = rtl_copy(tmp_path, FAULT)
    entry = bench.dither_case()
    records = run_cases([entry.spec(read_tracking(bench.TRACKING_FIGURES))], root=folder)
    failures, lines = bench.judge([entry], records)
    assert failures == 1, lines
    assert "repeats every" in lines[0], lines


def test_trim_step_sign_fault_caught(tmp_path):
    folder = rtl_copy(tmp_path, TRIM_FAULT)
    entry = bench.case_factories()["tracking_off"]()
    records = run_cases([entry.spec(read_tracking(bench.TRACKING_FIGURES))], root=folder)
    failures, lines = bench.judge([entry], records)
    assert failures == 1, lines
    assert "not above 64" in lines[0], lines
