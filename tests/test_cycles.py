# ----------------------------------------------------------------------------
# test_cycles.py    ten-cycle bench measurements
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("cycles_bench", ROOT / "benches" / "cycles.py")
cycles = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cycles)

VDD = 0.7
PERIOD = 4e-9
KVCO = 2e9


def ripple(amplitude, periods=10, step=2e-12, drift=0.0, harmonic=0.0, phase=0.3):
    """A control voltage with a reference-rate ripple, its second harmonic and a straight drift."""
    time = np.arange(0.0, periods * PERIOD + step / 2, step)
    omega = 2 * np.pi / PERIOD
    wave = (0.33 + amplitude * np.sin(omega * time + phase) + harmonic * np.sin(2 * omega * time)
            + drift * time / (periods * PERIOD))
    return time, wave


def divider_chain(lengths, clock_period=250e-12, lead=3):
    """Clock edges and divider edges of a divider that runs the given cycle lengths."""
    clock = clock_period * np.arange(1, lead + sum(lengths) + 4)
    divider = clock_period * (lead + np.concatenate([[0], np.cumsum(lengths)]))
    return clock, divider


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def test_spur_of_a_known_ripple():
    time, wave = ripple(1e-3, drift=2e-4, harmonic=0.5e-3)
    amplitude = cycles.tone_amplitude(time, wave, 2 * PERIOD, 10 * PERIOD, 8)
    expected = 20 * math.log10(KVCO * 1e-3 / (2 * 250e6))
    assert amplitude == pytest.approx(1e-3, rel=0.01)
    assert cycles.spur_dbc(amplitude, KVCO) == pytest.approx(expected, abs=0.2)


def test_spur_sees_a_doubled_ripple():
    time, wave = ripple(2e-3)
    amplitude = cycles.tone_amplitude(time, wave, 2 * PERIOD, 10 * PERIOD, 8)
    doubled = cycles.spur_dbc(amplitude, KVCO)
    assert doubled == pytest.approx(20 * math.log10(KVCO * 1e-3 / (2 * 250e6)) + 6.02, abs=0.2)


def test_spur_is_not_the_harmonic():
    time, wave = ripple(0.0, harmonic=1e-3)
    assert cycles.tone_amplitude(time, wave, 0.0, 8 * PERIOD, 8) < 1e-6


def test_spur_needs_whole_periods_inside_the_run():
    time, wave = ripple(1e-3, periods=4)
    with pytest.raises(cycles.BenchError):
        cycles.tone_amplitude(time, wave, 0.0, 8 * PERIOD, 8)
    with pytest.raises(cycles.BenchError):
        cycles.tone_amplitude(time, wave, 0.0, PERIOD, 1)


def test_spur_without_ripple_fails():
    with pytest.raises(cycles.BenchError):
        cycles.spur_dbc(0.0, KVCO)


# ----------------------------------------------------------------------------
# Divider cycles
# ----------------------------------------------------------------------------

def test_counts_match_their_words():
    words = [15, 18, 15, 16, 16, 12, 19]
    clock, divider = divider_chain(words)
    found = cycles.divider_cycles(clock, divider, words)
    assert [counted for counted, _ in found] == words
    assert cycles.count_errors(found) == 0


def test_a_missed_clock_edge_is_one_error():
    words = [15, 18, 15, 16, 16]
    clock, divider = divider_chain(words)
    clock = np.delete(clock, 3 + 15 + 4)
    assert cycles.count_errors(cycles.divider_cycles(clock, divider, words)) == 1


def test_swapped_words_are_two_errors():
    words = [15, 18, 15, 16, 16]
    clock, divider = divider_chain(words)
    assert cycles.count_errors(cycles.divider_cycles(clock, divider, [18, 15, 15, 16, 16])) == 2


def test_too_few_words_fail():
    clock, divider = divider_chain([15, 16, 17])
    with pytest.raises(cycles.BenchError):
        cycles.divider_cycles(clock, divider, [15, 16])


def test_word_read_from_the_bits():
    time = np.array([0.0, 1e-9])
    bits = [np.full(2, VDD * ((18 >> bit) & 1)) for bit in range(5)]
    assert cycles.word_at(time, bits, VDD / 2, 0.5e-9) == 18


def test_word_with_a_bit_mid_swing_fails():
    time = np.array([0.0, 1e-9])
    bits = [np.zeros(2) for _ in range(5)]
    bits[4] = np.array([0.0, VDD])
    with pytest.raises(cycles.BenchError):
        cycles.word_at(time, bits, VDD / 2, 0.5e-9)


