# ----------------------------------------------------------------------------
# test_lockjudge.py    lock judge on waveforms with known answers
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]
import lockjudge  # noqa: E402
from scipy.linalg import expm  # noqa: E402

from model.loop import Filter, Loop, closed_loop_state_space, slowest_time_constant  # noqa: E402

VDD = 0.7
TREF = 4e-9
STEP = 2e-12
EDGE = 10e-12
CYCLES = 66

# oscillator frequency and gain that tie vctrl to the phase error
FVCO = 3.5e9
KVCO = 2e9
VLOCK = 0.33

# slow mode of the built filter, near R1*C1 at tt
TAU = 300e-9


# ----------------------------------------------------------------------------
# Synthetic loop run
# ----------------------------------------------------------------------------

def trapezoid(time, rises, falls):
    """A 0 to VDD wave with 10 ps edges, from sorted rise and fall times."""
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    points.append((time[-1] + 1, 0.0))
    moments, levels = zip(*points)
    return np.interp(time, moments, levels)


def ripple(time):
    """A 20 mV sawtooth at the reference rate, which whole-cycle averages remove."""
    return 0.02 * np.mod(time / TREF, 1.0)


def follows(slope):
    """vctrl that a ring of gain KVCO needs for a phase error whose derivative
    is slope(t). A divider edge moving later means a slower ring."""
    return lambda time: VLOCK - FVCO * slope(time) / KVCO + ripple(time)


def loop_run(cycles=CYCLES, modulus=14, lag_ps=100, error=None, vctrl=None, up_width=100e-12, wide=None,
             drop=None, extra_ck=None, sequence=None, steps=0.0):
    """Reference at 250 MHz, a divider edge error(t) after each reference edge
    (lag_ps when no error is given) plus steps, and modulus oscillator cycles
    in each divider cycle. A sequence gives the modulus of each divider cycle
    instead; its word is set 0.8 ns before the edge that begins the cycle, as
    the logic clock does. vctrl(t) defaults to VLOCK with the reference ripple."""
    time = np.arange(0, cycles * TREF, STEP)
    ref_rise = np.arange(1, cycles) * TREF
    div_rise = ref_rise + (error(ref_rise) if error else lag_ps * 1e-12) + steps
    if drop is not None:
        div_rise = np.delete(div_rise, drop)

    # oscillator edges between divider edges
    ck_rise = []
    for index in range(len(div_rise) - 1):
        count = (sequence[index] if sequence else modulus) + (1 if extra_ck == index else 0)
        ck_rise += list(np.linspace(div_rise[index], div_rise[index + 1], count + 1)[1:] - 20e-12)
    ck_rise = np.array(ck_rise)
    period = np.diff(ck_rise).min()

    widths = np.full(len(ref_rise), up_width)
    if wide is not None:
        widths[wide[0]] = wide[1]
    waves = {
        "time": time,
        "ref": trapezoid(time, ref_rise, ref_rise + TREF / 2),
        "div": trapezoid(time, div_rise, div_rise + 1e-9),
        "ck": trapezoid(time, ck_rise, ck_rise + period / 2),
        "up": trapezoid(time, ref_rise, ref_rise + widths),
        "dn": np.zeros_like(time),
        "vctrl": (vctrl or (lambda moment: VLOCK + ripple(moment)))(time),
    }
    for bit in range(5):
        if sequence:
            words = [(0.0, sequence[0])] + [(edge - 0.8e-9, word) for edge, word in zip(div_rise[1:], sequence[1:])]
            rises = [start for start, word in words if word >> bit & 1]
            ends = [start for start, word in words[1:]] + [time[-1]]
            falls = [end for (start, word), end in zip(words, ends) if word >> bit & 1]
            waves[f"p{bit}"] = trapezoid(time, rises, falls)
        else:
            waves[f"p{bit}"] = np.full_like(time, VDD if modulus >> bit & 1 else 0.0)
    return waves


def run(waves, **options):
    settings = dict(vdd=VDD, pulse_limit=1e-9, settle_cycles=2, sample_delay=50e-12, lag=0, ratio=14, tau=TAU) | options
    return lockjudge.judge(waves, **settings)


# ----------------------------------------------------------------------------
# Old conditions
# ----------------------------------------------------------------------------

