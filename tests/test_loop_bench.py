# ----------------------------------------------------------------------------
# test_loop_bench.py    loop bench measurements with known answers
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import loop  # noqa: E402
import loop_step_cap  # noqa: E402
import loop_sweep  # noqa: E402

VDD = 0.7


# ----------------------------------------------------------------------------
# Frequency and control
# ----------------------------------------------------------------------------

def sine(hz, stop, step=1e-12):
    time = np.arange(0, stop, step)
    return time, VDD / 2 * (1 + np.sin(2 * np.pi * hz * time))


def test_frequency_of_a_sine_wave():
    time, wave = sine(3.625e9, 5e-9)
    assert loop.frequency(time, wave, VDD / 2, 1e-9, 4e-9) == pytest.approx(3.625e9, rel=1e-4)


def test_frequency_needs_edges():
    time, wave = sine(1e9, 3e-9)
    with pytest.raises(loop.BenchError):
        loop.frequency(time, wave, VDD / 2, 1.1e-9, 1.9e-9)


def test_control_on_a_known_curve():
    controls = [0.30, 0.325, 0.35]
    curve = [3.5e9 + 2e9 * (v - 0.3) + 4e9 * (v - 0.3) ** 2 for v in controls]
    assert loop.solve_control(controls, curve, 3.55e9) == pytest.approx(0.32386, abs=1e-5)


def test_control_out_of_reach_fails():
    controls = [0.30, 0.325, 0.35]
    curve = [3.6e9 - 4e9 * (v - 0.325) ** 2 for v in controls]
    with pytest.raises(loop.BenchError):
        loop.solve_control(controls, curve, 3.7e9)


def test_pwl_holds_each_level_for_its_dwell():
    text = loop.pwl([0.2, 0.3, 0.4], 1e-9, 2e-9)
    points = [float(value) for value in text[4:-1].split()]
    moments, levels = points[0::2], points[1::2]
    assert np.interp(2.5e-9, moments, levels) == pytest.approx(0.2)
    assert np.interp(3.5e-9, moments, levels) == pytest.approx(0.3)
    assert np.interp(4.5e-9, moments, levels) == pytest.approx(0.4)


# ----------------------------------------------------------------------------
# Presets
# ----------------------------------------------------------------------------

FILTER = """.subckt fujor_filter vcp vctrl vss
R1 vcp vc1 {2.7k*rscale} m=1
C1 vc1 vss {110p*cscale} m=1
.ends fujor_filter
"""


def test_filter_r1_from_the_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(FILTER)
    assert loop.filter_r1(tmp_path / "cells.spice") == pytest.approx(2700)


def test_filter_without_r1_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(FILTER.replace("R1 vcp vc1", "R9 vcp other"))
    with pytest.raises(loop.BenchError):
        loop.filter_r1(tmp_path / "cells.spice")


def operating_record(path, current):
    nodes = {"vmid": 0.332, "ibias_cp": 0.41, "ibias_ring": 0.405, "xring.diode": 0.676, "xring.control": 0.19,
             "xring.degen": 0.01, "xbias.ngate": 0.346, "xpump.vbn": 0.232, "n.xpump.nmirror_diode#di": 0.7, "xring.stage1": 0.34}
    lines = [f"{node} = {value:.10e}" for node, value in nodes.items()] + [f"i(vlock) = {current:.10e}"]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("current", [2e-6, -2e-6])
def test_c1_below_vcp_by_r1_times_the_pump_current(tmp_path, current):
    operating_record(tmp_path / "operating.txt", current)
    presets, offset = loop.read_operating(tmp_path / "operating.txt", 0.32, 2700)
    assert offset == pytest.approx(current)
    assert presets["vcp"] == presets["vctrl"] == pytest.approx(0.32)
    assert presets["xpll.xfilter.vc1"] == pytest.approx(0.32 - 2700 * current)
    assert presets["xpll.xpump.vbn"] == pytest.approx(0.232)
    assert "xpll.xring.stage1" not in presets
    assert not any("#" in node for node in presets)


def test_operating_record_without_current_fails(tmp_path):
    operating_record(tmp_path / "operating.txt", 0.0)
    text = (tmp_path / "operating.txt").read_text().replace("i(vlock)", "i(vother)")
    (tmp_path / "operating.txt").write_text(text)
    with pytest.raises(loop.BenchError):
        loop.read_operating(tmp_path / "operating.txt", 0.32, 2700)