def test_words_found_in_the_modulator_sequence():
    expected = [15, 18, 15, 16, 16, 16, 16, 16]
    assert cycles.find_in_sequence([15, 16, 16], expected) == 2
    assert cycles.find_in_sequence([16, 15], expected) is None


def test_divider_edge_paired_with_the_reference():
    assert cycles.pair_edge(10e-9, np.array([6.3e-9, 10.2e-9, 14.1e-9]), PERIOD) == 1
    with pytest.raises(cycles.BenchError):
        cycles.pair_edge(10e-9, np.array([5e-9, 10.2e-9, 11.5e-9]), PERIOD)


# ----------------------------------------------------------------------------
# Sign of the correction
# ----------------------------------------------------------------------------

LOCKED = (20e-12, 0.3366)
LATE = (420e-12, 0.3378)
EARLY = (-380e-12, 0.3354)


def test_right_signs_give_no_error():
    assert cycles.sign_errors(LOCKED, LATE, EARLY) == 0


def test_swapped_runs_give_two_errors():
    assert cycles.sign_errors(LOCKED, EARLY, LATE) == 2


def test_one_wrong_measure_is_one_error():
    assert cycles.sign_errors(LOCKED, (LATE[0], 0.3360), EARLY) == 1
    assert cycles.sign_errors(LOCKED, LATE, (25e-12, EARLY[1])) == 1


def test_no_correction_is_wrong():
    assert cycles.sign_errors(LOCKED, LOCKED, LOCKED) == 2


def test_pulse_widths_of_known_pulses():
    time = np.arange(0.0, 10e-9, 1e-12)
    wave = np.where(((time > 1e-9) & (time < 1.3e-9)) | ((time > 5e-9) & (time < 5.05e-9)), VDD, 0.0)
    widths = cycles.pulse_widths(time, wave, VDD / 2, 0.0, 9e-9)
    assert widths == pytest.approx([0.3e-9, 0.05e-9], abs=2e-12)
    assert len(cycles.pulse_widths(time, wave, VDD / 2, 2e-9, 9e-9)) == 1


def test_pulse_left_open_fails():
    time = np.arange(0.0, 2e-9, 1e-12)
    wave = np.where(time > 1e-9, VDD, 0.0)
    with pytest.raises(cycles.BenchError):
        cycles.pulse_widths(time, wave, VDD / 2, 0.0, 2e-9)


# ----------------------------------------------------------------------------
# Power and ring tuning
# ----------------------------------------------------------------------------

def test_power_of_a_known_current():
    time = np.linspace(0.0, 40e-9, 4001)
    current = -0.5e-3 - 0.2e-3 * np.sin(2 * np.pi * time / PERIOD)
    bits = np.full_like(time, -0.01e-3)
    assert cycles.power_mw(time, [current, bits], VDD, 8e-9, 40e-9) == pytest.approx(0.51 * VDD, rel=1e-3)


def test_power_taken_in_fails():
    time = np.linspace(0.0, 40e-9, 401)
    with pytest.raises(cycles.BenchError):
        cycles.power_mw(time, [np.full_like(time, 1e-3)], VDD, 0.0, 40e-9)


def test_band_search_keeps_the_nearer_code():
    def ring(code):
        return 6e9 / (1 + 0.06 * code)

    code, searched = cycles.band_search(ring, target=4.0e9)
    assert code == 8
    assert len(searched) <= 6
    code, _ = cycles.band_search(ring, target=ring(8) * 0.999)
    assert code == 8
    code, _ = cycles.band_search(ring, target=ring(9) * 1.001)
    assert code == 9


def test_band_search_fails_above_the_fastest_band():
    with pytest.raises(cycles.BenchError):
        cycles.band_search(lambda code: 3.5e9 - 1e7 * code, target=4.0e9)


def test_control_solved_on_a_known_curve():
    controls = [0.25, 0.325, 0.40]
    frequencies = [3.8e9 + 2.2e9 * (v - 0.25) - 1e9 * (v - 0.25) ** 2 for v in controls]
    target = 3.8e9 + 2.2e9 * 0.09 - 1e9 * 0.09 ** 2
    assert cycles.solve_control(controls, frequencies, target) == pytest.approx(0.34, abs=1e-6)


def test_control_outside_the_window_fails():
    with pytest.raises(cycles.BenchError):
        cycles.solve_control([0.25, 0.325, 0.40], [3.0e9, 3.1e9, 3.2e9], 4.0e9)