def test_clean_run_is_locked():
    figures = run(loop_run())
    assert figures["locked"] == 1
    assert figures["count_errors"] == 0 and figures["slips"] == 0
    assert figures["max_pulse_ps"] == pytest.approx(100, abs=2)
    assert figures["judged_cycles"] == 60


def test_pulse_width_is_not_doubled_or_halved():
    figures = run(loop_run(up_width=300e-12))
    assert figures["max_pulse_ps"] == pytest.approx(300, abs=2)


def test_divider_lag_has_positive_sign():
    assert run(loop_run(lag_ps=100))["initial_error_ps"] == pytest.approx(100, abs=2)
    assert run(loop_run(lag_ps=-150))["initial_error_ps"] == pytest.approx(-150, abs=2)


def test_wide_pulse_in_window_clears_lock():
    figures = run(loop_run(wide=(50, 1.5e-9)))
    assert figures["locked"] == 0
    assert figures["max_pulse_ps"] == pytest.approx(1500, abs=2)


def test_wide_pulse_before_window_is_not_judged():
    assert run(loop_run(wide=(2, 1.5e-9)))["locked"] == 1


def test_widest_pulse_from_either_output():
    waves = loop_run(up_width=300e-12)
    reference = np.arange(1, CYCLES) * TREF
    waves["dn"] = trapezoid(waves["time"], reference + 1e-9, reference + 1.5e-9)
    assert run(waves)["max_pulse_ps"] == pytest.approx(500, abs=2)
    waves["up"], waves["dn"] = waves["dn"], waves["up"]
    assert run(waves)["max_pulse_ps"] == pytest.approx(500, abs=2)


def test_extra_oscillator_cycle_is_a_count_error():
    figures = run(loop_run(extra_ck=30))
    assert figures["count_errors"] == 1
    assert figures["locked"] == 0


def test_wrong_modulus_bits_are_count_errors():
    waves = loop_run(modulus=14)
    waves["p0"] = np.full_like(waves["time"], VDD)
    assert run(waves)["count_errors"] == run(waves)["divider_cycles"]


def test_changing_modulus_is_read_for_its_own_cycle():
    sequence = [14, 15, 13, 16, 14, 12, 17] * 10
    assert run(loop_run(sequence=sequence))["count_errors"] == 0
    late = run(loop_run(sequence=sequence), lag=1)
    assert late["count_errors"] > late["divider_cycles"] // 2


def test_missing_divider_edge_is_a_slip():
    figures = run(loop_run(drop=30))
    assert figures["slips"] >= 1
    assert figures["locked"] == 0


# ----------------------------------------------------------------------------
# Settling figures with known answers
# ----------------------------------------------------------------------------
# A phase error rising by s a cycle moves the mean of a block of 10 by 10 s.
# vctrl rising at r moves the block average by r times 50 cycles.

# A ramp of 0.4 ps a cycle passes the block test, but the slow-mode fit reads
# it as a tail of about 19 ps, so it is no longer judged locked.

@pytest.mark.parametrize("slope_ps", [0.4, -0.4])
def test_settle_figure_of_a_phase_ramp(slope_ps):
    figures = run(loop_run(error=lambda moment: 100e-12 + slope_ps * 1e-12 * moment / TREF))
    assert figures["settle_ps"] == pytest.approx(10 * slope_ps, abs=0.05)
    assert abs(figures["settle_ps"]) < 5
    assert figures["tail_ps"] * slope_ps < 0 and abs(figures["tail_ps"]) > 15
    assert figures["locked"] == 0


@pytest.mark.parametrize("slope_ps", [0.6, -0.6])
def test_phase_ramp_over_the_limit_clears_lock(slope_ps):
    figures = run(loop_run(error=lambda moment: 100e-12 + slope_ps * 1e-12 * moment / TREF))
    assert figures["settle_ps"] == pytest.approx(10 * slope_ps, abs=0.05)
    assert figures["locked"] == 0


@pytest.mark.parametrize("drift_mv", [0.3, -0.3])
def test_drift_figure_of_a_vctrl_ramp(drift_mv):
    rate = drift_mv * 1e-3 / (50 * TREF)
    figures = run(loop_run(vctrl=lambda moment: VLOCK + rate * moment + ripple(moment)))
    assert figures["vctrl_drift_mv"] == pytest.approx(drift_mv, abs=0.005)
    assert figures["locked"] == 1


