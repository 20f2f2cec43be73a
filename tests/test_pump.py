# ----------------------------------------------------------------------------
# test_pump.py    pump bench measurements
# ----------------------------------------------------------------------------

import importlib.util
import random
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("pump_bench", ROOT / "benches" / "pump.py")
pump = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pump)


def rows(*currents, sign=1):
    return [[0.2 + 0.05 * index, sign * current, 0.7, 0.0] for index, current in enumerate(currents)]


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def test_mismatch_of_known_sweeps():
    up = pump.read_columns(CASES / "pump_sweep_up.txt", 4)
    dn = pump.read_columns(CASES / "pump_sweep_dn.txt", 4)
    assert pump.mismatch_pct(up, dn) == pytest.approx(1 / 40.5 * 100, abs=1e-4)


def test_mismatch_takes_the_worst_point_in_either_order():
    up = rows(40e-6, 40e-6)
    small, large = 40.4e-6, 40.8e-6
    first = pump.mismatch_pct(up, rows(small, large, sign=-1))
    second = pump.mismatch_pct(up, rows(large, small, sign=-1))
    assert first == second == pytest.approx(0.8 / 40.4 * 100, abs=1e-6)


def test_mismatch_is_symmetric_in_up_and_dn():
    more_up = pump.mismatch_pct(rows(42e-6), rows(40e-6, sign=-1))
    more_dn = pump.mismatch_pct(rows(40e-6), rows(42e-6, sign=-1))
    assert more_up == more_dn == pytest.approx(2 / 41 * 100, abs=1e-6)


def test_dn_current_of_the_wrong_sign_fails():
    with pytest.raises(pump.BenchError):
        pump.mismatch_pct(rows(40e-6), rows(40e-6))


def test_sweeps_on_different_points_fail():
    dn = rows(40e-6, sign=-1)
    dn[0][0] = 0.3
    with pytest.raises(pump.BenchError):
        pump.mismatch_pct(rows(40e-6), dn)


def test_sweep_short_of_the_window_fails():
    with pytest.raises(pump.BenchError):
        pump.covers_window(rows(40e-6, 40e-6))


def test_lost_pfd_state_fails():
    up = rows(40e-6)
    pump.check_state(up, 0.7, "up")
    with pytest.raises(pump.BenchError):
        pump.check_state(up, 0.7, "dn")


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_garbled_sweep_fails():
    with pytest.raises(pump.BenchError):
        pump.read_columns(CASES / "pump_sweep_garbled.txt", 4)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(pump.BenchError):
        pump.read_columns(tmp_path / "absent.txt", 4)


def test_empty_sweep_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(pump.BenchError):
        pump.read_columns(tmp_path / "empty.txt", 4)


def test_nodeset_from_the_last_point():
    text = pump.last_point_nodeset(CASES / "pump_latch.raw")
    assert text.split("\n") == [".nodeset v(up)=0.7", ".nodeset v(xpfd.ux)=0.69"]


def test_truncated_raw_file_fails(tmp_path):
    cut = (CASES / "pump_latch.raw").read_text().rsplit("\n", 3)[0]
    (tmp_path / "cut.raw").write_text(cut)
    with pytest.raises(pump.BenchError):
        pump.last_point_nodeset(tmp_path / "cut.raw")


# ----------------------------------------------------------------------------
# Hold error
# ----------------------------------------------------------------------------

def test_hold_error_in_its_window():
    held = pump.read_columns(CASES / "pump_hold.txt", 3)
    assert pump.hold_error_mv(held, 16e-9, 24e-9) == pytest.approx(3.0, abs=1e-6)
    assert pump.hold_error_mv(held, 5e-9, 15e-9) == pytest.approx(10.0, abs=1e-6)


def test_hold_window_past_the_run_fails():
    held = pump.read_columns(CASES / "pump_hold.txt", 3)
    with pytest.raises(pump.BenchError):
        pump.hold_error_mv(held, 25e-9, 40e-9)


# ----------------------------------------------------------------------------
# Mismatch seeds
# ----------------------------------------------------------------------------

NETLIST = """.subckt fujor_pfd ref div
N1 a b c d nmos_rvt l=20n nfin=4
.ends fujor_pfd
.subckt fujor_pump up upb
N1 a b c d pmos_rvt l=20n nfin=100
R1 a b {1k*rscale} m=1
N2 a b c d nmos_lvt l=20n nfin=1
.ends fujor_pump"""


def test_seed_draws_scale_with_fins():
    lines = pump.seeded_netlist(NETLIST, "fujor_pump", 7, 0.015).split("\n")
    draw = random.Random(7)
    assert lines[1].endswith("nfin=4")
    assert lines[4].endswith(f"delvtrand={draw.gauss(0, 0.0015):.6g}")
    assert lines[5].endswith("R1 a b {1k*rscale} m=1")
    assert lines[6].endswith(f"delvtrand={draw.gauss(0, 0.015):.6g}")


