# ----------------------------------------------------------------------------
# test_settle.py    settling bench measurements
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

STEP = 100e-12


def decay(cycles, amplitude=STEP, tau=20.0):
    return amplitude * np.exp(-np.arange(cycles) / tau)


# ----------------------------------------------------------------------------
# Step error
# ----------------------------------------------------------------------------

def test_equal_responses_give_no_error():
    run = decay(250)
    assert settle.step_error_pct(run, run.copy(), STEP, 250) == 0.0


def test_a_model_of_half_the_step_is_caught():
    run = decay(250)
    assert settle.step_error_pct(run, run / 2, STEP, 250) == pytest.approx(50.0, abs=1e-9)
    assert settle.step_error_pct(run, run * 2, STEP, 250) == pytest.approx(100.0, abs=1e-9)


def test_a_slower_model_gives_the_known_error():
    run, model = decay(250, tau=20.0), decay(250, tau=40.0)
    cycles = np.arange(250)
    expected = np.max(np.exp(-cycles / 40.0) - np.exp(-cycles / 20.0)) * 100
    assert settle.step_error_pct(run, model, STEP, 250) == pytest.approx(expected, rel=1e-9)


def test_a_model_of_the_wrong_sign_is_caught():
    run = decay(250)
    assert settle.step_error_pct(run, -run, STEP, 250) == pytest.approx(200.0, abs=1e-9)


def test_the_largest_difference_is_kept_in_either_order():
    run = np.zeros(100)
    early, late = run.copy(), run.copy()
    early[3], early[80] = 5e-12, -12e-12
    late[3], late[80] = -12e-12, 5e-12
    assert settle.step_error_pct(run, early, STEP, 100) == pytest.approx(12.0, abs=1e-9)
    assert settle.step_error_pct(run, late, STEP, 100) == pytest.approx(12.0, abs=1e-9)
    assert settle.step_error_pct(early, run, STEP, 100) == pytest.approx(12.0, abs=1e-9)


def test_only_the_compared_cycles_count():
    run, model = np.zeros(100), np.zeros(100)
    model[90] = 50e-12
    assert settle.step_error_pct(run, model, STEP, 90) == 0.0
    assert settle.step_error_pct(run, model, STEP, 91) == pytest.approx(50.0)


def test_a_short_or_broken_response_fails():
    with pytest.raises(settle.SettleError):
        settle.step_error_pct(np.zeros(50), np.zeros(100), STEP, 60)
    with pytest.raises(settle.SettleError):
        settle.step_error_pct(np.zeros(50), np.zeros(50), 0.0, 50)
    broken = np.zeros(50)
    broken[10] = np.nan
    with pytest.raises(settle.SettleError):
        settle.step_error_pct(broken, np.zeros(50), STEP, 50)


def test_response_is_taken_from_the_settled_value():
    errors = decay(200) + 20e-12
    response = settle.response(errors)
    assert response[0] == pytest.approx(STEP - decay(200)[-settle.SETTLED:].mean(), abs=1e-18)
    assert np.mean(response[-settle.SETTLED:]) == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(settle.SettleError):
        settle.response(errors[:settle.SETTLED])


# ----------------------------------------------------------------------------
# Edges and cycles
# ----------------------------------------------------------------------------

def test_phase_errors_of_known_waves():
    waves = settle.read_waves(CASES / "settle_waves.txt", ["ref", "div"])
    reference = settle.crossings(waves["time"], waves["ref"], 0.35)
    divider = settle.crossings(waves["time"], waves["div"], 0.35)
    errors = settle.cycle_errors(reference, divider)
    assert errors * 1e12 == pytest.approx([100.0, 40.0, -100.0], abs=1e-6)


def test_a_missing_divider_edge_is_a_slip():
    reference = np.array([1e-9, 5e-9, 9e-9, 13e-9])
    with pytest.raises(settle.SettleError, match="edge 2"):
        settle.cycle_errors(reference, np.array([1.1e-9, 5.1e-9, 13.1e-9]))


def test_an_extra_divider_edge_is_a_slip():
    reference = np.array([1e-9, 5e-9, 9e-9])
    with pytest.raises(settle.SettleError):
        settle.cycle_errors(reference, np.array([1.1e-9, 4.0e-9, 5.1e-9, 9.1e-9]))


