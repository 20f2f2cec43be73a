# ----------------------------------------------------------------------------
# test_loop_bench.py    loop bench measurements with known answers
# ----------------------------------------------------------------------------

import sys
from pathlib import Path
from types import SimpleNamespace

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


# ----------------------------------------------------------------------------
# Band scan
# ----------------------------------------------------------------------------

def scan_wave(frequencies, step=1e-12):
    """A clock whose frequency steps through one value per scan dwell."""
    stop = loop.LEAD_IN + len(frequencies) * loop.SCAN_DWELL + 1e-9
    time = np.arange(0, stop, step)
    dwell = np.clip(((time - loop.LEAD_IN) // loop.SCAN_DWELL).astype(int), 0, len(frequencies) - 1)
    rates = np.array(frequencies)[dwell]
    phase = np.cumsum(rates) * step
    return time, VDD / 2 * (1 + np.sin(2 * np.pi * phase))


def test_scan_frequencies_of_known_bands(monkeypatch):
    monkeypatch.setattr(loop, "CODES", 3)
    time, wave = scan_wave([4.0e9, 3.0e9, 2.2e9])
    found = loop.scan_frequencies(time, wave, VDD / 2)
    assert found[0] == pytest.approx(4.0e9, rel=2e-2)
    assert found[1] == pytest.approx(3.0e9, rel=2e-2)
    assert found[2] == pytest.approx(2.2e9, rel=2e-2)


def test_scan_gives_a_bound_for_a_single_edge(monkeypatch):
    monkeypatch.setattr(loop, "CODES", 2)
    time, wave = scan_wave([3.6e9, 0.9e9])
    found = loop.scan_frequencies(time, wave, VDD / 2)
    assert found[0] == pytest.approx(3.6e9, rel=2e-2)
    assert found[1] == pytest.approx(-2 / (loop.SCAN_DWELL - loop.SCAN_SETTLE))


def test_scan_refuses_a_stopped_ring(monkeypatch):
    monkeypatch.setattr(loop, "CODES", 2)
    time, wave = scan_wave([3.6e9, 3.6e9])
    wave[time > loop.LEAD_IN + loop.SCAN_DWELL + loop.SCAN_SETTLE / 2] = 0.0
    with pytest.raises(loop.BenchError, match="rising edges"):
        loop.scan_frequencies(time, wave, VDD / 2)


def test_nearest_band_in_both_orders():
    assert loop.nearest_band({0: 3.9e9, 1: 3.6e9, 2: 3.2e9}, 3.625e9) == 1
    assert loop.nearest_band({0: 3.2e9, 1: 3.6e9, 2: 3.9e9}, 3.625e9) == 1
    assert loop.nearest_band({0: 3.7e9, 1: -1.67e9}, 3.625e9) == 0
    assert loop.nearest_band({0: -1.67e9, 1: 3.7e9}, 3.625e9) == 1


def test_nearest_band_refuses_a_bound_that_may_be_nearer():
    with pytest.raises(loop.BenchError, match="too slow"):
        loop.nearest_band({0: 6.0e9, 1: -3.0e9}, 3.625e9)
    with pytest.raises(loop.BenchError, match="no band"):
        loop.nearest_band({0: -1.67e9}, 3.625e9)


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
    path.write_text(f"i(vlock) = {current:.10e}\n")


@pytest.mark.parametrize("current", [2e-6, -2e-6])
def test_c1_below_vcp_by_r1_times_the_pump_current(tmp_path, current):
    operating_record(tmp_path / "operating.txt", current)
    offset = loop.idle_current(tmp_path / "operating.txt")
    assert offset == pytest.approx(current)
    presets = loop.held_nodes(0.32, offset, 2700)
    assert presets["vcp"] == presets["vctrl"] == pytest.approx(0.32)
    assert presets["xpll.xfilter.vc1"] == pytest.approx(0.32 - 2700 * current)


def test_held_nodes_start_the_ring_pfd_and_divider():
    presets = loop.held_nodes(0.32, 0.0, 2700)
    assert presets["xpll.xring.stage1"] == "vdd" and presets["xpll.xring.stage2"] == "0"
    assert presets["xpll.up"] == presets["xpll.dn"] == "0"
    assert presets["div"] == "vdd" and presets["mclk"] == "0"
    assert not any(node.startswith(("xpll.xbias.", "xpll.xpump.")) for node in presets)


def test_ic_lines_hold_volts_and_names():
    lines = loop.ic_lines({"vcp": 0.3215, "xpll.up": "0", "div": "vdd"}).splitlines()
    assert lines == [".ic v(div)={vdd}", ".ic v(vcp)=0.321500", ".ic v(xpll.up)={0}"]


def test_operating_record_without_current_fails(tmp_path):
    (tmp_path / "operating.txt").write_text("i(vother) = 1e-9\n")
    with pytest.raises(loop.BenchError):
        loop.idle_current(tmp_path / "operating.txt")


def test_garbled_or_missing_operating_record_fails(tmp_path):
    (tmp_path / "operating.txt").write_text("i(vlock) = 0.33x\n")
    with pytest.raises(loop.BenchError):
        loop.idle_current(tmp_path / "operating.txt")
    with pytest.raises(loop.BenchError):
        loop.idle_current(tmp_path / "missing.txt")


# ----------------------------------------------------------------------------
# PFD delays
# ----------------------------------------------------------------------------
# Edges of a made-up run: ref every 4 ns, div lag after it, up rising a fixed
# delay after ref and dn another after div.

def pulse_train(time, rises, width=40e-12, edge=4e-12):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (rise + width, VDD), (rise + width + edge, 0.0)]
    points.append((time[-1] + 1, 0.0))
    moments, levels = zip(*points)
    return np.interp(time, moments, levels)


def delay_waves(lags, up_delay, dn_delay, cycles=70):
    time = np.arange(0, (cycles + 2) * 4e-9, 1e-12)
    reference = 4e-9 + np.arange(cycles + 1) * 4e-9
    divider = reference + np.resize(lags, len(reference))
    return {"time": time, "v(ref)": pulse_train(time, reference, 2e-9), "v(div)": pulse_train(time, divider, 2e-9),
            "v(xpll.up)": pulse_train(time, reference + up_delay), "v(xpll.dn)": pulse_train(time, divider + dn_delay)}


def test_pfd_delays_of_known_edges():
    waves = delay_waves([-300e-12, 100e-12, 260e-12], 18e-12, 52e-12)
    up, dn, lag = loop.pfd_delays(waves, VDD, 60)
    assert up == pytest.approx(18e-12, abs=0.1e-12)
    assert dn == pytest.approx(52e-12, abs=0.1e-12)
    assert lag == pytest.approx(np.mean(np.resize([-300e-12, 100e-12, 260e-12], 71)[-61:-1]) + 34e-12, abs=0.1e-12)


def test_pfd_delays_follow_swapped_outputs():
    waves = delay_waves([20e-12], 18e-12, 52e-12)
    waves["v(xpll.up)"], waves["v(xpll.dn)"] = waves["v(xpll.dn)"], waves["v(xpll.up)"]
    up, dn, _ = loop.pfd_delays(waves, VDD, 60)
    assert up == pytest.approx(20e-12 + 52e-12, abs=0.1e-12)
    assert dn == pytest.approx(4e-9 + 18e-12 - 20e-12, abs=0.1e-12)


def test_pfd_delays_need_their_edges():
    waves = delay_waves([20e-12], 18e-12, 52e-12, cycles=40)
    with pytest.raises(loop.BenchError):
        loop.pfd_delays(waves, VDD, 60)
    waves = delay_waves([20e-12], 18e-12, 52e-12)
    waves["v(div)"] = np.zeros_like(waves["time"])
    with pytest.raises(loop.BenchError):
        loop.pfd_delays(waves, VDD, 60)


def test_last_time_of_a_cut_run(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(ref)\n0 0\n1e-9 0.7\n7.02e-9 0.1\n")
    assert loop.last_time(path) == pytest.approx(7.02e-9)
    path.write_text("")
    with pytest.raises(loop.BenchError):
        loop.last_time(path)


# ----------------------------------------------------------------------------
# Run length
# ----------------------------------------------------------------------------
# A phase of A*exp(-k*Tref/tau) + c has, after n cycles, a last block whose
# mean lies above c by the mean of A*exp(-k*Tref/tau) over k = n-10 .. n-1.
# That remainder is the largest of the tested figures, so it sets n.

TAU = 200e-9


def exponential(amplitude, cycles=600, offset=-6e-12):
    return offset + amplitude * np.exp(-np.arange(cycles) * loop.REFERENCE_S / TAU)


def first_with_remainder_under(amplitude, limit):
    for cycles in range(loop.JUDGED + 1, 600):
        block = np.arange(cycles - loop.settle.BLOCK, cycles)
        if abs(amplitude) * np.mean(np.exp(-block * loop.REFERENCE_S / TAU)) <= limit:
            return cycles
    raise AssertionError("no count found")


@pytest.mark.parametrize("amplitude", [60e-12, -60e-12, 120e-12])
def test_run_length_of_an_exponential(amplitude):
    cycles, tail = loop.run_length(exponential(amplitude), TAU)
    assert cycles == first_with_remainder_under(amplitude, loop.TAIL_SHARE * 5e-12)
    assert tail == pytest.approx(amplitude * np.exp(-(cycles + 0.5) * loop.REFERENCE_S / TAU), rel=1e-6)


def test_twice_the_start_runs_tau_ln2_longer():
    short, _ = loop.run_length(exponential(60e-12), TAU)
    long, _ = loop.run_length(exponential(120e-12), TAU)
    assert (long - short) * loop.REFERENCE_S == pytest.approx(TAU * np.log(2), abs=1.5 * loop.REFERENCE_S)


def test_a_phase_that_never_settles_fails():
    with pytest.raises(loop.BenchError, match="does not settle"):
        loop.run_length(np.arange(600) * 0.2e-12, TAU)


def test_the_plan_grows_with_the_step_and_stops_at_the_longest():
    figures = {"icp_up": 39.93e-6, "icp_down": 39.95e-6, "reset_delay": 43.7e-12, "cin": 1.17e-15}
    parts = {"r1": 1.1e3, "c1": 270e-12, "c2": 7.2e-12, "r3": 2.9e3, "c3": 1.3e-12}
    tau, small, _ = loop.plan(figures, parts, 5.08e9, 0.332, 40e-12)
    _, large, _ = loop.plan(figures, parts, 5.08e9, 0.332, 200e-12)
    assert tau == pytest.approx(208e-9, rel=0.02)
    assert loop.JUDGED < small < large <= loop.LONGEST


# ----------------------------------------------------------------------------
# Step cap comparison
# ----------------------------------------------------------------------------

def test_step_cap_difference_as_a_share_of_the_step():
    coarse = 100e-12 * np.exp(-np.arange(40) / 10)
    fine = coarse.copy()
    fine[7] += 0.5e-12
    fine[20] -= 2e-12
    figures = loop_step_cap.compare(coarse, fine, 100e-12)
    assert figures["ps"] == pytest.approx(2)
    assert figures["pct"] == pytest.approx(2)
    assert figures["cycle"] == 20
    assert figures["cycles"] == 40
    assert loop_step_cap.compare(fine, coarse, 100e-12)["ps"] == pytest.approx(2)
    assert loop_step_cap.compare(coarse, fine, -50e-12)["pct"] == pytest.approx(4)


def test_step_cap_compares_the_common_cycles():
    coarse = np.zeros(30)
    fine = np.concatenate([np.zeros(30), np.full(20, 9e-12)])
    assert loop_step_cap.compare(coarse, fine, 100e-12)["cycles"] == 30
    assert loop_step_cap.compare(coarse, fine, 100e-12)["ps"] == 0


def test_step_cap_comparison_refuses_a_missing_cycle_or_step():
    coarse = np.full(30, 100e-12)
    fine = coarse.copy()
    fine[3] = np.nan
    with pytest.raises(loop.BenchError):
        loop_step_cap.compare(coarse, fine, 100e-12)
    with pytest.raises(loop.BenchError):
        loop_step_cap.compare(coarse, coarse, 0.0)


def test_plain_errors_take_out_the_modulator_steps():
    source = loop_step_cap.settle.modulus_source()
    steps = loop_step_cap.settle.modulator_steps([source() for _ in range(50)])
    plain = loop_step_cap.plain_errors(steps + 7e-12)
    assert np.allclose(plain, 7e-12, atol=1e-18)
    assert np.ptp(steps) > 100e-12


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


def test_sweep_page_gives_the_reason_of_a_corner_without_lock_point(tmp_path, monkeypatch):
    def no_lock_point(corner):
        raise loop.BenchError("1 rising edges between 47.800 and 49.000 ns")

    monkeypatch.setattr(loop.Corner, "from_environment", lambda: SimpleNamespace(name="ss", gate=None))
    monkeypatch.setattr(loop, "prepare", no_lock_point)
    with pytest.raises(loop.BenchError):
        loop_sweep.run(tmp_path / "ss.txt", 1)
    record(tmp_path / "tt.txt", [("tt", "3.80", "150.000", "yes", "0", "197.6", "408", "")])
    status = loop_sweep.table(tmp_path, tmp_path / "page.md")
    page = (tmp_path / "page.md").read_text()
    assert status == 1
    assert "- ss: no lock point, 1 rising edges between 47.800 and 49.000 ns" in page
    assert "1 of 1 runs passed, and 32 of the 33 starts were not run" in page
    assert "ss (every start, no lock point)" in page and "ff (every start)" in page


def test_sweep_page_refuses_a_garbled_record(tmp_path):
    record(tmp_path / "tt.txt", [("tt", "3.80", "150.000", "yes")])
    with pytest.raises(SystemExit):
        loop_sweep.table(tmp_path, tmp_path / "page.md")
    (tmp_path / "tt.txt").write_text("")
    with pytest.raises(SystemExit):
        loop_sweep.table(tmp_path, tmp_path / "page.md")


def test_sweep_starts():
    starts = loop_sweep.starts()
    assert len(starts) == 11
    assert starts[0] == pytest.approx(3.80e-9) and starts[-1] == pytest.approx(4.00e-9)


def sweep_run(folder, name, lag, first=3.9e-9):
    """Named record of a made-up run: ref every 4 ns from first, div lag after each."""
    time = np.arange(0, first + 12e-9, 1e-12)
    reference = first + np.arange(3) * 4e-9
    columns = [time, pulse_train(time, reference, 2e-9), pulse_train(time, reference + lag, 2e-9)]
    lines = ["time v(ref) v(div)"] + [" ".join(f"{value:.15e}" for value in row) for row in zip(*columns)]
    (folder / f"{name}.dat").write_text("\n".join(lines) + "\n")
    return SimpleNamespace(folder=folder, vdd=VDD)


@pytest.mark.parametrize("lag_ps", [97.4, -150.0])
def test_sweep_initial_error_of_a_known_lag(tmp_path, lag_ps):
    corner = sweep_run(tmp_path, "start", lag_ps * 1e-12)
    assert loop_sweep.initial_error(corner, "start") == pytest.approx(lag_ps, abs=1)


def test_sweep_initial_error_needs_paired_edges(tmp_path):
    corner = sweep_run(tmp_path, "no_divider", 20e-9)
    with pytest.raises(loop.BenchError):
        loop_sweep.initial_error(corner, "no_divider")
    with pytest.raises(loop.BenchError):
        loop_sweep.initial_error(corner, "missing")
    (tmp_path / "garbled.dat").write_text("time v(ref) v(div)\n0 0.1\n1e-9 x 0.2\n")
    with pytest.raises(loop.BenchError):
        loop_sweep.initial_error(corner, "garbled")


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
