# ----------------------------------------------------------------------------
# test_noise.py    ring sensitivity, noise sources and jitter estimate
# ----------------------------------------------------------------------------

import importlib.util
import math
from functools import partial
from pathlib import Path

import numpy as np
import pytest

from model import noise as model
from model.loop import Filter, Loop, closed_loop

# Densities here are far below approx's default absolute tolerance of 1e-12.
approx = partial(pytest.approx, rel=1e-6, abs=0)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CARRIER   = 3.5e9
PHASES    = np.arange(16) / 16
POINTS    = [1e4, 1e5, 1e6, 1e7, 1e8]
AMPLITUDE = 2.0e14
WHITE     = 1e-24
FLICKER   = 1e-18


def loop():
    network = Filter(2.7e3, 110e-12, 2.8e-12, 7.4e3, 0.49e-12, 20e-15)
    return Loop(network, 42.6e-6, 1.9e9, 14.0117, 250e6, 50e-12)


def cosine_isf(nodes=1, scale=AMPLITUDE):
    kicks = [(node, x, scale * math.cos(2 * math.pi * x)) for node in range(1, nodes + 1) for x in PHASES]
    return model.sensitivity(kicks, PHASES, [10e-15] * nodes, [0.66] * nodes)


RING_POINTS = POINTS + [n * CARRIER for n in range(1, len(PHASES) // 2 + 1)]


def flat(nodes, white, flicker):
    """White density and a flicker density of flicker/f at every point of the grid."""
    return [(node, x, [white] * len(RING_POINTS), [flicker / f for f in RING_POINTS]) for node in nodes for x in PHASES]


def ring_free(isf, sources, f):
    return model.ring_free(isf, sources, RING_POINTS, f, CARRIER)


# ----------------------------------------------------------------------------
# Ring sensitivity
# ----------------------------------------------------------------------------

def test_gamma_of_a_cosine():
    isf = cosine_isf()
    q_max = 10e-15 * 0.66
    assert isf.q_max[0] == approx(q_max)
    assert isf.gamma_rms[0] == approx(AMPLITUDE * q_max / math.sqrt(2), rel=1e-9)
    assert abs(isf.gamma_dc[0]) < 1e-9 * AMPLITUDE * q_max


def test_sensitivity_interpolates_around_the_cycle():
    kicks = [(1, x, 1.0 + x) for x in (0.1, 0.4, 0.6, 0.9)]
    isf = model.sensitivity(kicks, [0.0, 0.5, 0.95], [1e-15], [0.7])

    # 0.0 lies between 0.9 (1.9) and 1.1 (1.1) across the wrap
    assert isf.h[0] == approx([1.5, 1.5, 1.7])


@pytest.mark.parametrize("kicks, message", [
    ([(1, x, 1.0) for x in (0.1, 0.2, 0.3)], "at least 4"),
    ([(1, x, 1.0) for x in (0.1, 0.2, 0.2, 0.3)], "repeat"),
    ([(1, x, float("nan")) for x in (0.1, 0.2, 0.3, 0.4)], "not finite"),
])
def test_bad_kicks_fail(kicks, message):
    with pytest.raises(ValueError, match=message):
        model.sensitivity(kicks, PHASES, [1e-15], [0.7])


# ----------------------------------------------------------------------------
# Ring phase noise
# ----------------------------------------------------------------------------
# A cosine sensitivity of amplitude A rad/C and a white current of density W
# give S(f) = A^2 W / 2 / (2 pi f)^2, whose integral over f1 to f2 is
# A^2 W / (8 pi^2) * (1/f1 - 1/f2).

def known_ring_jitter(white=WHITE):
    variance = AMPLITUDE ** 2 * white / (8 * math.pi ** 2) * (1 / model.LOW - 1 / model.HIGH)
    return math.sqrt(variance) / (2 * math.pi * CARRIER)


def test_white_source_gives_the_known_jitter():
    isf = cosine_isf()
    f = model.grid()
    variance = model.integrate(f, ring_free(isf, {"n.xring.n7": flat([1], WHITE, 0.0)}, f))
    assert model.jitter_seconds(variance, CARRIER) == approx(known_ring_jitter(), rel=0.05)


def test_white_sources_on_separate_devices_add_in_power():
    isf = cosine_isf(nodes=3)
    sources = {f"n.xring.n{node}": flat([node], WHITE, 0.0) for node in (1, 2, 3)}
    f = model.grid()
    variance = model.integrate(f, ring_free(isf, sources, f))
    assert model.jitter_seconds(variance, CARRIER) == approx(math.sqrt(3) * known_ring_jitter(), rel=0.05)


def test_flicker_folds_through_the_mean_sensitivity():
    kicks = [(1, x, AMPLITUDE * (0.5 + math.cos(2 * math.pi * x))) for x in PHASES]
    isf = model.sensitivity(kicks, PHASES, [10e-15], [0.66])
    density = ring_free(isf, {"n.xring.n8": flat([1], 0.0, FLICKER)}, [1e6, 3e6, 3e8])

    # S = (A/2)^2 K / f / (2 pi f)^2, also past the last simulated frequency
    expected = [(0.5 * AMPLITUDE) ** 2 * FLICKER / f / (2 * math.pi * f) ** 2 for f in (1e6, 3e6, 3e8)]
    assert density[:2] == approx(expected[:2], rel=0.01)

    # Far out the flicker near the first harmonic folds in through the cosine.
    folded = 2 * (AMPLITUDE / 2) ** 2 * FLICKER / CARRIER / (2 * math.pi * 3e8) ** 2
    assert density[2] == approx(expected[2] + folded, rel=1e-3)


def test_one_device_on_two_nodes_is_one_process():
    """Opposite sensitivities on the two nodes cancel the shared device's flicker,
    where two separate devices would add."""
    kicks = [(1, x, AMPLITUDE) for x in PHASES] + [(2, x, -AMPLITUDE) for x in PHASES]
    isf = model.sensitivity(kicks, PHASES, [10e-15] * 2, [0.66] * 2)
    shared = ring_free(isf, {"n.xring.n1": flat([1, 2], 0.0, FLICKER)}, [1e6])[0]
    separate = ring_free(isf, {"n.xring.n1": flat([1], 0.0, FLICKER),
                               "n.xring.n2": flat([2], 0.0, FLICKER)}, [1e6])[0]
    assert shared == approx(0.0, abs=1e-12 * separate)
    assert separate == approx(2 * AMPLITUDE ** 2 * FLICKER / 1e6 / (2 * math.pi * 1e6) ** 2)


def test_noise_off_the_grid_fails():
    isf = cosine_isf()
    f = [1e6]
    count = len(RING_POINTS)
    with pytest.raises(ValueError, match="no point of the grid"):
        ring_free(isf, {"n.xring.n7": [(1, 0.03, [WHITE] * count, [0.0] * count)]}, f)
    with pytest.raises(ValueError, match="negative"):
        ring_free(isf, {"n.xring.n7": [(1, 0.0, [-WHITE] * count, [0.0] * count)]}, f)
    with pytest.raises(ValueError, match=f"{count} densities"):
        ring_free(isf, {"n.xring.n7": [(1, 0.0, [WHITE] * 4, [0.0] * 4)]}, f)
    with pytest.raises(ValueError, match="no noise sources"):
        ring_free(isf, {}, f)
    with pytest.raises(ValueError, match="harmonic 8"):
        model.ring_free(isf, {"n.xring.n7": flat([1], WHITE, 0.0)}, RING_POINTS[:-1], f, CARRIER)


def test_bias_noise_filtered_before_the_carrier_sees_only_the_mean():
    """A source whose density falls away above the offsets folds in through
    the mean sensitivity alone, where a white one brings in the rms."""
    kicks = [(1, x, AMPLITUDE * (0.3 + math.cos(2 * math.pi * x))) for x in PHASES]
    isf = model.sensitivity(kicks, PHASES, [10e-15], [0.66])
    filtered = [(1, x, [WHITE if f < CARRIER / 2 else 0.0 for f in RING_POINTS], [0.0] * len(RING_POINTS))
                for x in PHASES]
    low = ring_free(isf, {"n.xbias.n1": filtered}, [1e6])[0]
    white = ring_free(isf, {"n.xbias.n1": flat([1], WHITE, 0.0)}, [1e6])[0]
    omega = 2 * math.pi * 1e6
    assert low == approx((0.3 * AMPLITUDE) ** 2 * WHITE / omega ** 2, rel=1e-6)
    assert white == approx((0.3 ** 2 + 0.5) * AMPLITUDE ** 2 * WHITE / omega ** 2, rel=1e-6)


def test_white_and_flicker_of_one_device_add_in_power():
    kicks = [(1, x, AMPLITUDE) for x in PHASES]
    isf = model.sensitivity(kicks, PHASES, [10e-15], [0.66])
    rows = [(1, x, [WHITE] * len(RING_POINTS), [WHITE * 1e6 / f for f in RING_POINTS]) for x in PHASES]
    density = ring_free(isf, {"n.xring.n5": rows}, [1e6])[0]

    # equal parts at 1 MHz: twice one of them, where adding amplitudes would give four times
    one = AMPLITUDE ** 2 * WHITE / (2 * math.pi * 1e6) ** 2
    assert density == approx(2 * one, rel=1e-3)


def test_spread_is_log_log_between_and_beyond_the_points():
    values = [1.0 / f ** 2 for f in POINTS]
    assert model.spread(POINTS, values, [3e4, 5e8, 2e3]) == approx([1 / 9e8, 1 / 25e16, 1 / 4e6], rel=1e-9)
    assert model.spread(POINTS, [0.0] * 5, [1e5]) == approx([0.0])
    with pytest.raises(ValueError):
        model.spread(POINTS[::-1], values, [1e5])


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------

def test_flat_density_gives_the_known_jitter():
    f = model.grid()
    density = np.full(len(f), 1e-14)
    variance = model.integrate(f, density)
    assert variance == approx(1e-14 * (model.HIGH - model.LOW), rel=1e-3)
    assert model.jitter_seconds(variance, CARRIER) == approx(
        math.sqrt(1e-14 * (model.HIGH - model.LOW)) / (2 * math.pi * CARRIER), rel=1e-3)


def test_single_sideband_is_half_the_phase_density():
    assert model.dbc(2e-10) == approx(-100.0)


def test_current_noise_at_low_offset_follows_the_divide_ratio():
    """Far inside the loop the output follows N times the reference phase, and
    a current noise i stands for i/Icp cycles of it."""
    here = loop()
    density = model.current_to_output(here, [1e-22], [1e3])[0]
    expected = (here.n * 2 * math.pi) ** 2 * 1e-22 / here.icp ** 2
    assert density == approx(expected, rel=0.02)
    assert abs(closed_loop(here, 1e3)) == approx(here.n, rel=0.02)


def test_buffer_timing_noise_at_low_offset():
    here = loop()
    variance, slope = 1e-6, 5e9
    buffer = {"variance": variance, "slope": slope, "flicker": [0.0] * 5}
    density = model.buffer_to_output(here, buffer, POINTS, [1e3])[0]
    timing = 2 * variance / slope ** 2 / here.fref
    assert density == approx((here.n * 2 * math.pi * here.fref) ** 2 * timing, rel=0.02)
    with pytest.raises(ValueError, match="lack"):
        model.buffer_to_output(here, {"variance": variance}, POINTS, [1e3])


def test_filter_noise_meets_kt_over_c():
    """Over all frequencies an RC network's noise at a node is kT times the
    inverse capacitance matrix there, kT/C3 with every capacitor to ground."""
    here = loop()
    f = np.logspace(-2, 14, 1600)
    variance = model.integrate(f, model.filter_density(here, f, 300.0))
    assert variance == approx(model.BOLTZMANN * 300.0 / here.filter.c3_total, rel=0.05)


def state(white, flicker):
    return [[white] * 5, [flicker] * 5]


def test_pump_states_average_over_the_cycle():
    states = {"up": {"pump": state(3.0, 30.0)}, "dn": {"pump": state(4.0, 40.0)}, "off": {"pump": state(1.0, 10.0)}}
    density = model.pump_density(states, "pump", 0.1, POINTS, [1e5])[0]
    assert density == approx(6.0 * 0.1 + 1.0 * 0.9 + 60.0 * 0.01 + 10.0 * 0.81)


def test_missing_pump_state_fails():
    with pytest.raises(ValueError, match="lack"):
        model.pump_density({"up": {"pump": state(1, 1)}, "dn": {"pump": state(1, 1)}}, "pump", 0.1, POINTS, [1e5])
    with pytest.raises(ValueError, match="frequencies"):
        model.pump_density({name: {"pump": [[1.0] * 4, [1.0] * 4]} for name in ("up", "dn", "off")}, "pump",
                           0.1, POINTS, [1e5])
    with pytest.raises(ValueError, match="fills"):
        model.on_fraction(50e-12, 4e-9)


def test_periodogram_holds_a_tone_power():
    rate, count = 500e6, 1 << 17
    t = np.arange(count) / rate
    for tone in (1.0e6, 3.3e6):
        phase = 0.01 * np.sin(2 * math.pi * tone * t)
        f, density = model.periodogram(phase, rate)
        assert model.band_power(f, density) == approx(0.01 ** 2 / 2, rel=0.02)


def test_periodogram_of_white_noise():
    rate = 500e6
    random = np.random.default_rng(7)
    phase = random.normal(0.0, 1e-3, 1 << 17)
    f, density = model.periodogram(phase, rate)

    # one-sided density of a white sequence is 2 sigma^2 / rate
    assert np.mean(density[(f > 1e6) & (f < 200e6)]) == approx(2e-6 / rate, rel=0.03)


@pytest.mark.parametrize("phase", [[0.0] * 10, [[0.0] * 100], [float("nan")] * 100])
def test_bad_phase_records_fail(phase):
    with pytest.raises(ValueError):
        model.periodogram(phase, 500e6)


def test_short_record_cannot_reach_the_low_offset():
    f, density = model.periodogram(np.zeros(1024), 500e6)
    with pytest.raises(ValueError, match="resolve"):
        model.band_power(f, density)


# ----------------------------------------------------------------------------
# Whole estimate
# ----------------------------------------------------------------------------

def inputs():
    isf = cosine_isf(nodes=3)
    sources = {f"n.xring.n{node}": flat([node], WHITE, FLICKER) for node in (1, 2, 3)}
    states = {name: {"pump": state(1e-24, 1e-22), "pfd": state(1e-26, 0.0)} for name in ("up", "dn", "off")}
    states["edges"] = {"variance": 1e-25, "flicker": [1e-28 / f for f in POINTS]}
    buffer = {"variance": 1e-6, "flicker": [1e-16 / f for f in POINTS], "slope": 5e9}
    rate = 500e6
    t = np.arange(1 << 17) / rate
    quantization = (1e-3 * np.sin(2 * math.pi * 2.93e6 * t), rate)
    return isf, sources, states, buffer, quantization


def test_estimate_adds_its_sources_in_power():
    isf, sources, states, buffer, quantization = inputs()
    result = model.estimate(loop(), isf, sources, RING_POINTS, states, 0.05, buffer, POINTS, 300.0, quantization,
                            CARRIER)
    assert set(result.density) == set(model.SOURCES)
    parts = [result.jitter(name) for name in model.SOURCES]
    assert result.jitter() == approx(math.sqrt(sum(part ** 2 for part in parts)))
    assert result.variance["quantization"] == approx(1e-6 / 2, rel=0.02)


def test_ring_inside_the_loop_is_high_passed():
    isf, sources, states, buffer, quantization = inputs()
    here = loop()
    result = model.estimate(here, isf, sources, RING_POINTS, states, 0.05, buffer, POINTS, 300.0, quantization,
                            CARRIER)
    free = ring_free(isf, sources, result.frequency)
    assert result.density["ring"][-1] == approx(free[-1], rel=0.01)
    assert result.density["ring"][0] < 1e-3 * free[0]


@pytest.mark.parametrize("drop", ["isf", "sources", "states", "buffer"])
def test_estimate_refuses_missing_inputs(drop):
    isf, sources, states, buffer, quantization = inputs()
    values = {"isf": isf, "sources": sources, "states": states, "buffer": buffer}
    values[drop] = {} if drop != "isf" else None
    with pytest.raises(ValueError):
        model.estimate(loop(), values["isf"], values["sources"], RING_POINTS, values["states"], 0.05,
                       values["buffer"], POINTS, 300.0, quantization, CARRIER)


# ----------------------------------------------------------------------------
# Bench: kicks and edges
# ----------------------------------------------------------------------------

def edges_with(shifts, period=285e-12, first=10, gap=bench.KICK_GAP, tail=5):
    """Reference edges and kicked edges that step by the given phase shifts."""
    count = first + len(shifts) * gap + tail
    reference = 1e-9 + period * np.arange(count)
    delay = np.zeros(count)
    for index, shift in enumerate(shifts):
        cycle = first + index * gap

        # the edge right after the kick moves by half, the rest by all
        delay[cycle + 1] += -shift * period / (2 * math.pi) / 2
        delay[cycle + 2:] += -shift * period / (2 * math.pi)
    return reference, reference + delay


def test_phase_shifts_are_read_from_the_later_edges():
    shifts = [0.05, -0.02, 0.11, 0.0, -0.07]
    reference, kicked = edges_with(shifts)
    found, period = bench.phase_shifts(reference, kicked, 10, len(shifts))
    assert period == approx(285e-12)
    assert found == approx(shifts, abs=1e-9)


def test_earlier_edges_are_a_positive_shift():
    reference, kicked = edges_with([0.1])
    assert kicked[-1] < reference[-1]
    found, _ = bench.phase_shifts(reference, kicked, 10, 1)
    assert found[0] > 0


def test_too_few_edges_fail():
    reference, kicked = edges_with([0.1, 0.1])
    with pytest.raises(bench.NoiseError, match="needed"):
        bench.phase_shifts(reference[:14], kicked[:14], 10, 2)


def test_an_edge_that_jumps_a_quarter_period_fails():
    reference, kicked = edges_with([4.0])
    with pytest.raises(bench.NoiseError, match="quarter"):
        bench.phase_shifts(reference, kicked, 10, 1)


def test_linearity_of_the_doubled_kicks():
    single = np.array([[0.01, -0.02, 0.03], [0.02, 0.0, -0.01]])
    assert bench.linearity_pct(single, single) == approx(0.0)
    assert bench.linearity_pct(single, single + [[0.0, 0.0, 0.003], [0.0, 0.0, 0.0]]) == approx(10.0)
    with pytest.raises(bench.NoiseError):
        bench.linearity_pct(single, single[:1])
    with pytest.raises(bench.NoiseError, match="moved no edge"):
        bench.linearity_pct(np.zeros(3), np.zeros(3))


def test_kick_plan_covers_every_node_and_phase_with_balanced_signs():
    plan = bench.kick_plan()
    assert len(plan) == bench.NODES * bench.KICK_PHASES
    assert 20 <= len(plan) <= 50
    for node in range(1, bench.NODES + 1):
        mine = [(phase, sign) for n, phase, sign in plan if n == node]
        assert [phase for phase, _ in mine] == approx(list((np.arange(bench.KICK_PHASES) + 0.5)
                                                                   / bench.KICK_PHASES))
        assert sum(sign for _, sign in mine) == 0
        assert all(a != b for (_, a), (_, b) in zip(mine, mine[1:]))
    with pytest.raises(bench.NoiseError, match="even"):
        bench.kick_plan(phases=5)


def test_kick_sources_carry_the_charge_and_sign():
    plan = [(1, 0.0, 1), (2, 0.5, -1), (1, 0.25, -1), (2, 0.75, 1)]
    text = bench.kick_sources([1e-9, 2e-9, 3e-9, 4e-9], plan, 0.25e-15)
    assert text.count("Ikick") == 3
    charges = {}
    for block in text.split("Ikick")[1:]:
        node = int(block[0])
        numbers = [float(value) for value in block.split("pwl(")[1].replace("+", " ").replace(")", " ").split()]
        times, currents = np.array(numbers[0::2]), np.array(numbers[1::2])
        charges[node] = [float(np.sum(np.diff(times[k:k + 3]) * (currents[k + 1:k + 3] + currents[k:k + 2]) / 2))
                         for k in range(1, len(times) - 1, 3)]
    assert charges[1] == approx([0.25e-15, -0.25e-15], rel=1e-6)
    assert charges[2] == approx([-0.25e-15, 0.25e-15], rel=1e-6)
    assert charges[3] == []


def test_kick_phase_is_read_on_the_run_edges():
    edges = 1e-9 + 300e-12 * np.arange(20)
    times = [edges[5] + 0.25 * 300e-12, edges[8] + 0.9 * 300e-12]
    assert bench.kick_phases(times, edges, 5, gap=3) == approx([0.25, 0.9])
    with pytest.raises(bench.NoiseError, match="does not follow"):
        bench.kick_phases([edges[5] - 1e-12], edges, 5)


def test_on_grid_wraps_around_the_cycle():
    plan = [(node, phase, 1) for node in (1, 2, 3) for phase in (0.1, 0.6)]
    phases = [0.1, 0.6] * 3
    values = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    rows = bench.on_grid(plan, phases, values, [0.0, 0.35])
    assert rows[0] == approx([1.2, 1.5])
    assert rows[2] == approx([5.2, 5.5])


# ----------------------------------------------------------------------------
# Bench: netlists and raw files
# ----------------------------------------------------------------------------

def test_ring_probe_exposes_the_stage_nodes():
    text = (CASES / "noise_ring.spice").read_text()
    probe = bench.ring_probe(text)
    assert probe.splitlines()[0].split()[-3:] == ["stage1", "stage2", "stage3"]
    assert probe.rstrip().endswith(".ends fujor_ring_probe")


def test_ring_probe_without_the_ring_fails():
    with pytest.raises(bench.NoiseError, match="no subcircuit"):
        bench.ring_probe(".subckt fujor_pump a b\n.ends\n")
    text = (CASES / "noise_ring.spice").read_text().replace("stage2", "node2")
    with pytest.raises(bench.NoiseError, match="stage2"):
        bench.ring_probe(text)


def test_device_noise_splits_white_and_flicker():
    vectors = bench.read_raw(CASES / "noise_devices.txt")
    found = bench.device_noise(vectors, ("xring",))
    assert set(found) == {"n.xring.n7", "r.xring.r1"}
    white, flicker = found["n.xring.n7"]
    assert white == approx([4e-24] * 5, rel=1e-6)
    assert flicker == approx([1e-18 / f for f in POINTS], rel=1e-6)
    assert found["r.xring.r1"] == (approx([1e-24] * 5, rel=1e-6), [0.0] * 5)


def test_device_noise_of_another_block_is_left_out():
    vectors = bench.read_raw(CASES / "noise_devices.txt")
    assert set(bench.device_noise(vectors, ("xbias",))) == {"n.xbias.n1"}
    with pytest.raises(bench.NoiseError, match="no device"):
        bench.device_noise(vectors, ("xpump",))


def test_device_parts_with_underscores_are_not_devices():
    vectors = {"onoise_r.xref.x_pm_inv%a.r10": np.ones(2), "onoise_r.xref.x_pm_inv%a.r10_thermal": np.ones(2),
               "onoise_r.xref.x_pm_inv%a.r10_1overf": np.zeros(2), "onoise_n.xref.nm0": np.ones(2),
               "onoise_n.xref.nm0_id": np.ones(2)}
    assert set(bench.device_vectors(vectors, ("xref",))) == {"r.xref.x_pm_inv%a.r10", "n.xref.nm0"}


def test_noise_run_at_other_frequencies_fails():
    vectors = bench.read_raw(CASES / "noise_devices.txt")
    vectors["frequency"] = vectors["frequency"] * 2
    with pytest.raises(bench.NoiseError, match="expected"):
        bench.device_noise(vectors, ("xring",))


@pytest.mark.parametrize("case", ["noise_garbled.txt", "noise_short.txt", "missing.txt"])
def test_bad_raw_files_fail(case):
    with pytest.raises(bench.NoiseError):
        bench.read_raw(CASES / case)


def test_node_capacitance_from_the_held_currents():
    output = "\n".join(f"i(vhold{node}) = -1.0e-05,{-2 * math.pi * 1e9 * 10e-15 * node:.6e}"
                        for _ in range(2) for node in (1, 2, 3))
    assert bench.node_capacitance(output, 2) == approx([10e-15, 20e-15, 30e-15], rel=1e-5)
    with pytest.raises(bench.NoiseError, match="3 expected"):
        bench.node_capacitance(output, 3)


def test_trip_point_and_slope():
    vin = np.linspace(0, 0.7, 701)
    vout = 0.7 / (1 + np.exp((vin - 0.33) / 0.01))
    assert bench.trip_point(vin, vout, 0.7) == approx(0.33, abs=1e-4)
    time = np.linspace(0, 200e-12, 201)
    falling = np.clip(0.7 - (time - 20e-12) * 20e9, 0, 0.7)
    rising = np.clip((time - 100e-12) * 10e9, 0, 0.7)
    assert bench.edge_slope(time, np.minimum(falling + rising, 0.7), 0.7) == approx(10e9)
    with pytest.raises(bench.NoiseError, match="never rises"):
        bench.edge_slope(time, falling, 0.7)
    with pytest.raises(bench.NoiseError):
        bench.trip_point(vin, np.full(701, 0.7), 0.7)


# ----------------------------------------------------------------------------
# Plot table
# ----------------------------------------------------------------------------

plot_spec = importlib.util.spec_from_file_location("plot_phase_noise", ROOT / "tools" / "plot_phase_noise.py")
plot = importlib.util.module_from_spec(plot_spec)
plot_spec.loader.exec_module(plot)

COLUMNS = "offset_hz  ring  pump  pfd  buffer  filter  quantization  total"


def test_plot_table_is_read_by_name(tmp_path):
    path = tmp_path / "phase_noise.txt"
    path.write_text(f"# made up\n# jitter_ps = 12.5\n# {COLUMNS}\n"
                    "1e4  -90 -91 -92 -93 -94 -95 -80\n1e5  -100 -101 -102 -103 -104 -105 -90\n")
    table, jitter = plot.read_table(path)
    assert jitter == 12.5
    assert list(table["offset_hz"]) == [1e4, 1e5]
    assert list(table["total"]) == [-80, -90]
    assert list(table["ring"]) == [-90, -100]


@pytest.mark.parametrize("text", [
    "# jitter_ps = 1\n# offset_hz  ring  total\n1e4 -90 -80\n1e5 -100 -90\n",
    f"# jitter_ps = 1\n# {COLUMNS}\n1e4  -90 -91 -92 -93 -94 -95\n1e5  -100 -101 -102 -103 -104 -105 -90\n",
    f"# jitter_ps = 1\n# {COLUMNS}\n1e4  -90 -91 -92 -93 -94 -95 nan\n1e5  -100 -101 -102 -103 -104 -105 -90\n",
    f"# {COLUMNS}\n1e4  -90 -91 -92 -93 -94 -95 -80\n1e5  -100 -101 -102 -103 -104 -105 -90\n",
    f"# jitter_ps = x\n# {COLUMNS}\n1e4  -90 -91 -92 -93 -94 -95 -80\n1e5  -100 -101 -102 -103 -104 -105 -90\n",
    "",
])
def test_bad_plot_tables_fail(tmp_path, text):
    path = tmp_path / "phase_noise.txt"
    path.write_text(text)
    with pytest.raises(plot.PlotError):
        plot.read_table(path)
    with pytest.raises(plot.PlotError):
        plot.read_table(tmp_path / "missing.txt")
