# ----------------------------------------------------------------------------
# test_divider.py    divider bench measurements
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches" / "divider.py")
divider = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider)

VDD = 0.7
STEP = 1e-12


def square(period, stop, rise=10e-12, delay=0.0):
    """A 0 to VDD square wave sampled every STEP, rising at delay + k * period."""
    time = np.arange(0.0, stop, STEP)
    phase = np.mod(time - delay, period)
    wave = np.clip(phase / rise, 0, 1) - np.clip((phase - period / 2) / rise, 0, 1)
    return time, VDD * wave


def chain(lengths, period=100e-12, lead=2.8):
    """Edge times of a divider that runs the given cycle lengths: clock edges,
    out edges and mclk edges lead input periods before each out edge."""
    starts = period * (10 + np.concatenate([[0], np.cumsum(lengths)]))
    clock = period * np.arange(1, 10 + sum(lengths) + 5)
    return clock, starts, starts - lead * period


# ----------------------------------------------------------------------------
# Edges and cycles
# ----------------------------------------------------------------------------

def test_crossings_of_a_known_wave():
    time, wave = square(200e-12, 1e-9, delay=50e-12)
    rises = divider.crossings(time, wave, VDD / 2)
    falls = divider.crossings(time, wave, VDD / 2, rising=False)
    assert rises[:3] == pytest.approx([55e-12, 255e-12, 455e-12], abs=0.1e-12)
    assert falls[:3] == pytest.approx([155e-12, 355e-12, 555e-12], abs=0.1e-12)


def test_cycle_lengths_count_input_edges():
    clock, out, _ = chain([16, 8, 31])
    assert divider.cycle_lengths(clock, out) == [16, 8, 31]


def test_cycle_lengths_see_a_halved_clock():
    clock, out, _ = chain([16, 16])
    assert divider.cycle_lengths(clock[::2], out) == [8, 8]


# ----------------------------------------------------------------------------
# Modulus sequence
# ----------------------------------------------------------------------------

def test_words_follow_mclk_loads():
    words = (16, 15, 9, 20)
    clock, out, mclk = chain([16, 15, 9, 20])
    expected = divider.expected_lengths(out, mclk[1:], words, release=0.0)
    assert expected == [None, 15, 9, 20]
    assert divider.sequence_errors(clock, out, mclk[1:], words, release=0.0) == 0


def test_machine_leaves_reset_at_the_first_out_edge_after_release():
    out = np.array([0.03e-9, 0.66e-9, 1.21e-9])
    assert divider.machine_release(out, 0.5e-9) == pytest.approx(0.66e-9)
    assert divider.machine_release(out, 0.7e-9) == pytest.approx(1.21e-9)
    assert divider.machine_release(out, 1.3e-9) == np.inf
    assert divider.machine_release([], 0.5e-9) == np.inf


def test_a_divider_that_stops_before_the_release_counts_every_word():
    clock, out, mclk = chain([8, 31, 8])
    released = divider.machine_release(out[:1], out[0] + 1e-12)
    assert divider.sequence_errors(clock, out[:1], mclk[:1], (8, 31, 8), released) == 2


def test_an_mclk_edge_at_the_release_is_not_a_load():
    # The first mclk edge comes just after the release ramp starts, as in a
    # top-rate trial at 14.55 GHz at ff, 125 C. It does not step the machine,
    # which leaves reset at the next edge of out.
    clock, out, mclk = chain([8, 31, 8, 8])
    release = mclk[0] - 0.1e-12
    released = divider.machine_release(out, release)
    assert released == out[0]
    assert divider.sequence_errors(clock, out, mclk, (8, 31, 8), released) == 0
    assert divider.sequence_errors(clock, out, mclk, (8, 31, 8), release) > 0


def test_a_cycle_of_the_wrong_length_counts():
    words = (16, 15, 9, 20)
    clock, out, mclk = chain([16, 15, 10, 20])
    assert divider.sequence_errors(clock, out, mclk[1:], words, release=0.0) == 1


def test_swapped_words_count_twice():
    words = (16, 9, 15, 20)
    clock, out, mclk = chain([16, 15, 9, 20])
    assert divider.sequence_errors(clock, out, mclk[1:], words, release=0.0) == 2