def test_divider_counts_of_known_edges():
    clock = np.arange(1, 60) * 0.25e-9
    divider = np.array([14, 28, 44]) * 0.25e-9 + 40e-12
    assert settle.divider_counts(clock, divider) == [14, 16]


def test_modulator_steps_follow_the_words():
    words = [14, 14, 16, 13, 15]
    steps = settle.modulator_steps(words, frequency=1e9)
    assert steps * 1e9 == pytest.approx([0.0, -0.5, 1.0, -0.5, 0.0])


def test_the_source_starts_with_the_reset_word():
    source = settle.modulus_source()
    words = [source() for _ in range(9)]
    assert words[:5] == [14, 14, 16, 13, 15]
    assert np.mean(words[1:]) == pytest.approx(settle.RATIO, abs=0.2)


# ----------------------------------------------------------------------------
# Waveform files and logs
# ----------------------------------------------------------------------------

def test_a_missing_file_fails():
    with pytest.raises(settle.SettleError, match="was not written"):
        settle.read_waves(CASES / "settle_waves_none.txt", ["ref"])


def test_a_garbled_file_fails():
    with pytest.raises(settle.SettleError, match="not a number"):
        settle.read_waves(CASES / "settle_waves_garbled.txt", ["ref"])


def test_a_short_row_fails():
    with pytest.raises(settle.SettleError):
        settle.read_waves(CASES / "settle_waves_short_row.txt", ["ref"])


def test_a_missing_column_fails():
    with pytest.raises(settle.SettleError, match="no column for ck"):
        settle.read_waves(CASES / "settle_waves.txt", ["ref", "div", "ck"])


def test_an_aborted_run_fails_and_its_rollbacks_are_counted():
    text = (CASES / "settle_aborted.log").read_text()
    assert settle.count_messages(text, settle.ROLLBACK) == 2
    with pytest.raises(settle.SettleError, match="ngspice failed on settle"):
        settle.check_log(text, "settle")


def test_a_run_that_stops_early_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    settle.check_end(time, 2e-9, "run")
    with pytest.raises(settle.SettleError, match="before"):
        settle.check_end(time, 2.1e-9, "run")


# ----------------------------------------------------------------------------
# Lock point and parts
# ----------------------------------------------------------------------------

POINTS = [(0.2, 3.0e9), (0.325, 3.5e9), (0.45, 3.75e9)]


def test_lock_voltage_on_each_segment():
    assert settle.lock_voltage(POINTS, 3.25e9) == pytest.approx(0.2625, abs=1e-9)
    assert settle.lock_voltage(POINTS, 3.625e9) == pytest.approx(0.3875, abs=1e-9)
    assert settle.lock_voltage(POINTS, 2.9e9) == pytest.approx(0.175, abs=1e-9)


def test_gain_about_the_lock_point():
    assert settle.gain(POINTS, 0.25) == pytest.approx(4.0e9, rel=1e-9)
    assert settle.gain(POINTS, 0.325) == pytest.approx(3.0e9, rel=1e-9)


def test_band_in_use_is_the_nearest_in_either_order():
    assert settle.band_in_use({8: 3.80e9, 9: 3.64e9, 10: 3.49e9}) == 9
    assert settle.band_in_use({10: 3.62e9, 9: 3.80e9}) == 10
    with pytest.raises(settle.SettleError):
        settle.band_in_use({})


def test_predicted_band_from_coarse_codes():
    at_vmid = {0: 5.0e9, 8: 1 / (1 / 5.0e9 + 8 * 10e-12), 16: 1 / (1 / 5.0e9 + 16 * 10e-12)}
    assert settle.predicted_band(at_vmid, target=1 / (1 / 5.0e9 + 11 * 10e-12)) == 11
    with pytest.raises(settle.SettleError):
        settle.predicted_band({0: 3e9, 8: 4e9}, target=3.5e9)