def test_garbled_operating_record_fails(tmp_path):
    operating_record(tmp_path / "operating.txt", 0.0)
    text = (tmp_path / "operating.txt").read_text()
    (tmp_path / "operating.txt").write_text(text.replace("vmid = 3.3200000000e-01", "vmid = 0.33x"))
    with pytest.raises(loop.BenchError):
        loop.read_operating(tmp_path / "operating.txt", 0.32, 2700)


def test_last_time_of_a_cut_run(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(ref)\n0 0\n1e-9 0.7\n7.02e-9 0.1\n")
    assert loop.last_time(path) == pytest.approx(7.02e-9)
    path.write_text("")
    with pytest.raises(loop.BenchError):
        loop.last_time(path)


# ----------------------------------------------------------------------------
# Step cap comparison
# ----------------------------------------------------------------------------

def test_step_cap_difference_as_a_share_of_the_step():
    coarse = 100e-12 * np.exp(-np.arange(40) / 10)
    fine = coarse.copy()
    fine[7] += 0.5e-12
    figures = loop_step_cap.compare(coarse, fine)
    assert figures["step_ps"] == pytest.approx(100)
    assert figures["cycle_ps"] == pytest.approx(0.5)
    assert figures["cycle_pct"] == pytest.approx(0.5)
    assert figures["block_ps"] == pytest.approx(0.05)
    swapped = loop_step_cap.compare(fine, coarse)
    assert swapped["cycle_ps"] == pytest.approx(0.5)


def test_step_cap_comparison_refuses_a_missing_edge():
    coarse = np.full(30, 100e-12)
    fine = coarse.copy()
    fine[3] = np.nan
    with pytest.raises(loop.BenchError):
        loop_step_cap.compare(coarse, fine)


# ----------------------------------------------------------------------------
# Sweep page
# ----------------------------------------------------------------------------

def record(path, rows):
    lines = ["# tt: band 01001, vctrl 0.3216 V, first divider edge 4.161 ns"]
    lines += ["\t".join(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_sweep_page_lists_runs_and_corners_not_run(tmp_path):
    record(tmp_path / "tt.txt", [("tt", "3.80", "150.000", "yes", "0", "300.1", "400", ""),
                                 ("tt", "3.82", "12.345", "no", "2", "280.0", "30", "Timestep too small")])
    status = loop_sweep.table(tmp_path, tmp_path / "page.md")
    page = (tmp_path / "page.md").read_text()
    assert status == 1
    assert "1 of 2 runs passed" in page
    assert "| tt | 3.82 | 12.345 | no | 2 |" in page
    assert "tt at 3.84 ns" in page
    assert "ss (every start)" in page and "ff (every start)" in page


def test_sweep_page_refuses_a_garbled_record(tmp_path):
    record(tmp_path / "tt.txt", [("tt", "3.80", "150.000", "yes")])
    with pytest.raises(SystemExit):
        loop_sweep.table(tmp_path, tmp_path / "page.md")


def test_sweep_starts():
    starts = loop_sweep.starts()
    assert len(starts) == 11
    assert starts[0] == pytest.approx(3.80e-9) and starts[-1] == pytest.approx(4.00e-9)


# ----------------------------------------------------------------------------
# Simulator slots
# ----------------------------------------------------------------------------

def most_at_once(gate, runs=6, hold=0.2):
    import threading
    import time
    active, most, lock = [0], [0], threading.Lock()

    def one():
        with gate():
            with lock:
                active[0] += 1
                most[0] = max(most[0], active[0])
            time.sleep(hold)
            with lock:
                active[0] -= 1

    threads = [threading.Thread(target=one) for _ in range(runs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return most[0]


def test_slots_hold_the_limit_from_their_file(tmp_path):
    (tmp_path / "limit").write_text("2\n")
    assert most_at_once(loop.slot_gate(tmp_path, 5, poll=0.02)) == 2
    (tmp_path / "limit").write_text("3\n")
    assert most_at_once(loop.slot_gate(tmp_path, 5, poll=0.02)) == 3


def test_slots_without_a_limit_file_use_the_default(tmp_path):
    assert most_at_once(loop.slot_gate(tmp_path, 1, poll=0.02), runs=3) == 1