def test_loads_before_release_are_ignored():
    words = (16, 15, 9, 20)
    clock, out, mclk = chain([16, 15, 9, 20])
    release = mclk[1] + 1e-12
    assert divider.expected_lengths(out, mclk, words, release) == [None, None, 15, 9]


def test_a_stopped_divider_counts_every_word():
    words = (16, 15, 9, 20)
    clock, out, mclk = chain([16])
    assert divider.sequence_errors(clock, out[:1], mclk[:1], words, release=0.0) == 3


def test_mclk_lead_is_the_least():
    clock, out, mclk = chain([16, 15, 9])
    mclk[2] -= 30e-12
    assert divider.mclk_lead(mclk, out, release=0.0) == pytest.approx(280e-12, abs=1e-15)
    mclk[2] += 60e-12
    assert divider.mclk_lead(mclk, out, release=0.0) == pytest.approx(250e-12, abs=1e-15)


def test_program_edges_take_the_extremes_in_either_order():
    time = np.arange(0.0, 4e-9, STEP)
    mclk = np.array([1e-9, 2e-9, 3e-9])
    out = mclk + 280e-12
    early = VDD * ((time > 1.03e-9) & (time < 3.2e-9))
    late = VDD * ((time > 2.15e-9) & (time < 3.03e-9))
    for waves in ([early, late], [late, early]):
        first, last, slack = divider.program_edges(time, waves, mclk, out, VDD / 2, release=0.0)
        assert first == pytest.approx(30e-12, abs=1.5e-12)
        assert last == pytest.approx(200e-12, abs=1.5e-12)
        assert slack == pytest.approx(80e-12, abs=1.5e-12)


def test_program_edges_without_a_change_fail():
    time = np.arange(0.0, 1e-9, STEP)
    with pytest.raises(divider.BenchError):
        divider.program_edges(time, [np.zeros_like(time)], [0.2e-9], [0.5e-9], VDD / 2, release=0.0)


# ----------------------------------------------------------------------------
# Runts on mclk
# ----------------------------------------------------------------------------

def logic_clock(edges, stop, width=0.8e-9, rise=10e-12):
    """mclk sampled every STEP: a VDD pulse of the given width at each edge,
    with linear edges of the given 0 to 100% rise."""
    time = np.arange(0.0, stop, STEP)
    wave = np.zeros_like(time)
    for edge in edges:
        wave += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - width) / rise + 0.5, 0, 1)
    return time, VDD * wave


def bump(time, centre, peak, width=50e-12):
    """A triangle of the given peak and base width."""
    return peak * np.clip(1 - np.abs(time - centre) / (width / 2), 0, None)


OUT = 1e-9 + 1.4e-9 * np.arange(6)
MCLK = OUT[1:] - 0.78e-9


def test_a_clean_logic_clock_has_no_runts():
    time, wave = logic_clock(MCLK, 8.5e-9)
    assert divider.mclk_runts(time, wave, VDD, OUT, start=0.5e-9) == 0


@pytest.mark.parametrize("peak", [0.2, 0.33, 0.45])
def test_a_runt_counts_whatever_its_height(peak):
    time, wave = logic_clock(MCLK, 8.5e-9)
    wave += bump(time, OUT[2] + 0.3e-9, peak)
    assert divider.mclk_runts(time, wave, VDD, OUT, start=0.5e-9) == 1


def test_a_bump_under_a_quarter_of_the_supply_is_not_a_runt():
    time, wave = logic_clock(MCLK, 8.5e-9)
    wave += bump(time, OUT[2] + 0.3e-9, 0.15)
    assert divider.mclk_runts(time, wave, VDD, OUT, start=0.5e-9) == 0


def test_an_extra_edge_counts():
    edges = np.sort(np.append(MCLK, OUT[2] + 0.1e-9))
    time, wave = logic_clock(edges, 8.5e-9, width=0.3e-9)
    assert divider.mclk_runts(time, wave, VDD, OUT, start=0.5e-9) == 1