def test_filter_parts_are_scaled_to_the_corner():
    parts = settle.filter_parts(CASES / "settle_filter.spice", 1.2, 0.8)
    assert parts["r1"] == pytest.approx(3240.0)
    assert parts["c1"] == pytest.approx(88e-12, rel=1e-9, abs=0)
    assert parts["c2"] == pytest.approx(2.24e-12, rel=1e-9, abs=0)
    assert parts["r3"] == pytest.approx(8880.0)
    assert parts["c3"] == pytest.approx(0.392e-12, rel=1e-9, abs=0)
    with pytest.raises(settle.SettleError, match="C2"):
        settle.filter_parts(CASES / "settle_filter_no_c2.spice", 1.0, 1.0)


def test_spice_numbers():
    assert settle.spice_number("2.7k") == pytest.approx(2700.0)
    assert settle.spice_number("1meg") == pytest.approx(1e6)
    assert settle.spice_number("0.49p") == pytest.approx(0.49e-12, rel=1e-9, abs=0)
    with pytest.raises(settle.SettleError):
        settle.spice_number("k2")


def test_reset_width_is_the_overlap_of_up_and_dn():
    time = np.linspace(0, 4e-9, 4001)
    up = np.where((time > 1.00e-9) & (time < 1.08e-9), 0.7, 0.0)
    dn = np.where((time > 1.03e-9) & (time < 1.09e-9), 0.7, 0.0)
    assert settle.reset_width(time, up, dn, 0.35, 3e-9) == pytest.approx(50e-12, abs=2e-12)
    assert settle.reset_width(time, dn, up, 0.35, 3e-9) == pytest.approx(50e-12, abs=2e-12)
    with pytest.raises(settle.SettleError):
        settle.reset_width(time, up, np.zeros_like(time), 0.35, 3e-9)


def test_plateau_frequency_of_known_edges():
    clock = 1e-9 + np.arange(20) * 0.25e-9
    assert settle.plateau_frequency(clock, 1e-9, 5e-9) == pytest.approx(4e9, rel=1e-9)
    with pytest.raises(settle.SettleError):
        settle.plateau_frequency(clock, 5.6e-9, 6.0e-9)


def test_input_capacitance_of_a_known_load():
    # 20 fF on a ramp of -0.25 V over the ramp span, with a coupling current at
    # the clock rate that whole cycles must cancel
    lead, hold = settle.RING_LEAD, settle.RING_HOLD
    time = np.linspace(0, lead + 4 * hold, 200001)
    ramp_start, ramp_stop = lead + 3 * hold, lead + 4 * hold - 0.1e-9
    vctrl = np.interp(time, [0, ramp_start, ramp_stop, time[-1]], [0.45, 0.45, 0.2, 0.2])
    period = 0.25e-9
    current = 20e-15 * np.gradient(vctrl, time) + 5e-6 * np.sin(2 * np.pi * time / period)
    clock = np.arange(period / 4, time[-1], period)
    found = settle.input_capacitance(time, clock, {"i(vset)": current, "vctrl": vctrl})
    assert found == pytest.approx(20e-15, rel=0.02, abs=0)


# ----------------------------------------------------------------------------
# Run length
# ----------------------------------------------------------------------------
# A phase of A*exp(-k*Tref/tau) + c has, after n cycles, a last block whose
# mean lies above c by the mean of A*exp(-k*Tref/tau) over k = n-10 .. n-1.
# That remainder is the largest of the three tested figures, so it sets n.

TAU = 200e-9


def exponential(amplitude, cycles=600, offset=20e-12):
    return offset + amplitude * np.exp(-np.arange(cycles) * settle.TREF / TAU)


def first_with_remainder_under(amplitude, limit):
    for cycles in range(settle.JUDGED + 1, 600):
        block = np.arange(cycles - settle.BLOCK, cycles)
        if amplitude * np.mean(np.exp(-block * settle.TREF / TAU)) <= limit:
            return cycles
    raise AssertionError("no count found")


@pytest.mark.parametrize("amplitude", [80e-12, -80e-12, 160e-12])
def test_run_length_of_an_exponential(amplitude):
    cycles, tail = settle.run_length(exponential(amplitude), TAU)
    assert cycles == first_with_remainder_under(abs(amplitude), settle.TAIL_SHARE * 5e-12)
    assert tail == pytest.approx(amplitude * np.exp(-(cycles + 0.5) * settle.TREF / TAU), rel=1e-6)