@pytest.mark.parametrize("drift_mv", [0.6, -0.6])
def test_vctrl_ramp_over_the_limit_clears_lock(drift_mv):
    rate = drift_mv * 1e-3 / (50 * TREF)
    figures = run(loop_run(vctrl=lambda moment: VLOCK + rate * moment + ripple(moment)))
    assert figures["vctrl_drift_mv"] == pytest.approx(drift_mv, abs=0.005)
    assert figures["settle_ps"] == pytest.approx(0, abs=0.05)
    assert figures["locked"] == 0


def test_reference_ripple_is_not_drift():
    figures = run(loop_run(vctrl=lambda moment: VLOCK + 5 * ripple(moment)))
    assert figures["vctrl_drift_mv"] == pytest.approx(0, abs=0.005)
    assert figures["locked"] == 1


def modulated_run(pattern, ratio):
    """A settled run whose divider edges carry the modulator's own steps: each
    cycle of N oscillator periods moves the next edge by N - ratio periods."""
    sequence = pattern * (CYCLES // len(pattern) + 1)
    period = TREF / ratio
    steps = period * np.cumsum([0.0, *(np.array(sequence) - ratio)])[:CYCLES - 1]
    return loop_run(sequence=sequence, steps=steps)


def test_modulator_steps_are_not_settling():
    waves = modulated_run([14, 16, 13, 15], 14.5)
    figures = run(waves, ratio=14.5)
    assert figures["settle_ps"] == pytest.approx(0, abs=0.05)
    assert figures["count_errors"] == 0
    assert figures["locked"] == 1

    # the plain block means differ by a tenth of an oscillator period
    time, level = waves["time"], VDD / 2
    phase = lockjudge.phase_errors(lockjudge.crossings(time, waves["ref"], level)[:-1],
                                   lockjudge.crossings(time, waves["div"], level), TREF)[-60:]
    assert abs(lockjudge.settling(phase, 10)) == pytest.approx(0.1 * TREF / 14.5, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_wrong_ratio_is_not_locked(sign):
    # a ratio set too high makes the oscillator look slow, so the edges drift later
    waves = modulated_run([14, 16, 13, 15], 14.5)
    figures = run(waves, ratio=14.5 + sign / 256)
    assert figures["settle_ps"] == pytest.approx(sign * 10 * TREF / 14.5 / 256 * 1e12, rel=0.01)
    assert figures["locked"] == 0


# ----------------------------------------------------------------------------
# Unsettled and unstable runs
# ----------------------------------------------------------------------------

def decay(moment):
    return -300e-12 * np.exp(-moment / 250e-9)


def decay_slope(moment):
    return 300e-12 / 250e-9 * np.exp(-moment / 250e-9)


def test_decaying_error_is_not_locked():
    figures = run(loop_run(error=decay, vctrl=follows(decay_slope)))
    assert figures["locked"] == 0
    assert figures["slips"] == 0 and figures["count_errors"] == 0
    assert figures["settle_ps"] > 5
    assert figures["vctrl_drift_mv"] > 0.5


def test_decaying_error_alone_is_not_locked():
    figures = run(loop_run(error=decay))
    assert figures["locked"] == 0
    assert figures["settle_ps"] > 5


@pytest.mark.parametrize("start", np.arange(8) * np.pi / 4)
def test_undamped_oscillation_is_not_locked(start):
    omega = 2 * np.pi * 2.5e6

    def swing(moment):
        return 300e-12 * np.sin(omega * moment + start)

    def swing_slope(moment):
        return 300e-12 * omega * np.cos(omega * moment + start)

    figures = run(loop_run(error=swing, vctrl=follows(swing_slope)))
    assert figures["locked"] == 0
    assert figures["slips"] == 0 and figures["count_errors"] == 0
    assert abs(figures["settle_ps"]) > 5 or abs(figures["vctrl_drift_mv"]) > 0.5


def test_short_window_is_never_locked():
    figures = run(loop_run(), window=40)
    assert figures["judged_cycles"] == 40
    assert figures["locked"] == 0


# ----------------------------------------------------------------------------
# Slow-mode tail
# ----------------------------------------------------------------------------
# Runs of 120 cycles end at 480 ns. vctrl stays flat, as it nearly does in the
# slow mode, so the block test and the drift test alone would pass them.

END = 480e-9
TAIL_CYCLES = round(END / TREF)


def tail(left_ps, tau, offset_ps=20.0):
    """Error that settles on offset_ps with left_ps still to go at END."""
    return lambda moment: (offset_ps + left_ps * np.exp(-(moment - END) / tau)) * 1e-12


@pytest.mark.parametrize("left_ps, tau", [(-60, 600e-9), (60, 600e-9), (-25, 300e-9), (25, 300e-9)])
def test_slow_tail_is_not_locked(left_ps, tau):
    figures = run(loop_run(cycles=TAIL_CYCLES, error=tail(left_ps, tau)), tau=tau)
    assert figures["tail_ps"] == pytest.approx(left_ps, abs=0.05)
    assert figures["offset_ps"] == pytest.approx(20, abs=0.05)
    assert abs(figures["settle_ps"]) < 5 and abs(figures["vctrl_drift_mv"]) < 0.5
    assert figures["slips"] == 0 and figures["count_errors"] == 0
    assert figures["locked"] == 0


@pytest.mark.parametrize("left_ps, tau, judged", [(-60, 600e-9, 300e-9), (-25, 300e-9, 600e-9)])
def test_slow_tail_is_seen_with_tau_off_by_two(left_ps, tau, judged):
    figures = run(loop_run(cycles=TAIL_CYCLES, error=tail(left_ps, tau)), tau=judged)
    assert figures["tail_ps"] * left_ps > 0 and abs(figures["tail_ps"]) > 10
    assert figures["locked"] == 0


@pytest.mark.parametrize("left_ps, locked", [(4, 1), (-4, 1), (6, 0), (-6, 0)])
def test_tail_limit_is_five_ps(left_ps, locked):
    figures = run(loop_run(cycles=TAIL_CYCLES, error=tail(left_ps, 300e-9)), tau=300e-9)
    assert figures["tail_ps"] == pytest.approx(left_ps, abs=0.05)
    assert figures["locked"] == locked
    assert run(loop_run(cycles=TAIL_CYCLES, error=tail(left_ps, 300e-9)), tau=300e-9,
               tail_limit=10e-12)["locked"] == 1


def built_loop():
    """The built filter at tt with the design point's current and gain."""
    built = Filter(r1=1.1e3, c1=270e-12, c2=7.2e-12, r3=2.9e3, c3=1.3e-12)
    return Loop(built, 40.08e-6, 5.364e9, 14.5)


def c1_offset_run(volts, cycles=TAIL_CYCLES):
    """Linear loop of the built filter started in lock with C1 alone off by
    volts. The error and vctrl of each cycle are joined by straight lines."""
    loop = built_loop()
    a, _ = closed_loop_state_space(loop)
    state = np.zeros(len(a))
    state[0] = volts
    move, states = expm(a * TREF), [state]
    for _ in range(cycles):
        states.append(move @ states[-1])
    states = np.array(states)
    edges = np.arange(cycles + 1) * TREF

    # a high vc1 runs the ring fast, so the divider edge comes early
    errors, vctrl = -states[:, 3], states[:, 2]
    waves = loop_run(cycles=cycles, error=lambda moment: np.interp(moment, edges, errors),
                     vctrl=lambda moment: VLOCK + np.interp(moment, edges, vctrl))
    return waves, errors, slowest_time_constant(loop)


def test_c1_one_millivolt_off_is_not_locked_at_480_ns():
    waves, errors, tau = c1_offset_run(1e-3)
    figures = run(waves, tau=tau)
    assert figures["final_error_ps"] == pytest.approx(np.mean(errors[-62:-2]) * 1e12, abs=0.1)
    assert figures["final_error_ps"] == pytest.approx(-37.1, abs=0.5)
    assert abs(figures["settle_ps"]) < 5 and abs(figures["vctrl_drift_mv"]) < 0.5
    assert figures["tail_ps"] < -10
    assert figures["locked"] == 0


def test_settled_run_with_scatter_is_locked():
    # modulator steps with up to 3 ps of scatter on each divider edge
    pattern = [14, 16, 13, 15]
    sequence = pattern * (TAIL_CYCLES // len(pattern) + 1)
    scatter = np.random.default_rng(7).uniform(-3e-12, 3e-12, TAIL_CYCLES - 1)
    steps = TREF / 14.5 * np.cumsum([0.0, *(np.array(sequence) - 14.5)])[:TAIL_CYCLES - 1]
    figures = run(loop_run(cycles=TAIL_CYCLES, sequence=sequence, steps=steps + scatter), ratio=14.5)
    assert abs(figures["tail_ps"]) < 2.5
    assert figures["locked"] == 1

    # the offset is the settled plain error, the steps of the judged cycles included
    judged = 100e-12 + (steps + scatter)[-61:-1]
    assert figures["offset_ps"] == pytest.approx(np.mean(judged) * 1e12, abs=1.0)
    assert figures["final_error_ps"] == pytest.approx(np.mean(judged) * 1e12, abs=0.05)


def test_fitted_tail_of_known_points():
    moments = np.arange(60) * TREF
    phase = 7e-12 * np.exp(-moments / 250e-9) - 3e-12
    tail, offset = lockjudge.fit_tail(moments, phase, 250e-9, 300e-9)
    assert tail == pytest.approx(7e-12 * np.exp(-300e-9 / 250e-9), rel=1e-9)
    assert offset == pytest.approx(-3e-12, rel=1e-9)
    with pytest.raises(lockjudge.JudgeError):
        lockjudge.fit_tail(moments, np.where(moments > 100e-9, np.nan, phase), 250e-9, 300e-9)


def test_missing_tau_fails():
    with pytest.raises(lockjudge.JudgeError, match="tau"):
        lockjudge.judge(loop_run(), VDD, ratio=14)
    for bad in (0.0, -300e-9, float("nan"), float("inf"), "soon"):
        with pytest.raises(lockjudge.JudgeError, match="tau"):
            run(loop_run(), tau=bad)


def test_command_without_tau_fails(loop_file):
    done = command(loop_file, "--vdd", VDD)
    assert done.returncode == 2
    assert "--tau" in done.stderr
    assert done.stdout == ""


def test_command_tail_limit(tmp_path):
    write(tmp_path / "tail.dat", loop_run(cycles=TAIL_CYCLES, error=tail(-25, 300e-9)))
    for limit, locked in (("5e-12", "0"), ("30e-12", "1")):
        done = command(tmp_path / "tail.dat", "--vdd", VDD, "--tau", 300e-9, "--ratio", 14, "--tail-limit", limit)
        assert done.returncode == 0, done.stderr
        printed = dict(line.split(" = ") for line in done.stdout.splitlines())
        assert float(printed["tail_ps"]) == pytest.approx(-25, abs=1.0)
        assert printed["locked"] == locked


# ----------------------------------------------------------------------------
# Real loop run cut inside its settling
# ----------------------------------------------------------------------------
# tests/cases/loop_tt_180ns.dat holds the loop bench at tt stopped at 180 ns,
# where the start error is still draining from C1 (make_loop_cut.py).

REAL = CASES / "loop_tt_180ns.dat"


def test_real_cut_run_is_not_locked():
    figures = run(lockjudge.read_waveforms(REAL), window=40)
    assert figures["locked"] == 0
    assert figures["slips"] == 0 and figures["count_errors"] == 0
    assert figures["max_pulse_ps"] < 1000
    assert abs(figures["settle_ps"]) > 5
    assert abs(figures["vctrl_drift_mv"]) > 0.5


# tests/cases/lockjudge_settled_tt.dat holds the last 66 cycles of the settling
# bench at tt, whose slow mode the loop model puts at 214.43 ns.

SETTLED = CASES / "lockjudge_settled_tt.dat"
SETTLED_TAU = 214.43e-9


def test_real_settled_run_is_locked():
    figures = lockjudge.judge(lockjudge.read_waveforms(SETTLED), VDD, ratio=14.5, tau=SETTLED_TAU)
    assert figures["locked"] == 1
    assert figures["slips"] == 0 and figures["count_errors"] == 0
    assert figures["tail_ps"] == pytest.approx(-1.56, abs=0.01)
    assert figures["offset_ps"] == pytest.approx(18.75, abs=0.01)
    assert abs(figures["settle_ps"]) < 5 and abs(figures["vctrl_drift_mv"]) < 0.5


def test_real_settled_run_from_the_command(tmp_path):
    done = command(SETTLED, "--vdd", VDD, "--ratio", 14.5, "--tau", SETTLED_TAU)
    assert done.returncode == 0, done.stderr
    assert "locked = 1" in done.stdout.splitlines()
    assert command(SETTLED, "--vdd", VDD, "--ratio", 14.5).returncode == 2

    lines = SETTLED.read_text().split("\n")
    lines[1000] = lines[1000].replace(lines[1000].split()[5], "0.3x5", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(lines))
    fails(tmp_path / "garbled.dat", "not a number")


def test_real_cut_run_is_too_short_for_the_default_window():
    done = command(REAL, "--vdd", VDD, "--tau", TAU)
    assert done.returncode == 2
    assert "too short" in done.stderr


# ----------------------------------------------------------------------------
# Command and bad input
# ----------------------------------------------------------------------------

def write(path, waves):
    names = ["time", *lockjudge.REQUIRED]
    table = np.column_stack([waves[name] for name in names])
    header = " ".join(["time", *(f"v(xpll.{name})" for name in lockjudge.REQUIRED)])
    np.savetxt(path, table[::5], header=header, comments="")


def command(*words):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "lockjudge.py"), *map(str, words)],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def loop_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("judge") / "loop.dat"
    write(path, modulated_run([14, 16, 13, 15], 14.5))
    return path


def fails(path, message):
    done = command(path, "--vdd", VDD, "--tau", TAU)
    assert done.returncode == 2
    assert message in done.stderr
    assert done.stdout == ""


def test_command_prints_figures(loop_file):
    done = command(loop_file, "--vdd", VDD, "--tau", TAU)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert printed["locked"] == "1"
    assert printed["judged_cycles"] == "60"
    for name in ("max_pulse_ps", "count_errors", "divider_cycles", "slips", "initial_error_ps",
                 "final_error_ps", "judged_cycles", "settle_ps", "vctrl_drift_mv", "tail_ps", "offset_ps"):
        assert name in printed
    assert float(printed["tau_ns"]) == pytest.approx(TAU * 1e9)


def test_missing_file_fails(tmp_path):
    fails(tmp_path / "absent.dat", "was not written")


def test_garbled_value_fails(tmp_path, loop_file):
    lines = loop_file.read_text().split("\n")
    lines[100] = lines[100].replace(lines[100].split()[2], "garbage", 1)
    (tmp_path / "loop.dat").write_text("\n".join(lines))
    fails(tmp_path / "loop.dat", "not a number")


def test_value_that_is_not_finite_fails(tmp_path, loop_file):
    lines = loop_file.read_text().split("\n")
    lines[100] = lines[100].replace(lines[100].split()[11], "nan", 1)
    (tmp_path / "loop.dat").write_text("\n".join(lines))
    fails(tmp_path / "loop.dat", "not finite")


def test_cut_row_fails(tmp_path, loop_file):
    lines = loop_file.read_text().split("\n")
    lines[100] = " ".join(lines[100].split()[:-1])
    (tmp_path / "loop.dat").write_text("\n".join(lines))
    fails(tmp_path / "loop.dat", "columns")


def test_missing_column_fails(tmp_path, loop_file):
    text = loop_file.read_text().replace("v(xpll.vctrl)", "v(xpll.vtune)", 1)
    (tmp_path / "loop.dat").write_text(text)
    fails(tmp_path / "loop.dat", "vctrl")


def test_header_alone_fails(tmp_path, loop_file):
    (tmp_path / "loop.dat").write_text(loop_file.read_text().split("\n")[0] + "\n")
    fails(tmp_path / "loop.dat", "fewer than two rows")


def test_empty_file_fails(tmp_path):
    (tmp_path / "loop.dat").write_text("")
    fails(tmp_path / "loop.dat", "name the columns")


def test_short_run_fails(tmp_path):
    write(tmp_path / "loop.dat", loop_run(cycles=50))
    fails(tmp_path / "loop.dat", "too short")


def test_window_without_two_blocks_fails():
    with pytest.raises(lockjudge.JudgeError):
        run(loop_run(), window=15)