def test_a_missing_edge_counts():
    time, wave = logic_clock(np.delete(MCLK, 2), 8.5e-9)
    assert divider.mclk_runts(time, wave, VDD, OUT, start=0.5e-9) == 1


def test_a_slow_edge_is_a_runt_and_leaves_its_cycle_without_an_edge():
    time, wave = logic_clock(MCLK, 8.5e-9)
    slow_time, slow_wave = logic_clock([MCLK[2]], 8.5e-9, rise=150e-12)
    window = np.abs(time - MCLK[2]) < 0.4e-9
    wave[window] = slow_wave[window]
    assert divider.mclk_runts(time, wave, VDD, OUT, start=0.5e-9) == 2


def test_a_pulse_cut_off_by_the_end_of_the_run_is_clean():
    time, wave = logic_clock(MCLK, MCLK[-1] + 0.3e-9)
    excursion = divider.excursions(time, wave, VDD / 4)[-1]
    assert excursion[1] == pytest.approx(time[-1])
    assert divider.mclk_runts(time, wave, VDD, OUT, start=0.5e-9) == 0


def test_runts_before_start_are_ignored():
    time, wave = logic_clock(MCLK, 8.5e-9)
    wave += bump(time, OUT[0] + 0.3e-9, 0.45)
    assert divider.mclk_runts(time, wave, VDD, OUT, start=OUT[0] + 0.5e-9) == 0
    assert divider.mclk_runts(time, wave, VDD, OUT, start=0.5e-9) == 1


def test_runts_of_unequal_rows_fail():
    time, wave = logic_clock(MCLK, 8.5e-9)
    with pytest.raises(divider.BenchError):
        divider.mclk_runts(time, wave[:-1], VDD, OUT, start=0.5e-9)


def test_runts_without_two_edges_of_out_fail():
    time, wave = logic_clock(MCLK, 8.5e-9)
    with pytest.raises(divider.BenchError):
        divider.mclk_runts(time, wave, VDD, OUT[:1], start=0.5e-9)


# ----------------------------------------------------------------------------
# Band of the ring-clocked sequence
# ----------------------------------------------------------------------------

def ring_model(fastest=7.6, ratio=0.955):
    return lambda code: fastest * ratio ** code


@pytest.mark.parametrize("target", [3.5, 3.3, 3.62, 5.0, 2.4])
def test_band_choice_is_the_nearest_band(target):
    ring = ring_model()
    code, found = divider.band_choice(ring, target)
    assert code == min(range(32), key=lambda band: abs(np.log(ring(band) / target)))
    assert len(found) <= 7


def test_band_choice_takes_the_nearer_neighbour_either_way():
    table = {code: 8.0 - 0.2 * code for code in range(32)}
    assert divider.band_choice(table.get, 3.55)[0] == 22
    assert divider.band_choice(table.get, 3.45)[0] == 23
    assert divider.band_choice(table.get, 3.39)[0] == 23
    assert divider.band_choice(table.get, 3.25)[0] == 24


def test_band_choice_follows_the_ring_not_a_table():
    slow, fast = ring_model(5.0), ring_model(10.0)
    assert divider.band_choice(slow)[0] < divider.band_choice(fast)[0]
    assert abs(np.log(slow(divider.band_choice(slow)[0]) / 3.5)) < np.log(1 / 0.955) / 2 + 1e-9


def test_band_choice_beyond_the_range_takes_an_end():
    assert divider.band_choice(lambda code: 3.0 - 0.01 * code)[0] == 0
    assert divider.band_choice(lambda code: 9.0 - 0.01 * code)[0] == 31


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_band_choice_of_a_bad_frequency_fails(value):
    with pytest.raises(divider.BenchError):
        divider.band_choice(lambda code: value)


def test_scan_frequency_of_a_known_wave():
    time, wave = square(1 / 3.5e9, 3e-9, delay=5e-12)
    assert divider.scan_ghz(time, wave, VDD / 2) == pytest.approx(3.5, rel=1e-3)
    time, wave = square(1 / 1.75e9, 3e-9, delay=5e-12)
    assert divider.scan_ghz(time, wave, VDD / 2) == pytest.approx(1.75, rel=1e-3)