def test_twice_the_step_runs_tau_ln2_longer():
    short, _ = settle.run_length(exponential(80e-12), TAU)
    long, _ = settle.run_length(exponential(160e-12), TAU)
    assert (long - short) * settle.TREF == pytest.approx(TAU * np.log(2), abs=1.5 * settle.TREF)


def test_a_passing_stretch_shorter_than_the_hold_is_skipped():
    # flat from the start, so cycles 61 to 70 pass, then a bump fails them again
    phase = np.full(600, 20e-12)
    phase[70:80] += 30e-12
    found, _ = settle.run_length(phase, TAU)
    assert found > 80
    phase[70:80] = 20e-12
    assert settle.run_length(phase, TAU)[0] == settle.JUDGED + 1


def test_a_phase_that_never_settles_fails():
    ramp = np.arange(600) * 0.2e-12
    with pytest.raises(settle.SettleError, match="does not settle"):
        settle.run_length(ramp, TAU)


def test_settled_value_is_the_fitted_offset():
    assert settle.settled_value(exponential(80e-12, cycles=150), TAU) == pytest.approx(20e-12, rel=1e-6)
    assert settle.settled_value(exponential(-80e-12, cycles=150, offset=-7e-12), TAU) == pytest.approx(-7e-12,
                                                                                                     rel=1e-6)


# ----------------------------------------------------------------------------
# Slow mode and agreement from the settled value
# ----------------------------------------------------------------------------

FIGURES = {"icp_up": 40.1e-6, "icp_down": 40.3e-6, "reset_delay": 45e-12, "cin": 20e-15}
PARTS   = {"r1": 1.1e3, "c1": 270e-12, "c2": 7.2e-12, "r3": 2.9e3, "c3": 1.3e-12}
KVCO    = 5.0e9
VLOCK   = 0.33
FIRST   = 4.05e-9


def test_slow_mode_of_the_built_filter():
    tau = settle.slow_mode(FIGURES, PARTS, KVCO)
    assert 0.6 * 1.1e3 * 270e-12 < tau < 1.1e3 * 270e-12
    with pytest.raises(settle.SettleError, match="not stable"):
        settle.slow_mode(FIGURES, PARTS, 1e13)


def edge_waves(errors, cycles):
    """ref, div and ck of a run whose divider edges follow errors, each
    divider cycle holding its modulator word of evenly spaced ck edges."""
    reference = FIRST + np.arange(cycles + 1) * settle.TREF
    divider = reference[:cycles] + errors[:cycles]
    source = settle.modulus_source()
    words = [source() for _ in range(cycles)]
    clock = np.concatenate([start + (np.arange(words[number + 1]) + 0.5) * (end - start) / words[number + 1]
                            for number, (start, end) in enumerate(zip(divider, divider[1:]))])
    waves = {}
    for name, edges in (("ref", reference), ("div", divider), ("ck", clock)):
        times = np.concatenate([edges - 2e-12, edges + 2e-12, edges + 40e-12, edges + 44e-12])
        levels = np.concatenate([np.zeros_like(edges), np.full_like(edges, 0.7), np.full_like(edges, 0.7),
                                 np.zeros_like(edges)])
        order = np.argsort(times)
        waves[name] = (times[order], levels[order])
    grid = np.unique(np.concatenate([[0.0]] + [times for times, _ in waves.values()]))
    found = {name: np.interp(grid, times, levels) for name, (times, levels) in waves.items()}
    found["time"] = grid
    return found


@pytest.mark.parametrize("shift", [0.0, 7e-12])
def test_a_settled_run_agrees_from_its_fitted_offset(shift):
    cycles = 200
    errors = settle.model_errors(FIGURES, PARTS, KVCO, VLOCK, 100e-12, cycles)[:cycles] + shift
    tau = settle.slow_mode(FIGURES, PARTS, KVCO)
    found = settle.agreement(edge_waves(errors, cycles), 0.7, FIGURES, PARTS, KVCO, VLOCK, tau=tau)
    assert found.compared == cycles
    assert found.step_error_pct < 0.3
    assert found.step == pytest.approx(found.run[0])
    assert 70e-12 < found.step < 105e-12