def test_line_fit_gives_gain_and_control():
    control, gain = cycles.fit_line([0.33, 0.34, 0.35], [3.978e9, 3.999e9, 4.020e9], 3.999e9)
    assert control == pytest.approx(0.34, abs=1e-6)
    assert gain == pytest.approx(2.1e9, rel=1e-6)
    with pytest.raises(cycles.BenchError):
        cycles.fit_line([0.33, 0.34, 0.35], [4.02e9, 4.0e9, 3.98e9], 3.999e9)


# ----------------------------------------------------------------------------
# Files and logs
# ----------------------------------------------------------------------------

def test_waveforms_read_by_name():
    waves = cycles.read_waves(CASES / "cycles_waves.txt", ["v(ref)", "i(vpll)"])
    assert waves["time"][-1] == pytest.approx(3e-12, rel=1e-9, abs=0)
    assert waves["i(vpll)"][1] == pytest.approx(-6.1e-4)


def test_garbled_waveforms_fail():
    with pytest.raises(cycles.BenchError, match="not a number"):
        cycles.read_waves(CASES / "cycles_garbled.txt", ["v(ref)"])


def test_missing_waveforms_fail():
    with pytest.raises(cycles.BenchError, match="was not written"):
        cycles.read_waves(CASES / "cycles_absent.txt", ["v(ref)"])
    with pytest.raises(cycles.BenchError, match="no column"):
        cycles.read_waves(CASES / "cycles_waves.txt", ["v(vctrl)"])


def test_short_run_fails():
    waves = cycles.read_waves(CASES / "cycles_waves.txt", ["v(ref)"])
    with pytest.raises(cycles.BenchError, match="before"):
        cycles.check_end(waves, 40e-9, "locked")


def test_aborted_run_fails_whatever_its_exit_code():
    text = (CASES / "cycles_aborted.log").read_text()
    with pytest.raises(cycles.BenchError, match="Timestep too small"):
        cycles.check_log(text, 0)


def test_roll_backs_counted():
    text = (CASES / "cycles_rollback.log").read_text()
    assert cycles.check_log(text, 0) == 2
    with pytest.raises(cycles.BenchError, match="exit code 1"):
        cycles.check_log(text, 1)


# ----------------------------------------------------------------------------
# Start at the lock point
# ----------------------------------------------------------------------------
# At L = 15, K = 255 a cycle of 16 oscillator periods moves the next divider
# edge later by (16 - ratio) periods, and one of 15 earlier by (ratio - 15).

RATIO = 15 + 255 / 256


def modulated_errors(counts, loop):
    """Divider-less-reference errors of edges that carry the modulator's steps on top of loop."""
    steps = np.concatenate(([0.0], np.cumsum(np.array(counts) - RATIO))) * PERIOD / RATIO
    return np.asarray(loop) + steps


def test_loop_phase_takes_out_the_modulator_steps():
    counts = [16, 15, 18, 16, 16, 16, 16, 16, 16, 16]
    loop = np.full(11, 3e-12)
    errors = modulated_errors(counts, loop)
    assert np.ptp(errors) > 200e-12
    assert cycles.loop_phase(errors, counts) == pytest.approx(loop, abs=1e-18)


def test_loop_phase_with_a_count_off_by_one_moves_by_one_period():
    counts = [16] * 10
    errors = modulated_errors(counts, np.zeros(11))
    wrong = cycles.loop_phase(errors, [16] * 4 + [17] + [16] * 5)
    assert wrong[5:] == pytest.approx(-PERIOD / RATIO, rel=1e-9)
    assert wrong[:5] == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("slope", [0.5e-12, -0.5e-12])
def test_half_drift_of_a_ramp(slope):
    # the halves of ten cycles lie five cycles apart
    assert cycles.half_drift(slope * np.arange(10)) == pytest.approx(5 * slope, rel=1e-9)


def test_half_drift_weighs_the_halves_in_order():
    assert cycles.half_drift([0, 0, 0, 1, 1, 1]) == pytest.approx(1.0)
    assert cycles.half_drift([1, 1, 1, 0, 0, 0]) == pytest.approx(-1.0)


def test_drift_of_bad_input_fails():
    with pytest.raises(cycles.BenchError):
        cycles.half_drift([1.0, np.nan, 2.0, 3.0])
    with pytest.raises(cycles.BenchError):
        cycles.half_drift([1.0, 2.0, 3.0])
    with pytest.raises(cycles.BenchError):
        cycles.loop_phase(np.zeros(11), [16] * 9)