def test_scan_frequency_with_too_few_edges_fails():
    time, wave = square(1 / 1.2e9, 3e-9)
    with pytest.raises(divider.BenchError):
        divider.scan_ghz(time, wave, VDD / 2)


# ----------------------------------------------------------------------------
# Ring frequency, power and margin
# ----------------------------------------------------------------------------

def test_frequency_of_a_known_wave():
    time, wave = square(1 / 6.25e9, 6e-9)
    assert divider.frequency_ghz(time, wave, VDD / 2, 1e-9, 6e-9) == pytest.approx(6.25, rel=1e-3)


def test_frequency_still_moving_fails():
    time = np.arange(0.0, 6e-9, STEP)
    phase = 5e9 * time + 0.25e18 * time ** 2
    wave = VDD * (np.mod(phase, 1.0) < 0.5)
    with pytest.raises(divider.BenchError):
        divider.frequency_ghz(time, wave, VDD / 2, 1e-9, 6e-9)


def test_frequency_with_too_few_edges_fails():
    time, wave = square(1e-9, 6e-9)
    with pytest.raises(divider.BenchError):
        divider.frequency_ghz(time, wave, VDD / 2, 1e-9, 6e-9)


def test_power_of_a_known_current():
    time = np.arange(0.0, 10e-9, STEP)
    current = np.where(time > 2e-9, -20e-6, -500e-6)
    out = np.array([1e-9, 4e-9, 7e-9, 10e-9 - STEP])
    assert divider.power_uw(time, current, out, 2, VDD) == pytest.approx(14.0, rel=1e-3)


def test_power_into_the_supply_fails():
    time = np.arange(0.0, 10e-9, STEP)
    with pytest.raises(divider.BenchError):
        divider.power_uw(time, np.full_like(time, 20e-6), [1e-9, 4e-9, 7e-9], 2, VDD)


def test_power_with_too_few_cycles_fails():
    time = np.arange(0.0, 10e-9, STEP)
    with pytest.raises(divider.BenchError):
        divider.power_uw(time, np.full_like(time, -20e-6), [1e-9, 4e-9], 2, VDD)


def test_margin_has_the_right_sign():
    assert divider.margin_pct(7.5, 6.0) == pytest.approx(25.0)
    assert divider.margin_pct(6.0, 7.5) == pytest.approx(-20.0)


# ----------------------------------------------------------------------------
# Top rate search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start", [4.0, 7.0, 9.0, 20.0])
def test_top_rate_brackets_the_limit(start):
    top, trials = divider.top_rate(lambda ghz: ghz <= 7.3, start)
    assert 7.3 / 1.02 <= top <= 7.3
    assert all(passed == (ghz <= 7.3) for ghz, passed in trials.items())


def test_top_rate_from_a_close_start_takes_three_trials():
    top, trials = divider.top_rate(lambda ghz: ghz <= 7.3, 7.2)
    assert 7.3 / 1.02 <= top <= 7.3
    assert len(trials) == 3