def test_seeds_repeat_and_differ():
    assert pump.seeded_netlist(NETLIST, "fujor_pump", 3, 0.015) == pump.seeded_netlist(NETLIST, "fujor_pump", 3, 0.015)
    assert pump.seeded_netlist(NETLIST, "fujor_pump", 3, 0.015) != pump.seeded_netlist(NETLIST, "fujor_pump", 4, 0.015)


def test_seed_without_the_cell_fails():
    with pytest.raises(pump.BenchError):
        pump.seeded_netlist(NETLIST, "fujor_ring", 1, 0.015)


# ----------------------------------------------------------------------------
# Hold from either rail
# ----------------------------------------------------------------------------
# hold crosses half the supply at 10.1 ns. The error exceeds 5 mV for the
# last time 12 ns later, peaks at -4.2 mV inside the first count, and is
# larger just before the count and just after it.

HOLD_CROSSING = 10.1e-9


def rail_rows(stop=400e-9, vmid=0.318, vdd=0.7, rising=True):
    marks = {12e-9: 6e-3, 25e-9: 4.9e-3, 150e-9: -4.2e-3, 290e-9: 4.6e-3}
    out = []
    for index in range(int(round(stop / 0.1e-9)) + 1):
        time = index * 0.1e-9
        level = min(max((time - 10e-9) / 0.2e-9, 0.0), 1.0) * vdd
        hold = level if rising else vdd - level
        after = time - HOLD_CROSSING
        if after < 0:
            error = vdd - vmid
        elif after < 12e-9 - 1e-13:
            error = 0.2 * (1 - after / 12e-9) + 6e-3
        else:
            error = next((value for mark, value in marks.items() if abs(after - mark) < 1e-13), 1e-3)
        out.append([time, vmid + error, vmid, hold])
    return out


def test_rail_error_in_the_first_count():
    error, settle = pump.rail_error(rail_rows(), 0.7)
    assert error == pytest.approx(4.2, abs=1e-6)
    assert settle == pytest.approx(12.0, abs=1e-3)


def test_rail_error_follows_vmid():
    rows = rail_rows()
    for row in rows:
        row[1] += 0.01
        row[2] += 0.01
    assert pump.rail_error(rows, 0.7)[0] == pytest.approx(4.2, abs=1e-6)


def test_hold_edge_is_timed_between_samples():
    time = [0.0, 1e-9, 2e-9]
    assert pump.crossing_time(time, [0.0, 0.2, 0.7], 0.35) == pytest.approx(1.3e-9, rel=1e-9)


def test_falling_hold_fails():
    with pytest.raises(pump.BenchError):
        pump.rail_error(rail_rows(rising=False), 0.7)


def test_hold_that_never_rises_fails():
    rows = rail_rows()
    for row in rows:
        row[3] = 0.0
    with pytest.raises(pump.BenchError):
        pump.rail_error(rows, 0.7)


def test_rail_run_short_of_the_first_count_fails():
    with pytest.raises(pump.BenchError):
        pump.rail_error(rail_rows(stop=250e-9), 0.7)


def test_worst_rail_in_either_order():
    low, high = (1.5, 9.0), (2.5, 4.0)
    assert pump.worst_rail([low, high]) == pump.worst_rail([high, low]) == (2.5, 9.0)


def test_worst_rail_needs_both_rails():
    with pytest.raises(pump.BenchError):
        pump.worst_rail([(1.5, 9.0)])


def test_rail_file_with_a_short_row_fails():
    with pytest.raises(pump.BenchError):
        pump.read_columns(CASES / "pump_rail_short_row.txt", 4)


def test_clock_times_rise_and_keep_their_edges():
    text = pump.clock(1e-9, 1e-9, 2e-9, 10e-9, 0.7)
    numbers = [float(word) for word in text.replace("pwl(", " ").replace("+", " ").replace(")", " ").split()]
    times, values = numbers[0::2], numbers[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    level = dict(zip(times, values))
    assert level[1e-9] == 0.0 and level[1e-9 + pump.EDGE] == 0.7
    assert level[2e-9] == 0.7 and level[2e-9 + pump.EDGE] == 0.0


# ----------------------------------------------------------------------------
# Hold buffer limits
# ----------------------------------------------------------------------------

def test_hold_limits_of_a_known_sweep():
    rows = pump.read_columns(CASES / "pump_hold_sweep.txt", 4)
    source, sink = pump.hold_limits(rows, 0.7)
    assert source == pytest.approx(9950.0, abs=1e-6)
    assert sink == pytest.approx(1005.8, abs=1e-6)


def test_hold_sweep_with_hold_released_fails():
    rows = pump.read_columns(CASES / "pump_hold_sweep_released.txt", 4)
    with pytest.raises(pump.BenchError):
        pump.hold_limits(rows, 0.7)


def test_hold_sweep_short_of_the_supply_fails():
    rows = pump.read_columns(CASES / "pump_hold_sweep.txt", 4)
    with pytest.raises(pump.BenchError):
        pump.hold_limits(rows[:-1], 0.7)
    with pytest.raises(pump.BenchError):
        pump.hold_limits(rows, 0.735)


def test_missing_hold_sweep_fails(tmp_path):
    with pytest.raises(pump.BenchError):
        pump.read_columns(tmp_path / "hold_sweep.txt", 4)