def test_a_tail_that_the_model_lacks_is_caught():
    # 10 ps of extra slow tail is kept by the fitted offset and hidden by the last 40 cycles
    cycles = 200
    tau = settle.slow_mode(FIGURES, PARTS, KVCO)
    errors = settle.model_errors(FIGURES, PARTS, KVCO, VLOCK, 100e-12, cycles)[:cycles]
    errors = errors + 10e-12 * np.exp(-(np.arange(cycles) - cycles) * settle.TREF / tau)
    fitted = settle.agreement(edge_waves(errors, cycles), 0.7, FIGURES, PARTS, KVCO, VLOCK, tau=tau)
    plain = settle.agreement(edge_waves(errors, cycles), 0.7, FIGURES, PARTS, KVCO, VLOCK)
    assert fitted.run[-1] == pytest.approx(10e-12, abs=1.5e-12)
    assert abs(plain.run[-1]) < 5e-12
    assert fitted.step_error_pct > 8


# ----------------------------------------------------------------------------
# Trim step
# ----------------------------------------------------------------------------
# Made-up edges: the divider carries the modulator's own steps, a static
# offset of -2 ps and, from cycle TRIM_LEAD on, a known bump.

def trim_edges(bump, cycles=200, offset=-2e-12):
    source = settle.modulus_source()
    words = [source() for _ in range(cycles + 1)]
    steps = settle.modulator_steps(words)
    reference = 4e-9 + np.arange(cycles + 1) * settle.TREF
    phase = np.full(cycles + 1, offset)
    phase[settle.TRIM_LEAD:settle.TRIM_LEAD + len(bump)] += bump
    return reference, reference + steps + phase


def test_trim_step_peak_is_taken_from_the_level_before_the_step():
    bump = np.concatenate((-10e-12 * np.ones(10), -25e-12 * np.ones(40)))
    reference, divider = trim_edges(bump)
    found = settle.trim_step_peak(reference, divider)
    assert found.base == pytest.approx(-2e-12, abs=1e-16)
    assert found.peak == pytest.approx(-25e-12, abs=1e-16)
    assert found.cycle == settle.TRIM_LEAD + 19


def test_trim_step_peak_averages_out_cycle_to_cycle_error():
    # +-6 ps alternating on a 10 ps bump: single cycles reach 16 ps, blocks 10 ps
    bump = -10e-12 + 6e-12 * (-1.0) ** np.arange(60)
    reference, divider = trim_edges(bump)
    assert settle.trim_step_peak(reference, divider).peak == pytest.approx(-10e-12, abs=1e-16)


def test_block_peak_of_a_short_or_garbled_row_fails():
    with pytest.raises(settle.SettleError):
        settle.block_peak(np.ones(5))
    with pytest.raises(settle.SettleError):
        settle.block_peak(np.array([1.0] * 20 + [float("nan")]))


@pytest.mark.parametrize("sign", [1, -1])
def test_trim_step_peak_keeps_the_larger_swing_of_either_sign(sign):
    bump = np.concatenate((sign * 10e-12 * np.ones(20), -sign * 18e-12 * np.ones(20)))
    reference, divider = trim_edges(bump)
    assert settle.trim_step_peak(reference, divider).peak == pytest.approx(-sign * 18e-12, abs=1e-16)


def test_trim_step_run_too_short_fails():
    reference, divider = trim_edges(np.zeros(1), cycles=settle.TRIM_LEAD)
    with pytest.raises(settle.SettleError):
        settle.trim_step_peak(reference, divider)


def test_trim_step_deck_holds_the_lagged_step():
    figures = {"cin": 2e-15, "divider_delay": 30e-12}
    deck = settle.settle_deck("tt", "/h", "/n", "/p.vvp", [(0.2, 3e9), (0.45, 4e9)], figures, 0.3, 1e-9, 2e-6,
                              2e-12, trim=(1.5e-3, 2e-6, 2.5e-7))
    assert "oscillator_trim.sp" in deck
    assert "settle_trim_oscillator cin=2e-15 shift=0.0015 tau=2e-06 start=2.5e-07" in deck
    plain = settle.settle_deck("tt", "/h", "/n", "/p.vvp", [(0.2, 3e9), (0.45, 4e9)], figures, 0.3, 1e-9, 2e-6,
                               2e-12)
    assert "oscillator.sp" in plain and "settle_oscillator cin=2e-15\n" in plain
