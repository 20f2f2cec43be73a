# ----------------------------------------------------------------------------
# test_loop_agreement.py    whole loop run against the model
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("settle_bench", ROOT / "benches" / "settle.py")
settle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settle)

# block figures and parts near the tt loop run
FIGURES = {"icp_up": 42.67e-6, "icp_down": 42.68e-6, "reset_delay": 43.6e-12, "cin": 0.376e-15}
PARTS   = {"r1": 2.7e3, "c1": 110e-12, "c2": 2.8e-12, "r3": 7.4e3, "c3": 0.49e-12}
KVCO    = 2.02e9
VLOCK   = 0.3216
VDD     = 0.7
CYCLES  = 120
ATTEMPTS = settle.LOOP_ATTEMPTS
FIRST   = 4.05e-9
EDGE    = 2e-12
PULSE   = 40e-12


# ----------------------------------------------------------------------------
# Waves of a known run
# ----------------------------------------------------------------------------
# The run is the model's own, from its raw per-cycle errors, so its divider
# edges carry the modulator's steps. Each divider cycle holds its word of
# oscillator edges, spaced evenly.

def pulses(edges):
    """Breakpoints of a pulse train that crosses vdd/2 upward at each edge."""
    times = np.concatenate([edges - EDGE, edges + EDGE, edges + PULSE, edges + PULSE + 2 * EDGE])
    levels = np.concatenate([np.zeros_like(edges), np.full_like(edges, VDD), np.full_like(edges, VDD),
                             np.zeros_like(edges)])
    order = np.argsort(times)
    return times[order], levels[order]


def waves_of(reference, divider, clock):
    trains = {name: pulses(np.asarray(edges)) for name, edges in
              (("ref", reference), ("div", divider), ("ck", clock))}
    grid = np.unique(np.concatenate([[0.0]] + [times for times, _ in trains.values()]))
    waves = {name: np.interp(grid, times, levels) for name, (times, levels) in trains.items()}
    waves["time"] = grid
    return waves


def known_run(step=100e-12, kvco=KVCO, extra=None, early=False, cycles=CYCLES):
    errors = settle.model_errors(FIGURES, PARTS, kvco, VLOCK, step, cycles)[:cycles]
    reference = FIRST + np.arange(cycles + 1) * settle.TREF
    divider = reference[:cycles] + errors
    source = settle.modulus_source()
    words = [source() for _ in range(cycles)]
    clock = []
    for number, (start, end) in enumerate(zip(divider, divider[1:])):
        count = words[number + 1] + (number == extra)
        clock += list(start + (np.arange(count) + 0.5) * (end - start) / count)
    if early:
        divider = np.concatenate([[FIRST - 3.9e-9], divider])
    return waves_of(reference, divider, np.array(clock))


def write_waves(path, waves, names=("ref", "div", "ck")):
    columns = ["time"] + [f"v({name})" for name in names]
    data = np.column_stack([waves["time"]] + [waves[name] for name in names])
    np.savetxt(path, data, header=" ".join(columns), comments="", fmt="%.12e")
    return path


def known_error(run_kvco, model_kvco=KVCO, step=100e-12):
    """The step error that the model functions give directly, without edges."""
    source = settle.modulus_source()
    steps = settle.modulator_steps([source() for _ in range(CYCLES)])
    errors = settle.model_errors(FIGURES, PARTS, run_kvco, VLOCK, step, CYCLES)[:CYCLES]
    run = settle.response(errors - steps)
    model = settle.model_step(FIGURES, PARTS, model_kvco, VLOCK, float(run[0]), steps, ATTEMPTS)
    return settle.step_error_pct(run, model, float(run[0]), len(run))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_the_model_agrees_with_its_own_run():
    found = settle.agreement(known_run(), VDD, FIGURES, PARTS, KVCO, VLOCK, attempts=ATTEMPTS)
    assert found.compared == CYCLES
    assert found.step_error_pct < 0.2
    assert found.run[0] == pytest.approx(found.step)
    assert np.max(np.abs(found.run - found.model)) < 0.2e-12