def test_top_rate_gives_up_after_its_trials():
    with pytest.raises(divider.BenchError):
        divider.top_rate(lambda ghz: True, 5.0, trials=6)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def expanded(text, folder=divider.DECKS):
    """A run deck with the decks of benches/divider that it includes written in."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".include"] and (folder / words[1]).resolve().parent == divider.DECKS:
            path = folder / words[1]
            lines += expanded(path.read_text(), path.parent).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines)


def deck_text(kind, folder):
    if kind == "words":
        text = divider.words_deck("", folder, "deck", 3.6, (16, 15), 500e-12, 1e-12, 10e-9)
    elif kind == "power":
        text = divider.power_deck("", "deck", 4.0, 10e-9)
    else:
        text = divider.ring_words_deck("", folder, "deck", 9, (16, 15), 10e-9)
    return expanded(text)


def deck_lines(text, model):
    return [line for line in text.splitlines() if line.startswith("x") and line.split()[-1] == model]


@pytest.mark.parametrize("kind", ["words", "power", "ring_words"])
def test_outputs_carry_their_next_stages(tmp_path, kind):
    text = deck_text(kind, tmp_path)
    pfd = deck_lines(text, "fujor_pfd")
    assert len(pfd) == 1 and pfd[0].split()[2] == "out"
    tree = deck_lines(text, "BUFx2_ASAP7_75t_R")
    assert [line.split()[3] for line in tree] == ["mclk"]
    assert "ctree tree 0 {20f*wirescale}" in text


@pytest.mark.parametrize("kind", ["words", "ring_words"])
def test_bits_come_from_kit_inverters_through_a_resistance(tmp_path, kind):
    text = deck_text(kind, tmp_path)
    for bit in range(5):
        assert f"rbit{bit} pb{bit} pr{bit} 1k" in text
        assert f"xbit{bit} 0 vdd pr{bit} p{bit} INVx2_ASAP7_75t_R" in text


def test_power_deck_ties_its_modulus():
    ties = deck_lines(deck_text("power", None), "TIEHIx1_ASAP7_75t_R")
    high = sum(1 << int(line.split()[3][1:]) for line in ties if line.split()[2] == "vdd_divider")
    assert high == divider.POWER_MODULUS


@pytest.mark.parametrize("kind", ["words", "ring_words"])
def test_word_machine_leaves_reset_on_out(tmp_path, kind):
    lines = deck_text(kind, tmp_path).splitlines()
    assert "aprogram_in [mclk out 0 release_source] [mclk_d out_d zero_d release_d] program_in" in lines
    assert "aprogram_sync release_d out_d null null reset_d null program_sync" in lines
    machines = [line for line in lines if line.startswith(("aprogram_late", "aprogram_early"))]
    assert len(machines) == 2 and all(line.split()[3] == "reset_d" for line in machines)
    # XSPICE gates take 1 ns on their outputs unless told otherwise
    model = next(line for line in lines if line.startswith(".model program_sync"))
    assert "rise_delay=1p" in model and "fall_delay=1p" in model and "ic=1" in model


def test_ring_words_deck_ties_the_band_code(tmp_path):
    lines = deck_text("ring_words", tmp_path).splitlines()
    code = sum(1 << bit for bit in range(5) if f"xband{bit} 0 vdd band{bit} TIEHIx1_ASAP7_75t_R" in lines)
    assert code == 9
    assert all(any(line.startswith(f"xband{bit} ") for line in lines) for bit in range(5))


def test_ring_decks_drive_vctrl_through_r3():
    fastest = expanded(divider.ring_deck("", "deck", 5e-9)).splitlines()
    scan = expanded(divider.scan_deck("", "deck", 13, 3e-9)).splitlines()
    words = expanded(divider.ring_words_deck("", Path("/tmp"), "deck", 9, (16, 15), 10e-9)).splitlines()
    assert "rcontrol vdd vctrl {2.9k*rscale}" in fastest
    assert f"vcontrol control_source 0 {divider.RING_CONTROL}" in scan
    assert "rcontrol control_source vctrl {2.9k*rscale}" in scan
    assert "rcontrol control_source vctrl {2.9k*rscale}" in words
    for lines, code in ((fastest, 0), (scan, 13)):
        high = sum(1 << bit for bit in range(5) if f"xband{bit} 0 vdd band{bit} TIEHIx1_ASAP7_75t_R" in lines)
        assert high == code
        assert sum(1 for line in lines if line.startswith("xband")) == 5
        assert sum(1 for line in lines if line.startswith("rcontrol")) == 1


def test_words_deck_values_and_word_table(tmp_path):
    text = divider.words_deck("", tmp_path, "deck", 3.6, (16, 15), 500e-12, 1e-12, 12.5e-9)
    assert ".param clock_high=1.18889e-10 clock_period=2.77778e-10 release=5e-10 release_end=5.1e-10 " \
           "late_delay=5e-10 early_delay=1e-12" in text.splitlines()
    assert "set stop = 1.25e-08" in text and "set maxstep = 4p" in text and "set data = deck.txt" in text
    assert (tmp_path / "words.states").read_text() == divider.state_table((16, 15))
    assert "tran 1p $stop 0 $maxstep uic" in expanded(text)