def test_a_negative_step_agrees_and_keeps_its_sign():
    found = settle.agreement(known_run(step=-80e-12), VDD, FIGURES, PARTS, KVCO, VLOCK, attempts=ATTEMPTS)
    assert found.step < -60e-12
    assert found.step_error_pct < 0.2


def test_a_run_at_half_the_gain_gives_the_known_error():
    expected = known_error(KVCO / 2)
    assert expected > 20
    found = settle.agreement(known_run(kvco=KVCO / 2), VDD, FIGURES, PARTS, KVCO, VLOCK, attempts=ATTEMPTS)
    assert found.step_error_pct == pytest.approx(expected, rel=0.01)


def test_a_model_at_twice_the_gain_gives_the_known_error():
    expected = known_error(KVCO, model_kvco=2 * KVCO)
    assert expected > 20
    found = settle.agreement(known_run(), VDD, FIGURES, PARTS, 2 * KVCO, VLOCK, attempts=ATTEMPTS)
    assert found.step_error_pct == pytest.approx(expected, rel=0.01)


# The loop bench takes each response from its settled value, the offset of
# the judge's slow-mode fit, so a tail that the run still carries at its end
# is counted instead of being hidden in the mean of its last cycles.

def test_a_settled_run_agrees_from_its_settled_value():
    tau = settle.slow_mode(FIGURES, PARTS, KVCO)
    found = settle.agreement(known_run(cycles=250), VDD, FIGURES, PARTS, KVCO, VLOCK, attempts=ATTEMPTS, tau=tau)
    assert found.compared == 250
    assert found.step_error_pct < 0.5
    assert found.step == pytest.approx(100e-12, abs=2e-12)


def test_a_run_cut_in_its_tail_shows_the_tail_only_from_its_settled_value():
    tau = settle.slow_mode(FIGURES, PARTS, KVCO)
    waves = known_run(cycles=120)
    hidden = settle.agreement(waves, VDD, FIGURES, PARTS, KVCO, VLOCK, attempts=ATTEMPTS)
    counted = settle.agreement(waves, VDD, FIGURES, PARTS, KVCO, VLOCK, attempts=ATTEMPTS, tau=tau)
    assert hidden.step_error_pct < 0.2
    assert 2 < counted.step_error_pct < 6


def test_the_span_limits_the_compared_cycles():
    found = settle.agreement(known_run(), VDD, FIGURES, PARTS, KVCO, VLOCK, span=200e-9, attempts=ATTEMPTS)
    assert found.compared == 50


# ----------------------------------------------------------------------------
# Start-up and counts
# ----------------------------------------------------------------------------

def test_a_start_up_edge_is_dropped_only_when_asked():
    waves = known_run(early=True)
    found = settle.agreement(waves, VDD, FIGURES, PARTS, KVCO, VLOCK, startup=True,
                                attempts=ATTEMPTS)
    assert found.step_error_pct < 0.2
    with pytest.raises(settle.SettleError, match="not paired"):
        settle.agreement(waves, VDD, FIGURES, PARTS, KVCO, VLOCK, attempts=ATTEMPTS)


def test_a_cycle_of_the_wrong_length_fails():
    with pytest.raises(settle.SettleError, match="divider cycle 31 held"):
        settle.agreement(known_run(extra=30), VDD, FIGURES, PARTS, KVCO, VLOCK, attempts=ATTEMPTS)


def test_swapped_reference_and_divider_fail():
    waves = known_run()
    waves["ref"], waves["div"] = waves["div"], waves["ref"]
    with pytest.raises(settle.SettleError, match="divider cycle"):
        settle.agreement(waves, VDD, FIGURES, PARTS, KVCO, VLOCK, attempts=ATTEMPTS)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_a_written_run_reads_back(tmp_path):
    path = write_waves(tmp_path / "loop.dat", known_run())
    waves = settle.read_waves(path, ["ref", "div", "ck"])
    assert settle.agreement(waves, VDD, FIGURES, PARTS, KVCO, VLOCK, attempts=ATTEMPTS).step_error_pct < 0.2


def test_a_run_without_its_clock_fails(tmp_path):
    path = write_waves(tmp_path / "loop.dat", known_run(), names=("ref", "div"))
    with pytest.raises(settle.SettleError, match="no column for ck"):
        settle.read_waves(path, ["ref", "div", "ck"])


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(settle.SettleError, match="was not written"):
        settle.read_waves(tmp_path / "loop.dat", ["ref", "div", "ck"])
    with pytest.raises(settle.SettleError, match="not a number"):
        settle.read_waves(CASES / "settle_waves_garbled.txt", ["ref"])


def test_a_short_run_fails():
    waves = known_run()
    keep = waves["time"] < FIRST + 30 * settle.TREF
    short = {name: wave[keep] for name, wave in waves.items()}
    with pytest.raises(settle.SettleError, match="more than 40"):
        settle.agreement(short, VDD, FIGURES, PARTS, KVCO, VLOCK, attempts=ATTEMPTS)


def test_a_missing_figure_fails():
    figures = {name: value for name, value in FIGURES.items() if name != "cin"}
    with pytest.raises(settle.SettleError, match="needs cin"):
        settle.agreement(known_run(), VDD, figures, PARTS, KVCO, VLOCK, attempts=ATTEMPTS)
    parts = {name: value for name, value in PARTS.items() if name != "r3"}
    with pytest.raises(settle.SettleError, match="needs r3"):
        settle.agreement(known_run(), VDD, FIGURES, parts, KVCO, VLOCK, attempts=ATTEMPTS)


def test_a_garbled_gain_fails():
    with pytest.raises(ValueError, match="kvco"):
        settle.agreement(known_run(), VDD, FIGURES, PARTS, float("nan"), VLOCK)


def test_the_loop_comparison_needs_its_decks(tmp_path):
    place = {"folder": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
             "vdd": VDD, "rscale": 1.0, "cscale": 1.0}
    with pytest.raises(settle.SettleError, match="header.spice is missing"):
        settle.loop_agreement(place, tmp_path / "loop.dat", 9, KVCO, VLOCK)


# ----------------------------------------------------------------------------
# Recorded run
# ----------------------------------------------------------------------------
# The loop bench's tt run, cut to its rising edges, with the block figures
# measured at tt by the pump run at vcp = vlock and the band run of band 9.

RECORDED = {"icp_up": 42.6727e-6, "icp_down": 42.6829e-6, "reset_delay": 43.5791e-12, "cin": 0.3757e-15}
RECORDED_KVCO  = 2020.3e6
RECORDED_VLOCK = 0.32161


def test_the_recorded_tt_run_gives_its_figure():
    waves = settle.read_waves(CASES / "loop_tt_agreement.dat", ["ref", "div", "ck"])
    found = settle.agreement(waves, VDD, RECORDED, PARTS, RECORDED_KVCO, RECORDED_VLOCK, startup=True,
                             attempts=ATTEMPTS)
    assert found.compared == 118
    assert found.step * 1e12 == pytest.approx(114.42, abs=0.01)
    assert found.step_error_pct == pytest.approx(11.55, abs=0.01)
    assert found.run[[0, 10, 20, 50, 100]] * 1e12 == pytest.approx([114.42, 83.17, 39.78, 1.83, -1.43], abs=0.01)
    assert found.model[[0, 10, 20, 50, 100]] * 1e12 == pytest.approx([114.53, 70.18, 29.22, -2.29, -1.37], abs=0.01)


def test_the_recorded_run_needs_its_start_up_edge_dropped():
    waves = settle.read_waves(CASES / "loop_tt_agreement.dat", ["ref", "div", "ck"])
    with pytest.raises(settle.SettleError, match="not paired"):
        settle.agreement(waves, VDD, RECORDED, PARTS, RECORDED_KVCO, RECORDED_VLOCK, attempts=ATTEMPTS)
