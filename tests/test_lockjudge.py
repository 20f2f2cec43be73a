# ----------------------------------------------------------------------------
# test_lockjudge.py    lock judge on waveforms with known answers
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import lockjudge  # noqa: E402

VDD = 0.7
TREF = 4e-9
STEP = 2e-12
EDGE = 10e-12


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


def loop_run(cycles=60, modulus=14, lag_ps=100, up_width=100e-12, wide=None, drop=None, extra_ck=None, sequence=None):
    """Reference at 250 MHz, a divider edge lag_ps after each reference edge,
    and modulus oscillator cycles in each divider cycle. A sequence gives the
    modulus of each divider cycle instead; its word is set 0.8 ns before the
    edge that begins the cycle, as the logic clock does."""
    time = np.arange(0, cycles * TREF, STEP)
    ref_rise = np.arange(1, cycles) * TREF
    div_rise = ref_rise + lag_ps * 1e-12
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
    settings = dict(vdd=VDD, window=40, pulse_limit=1e-9, settle_cycles=2, sample_delay=50e-12, lag=0) | options
    return lockjudge.judge(waves, **settings)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_run_is_locked():
    figures = run(loop_run())
    assert figures["locked"] == 1
    assert figures["count_errors"] == 0 and figures["slips"] == 0
    assert figures["max_pulse_ps"] == pytest.approx(100, abs=2)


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
    assert run(loop_run(wide=(5, 1.5e-9)))["locked"] == 1


def test_widest_pulse_from_either_output():
    waves = loop_run(up_width=300e-12)
    reference = np.arange(1, 60) * TREF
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
    sequence = [14, 15, 13, 16, 14, 12, 17] * 9
    assert run(loop_run(sequence=sequence))["count_errors"] == 0
    late = run(loop_run(sequence=sequence), lag=1)
    assert late["count_errors"] > late["divider_cycles"] // 2


def test_missing_divider_edge_is_a_slip():
    figures = run(loop_run(drop=30))
    assert figures["slips"] >= 1
    assert figures["locked"] == 0


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def write(path, waves):
    names = ["time", *lockjudge.REQUIRED]
    table = np.column_stack([waves[name] for name in names])
    header = " ".join(["time", *(f"v(xpll.{name})" for name in lockjudge.REQUIRED)])
    np.savetxt(path, table[::5], header=header, comments="")


def command(*words):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "lockjudge.py"), *map(str, words)],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    write(tmp_path / "loop.dat", loop_run())
    done = command(tmp_path / "loop.dat", "--vdd", VDD)
    assert done.returncode == 0, done.stderr
    assert "locked = 1" in done.stdout


def test_missing_file_fails(tmp_path):
    done = command(tmp_path / "absent.dat", "--vdd", VDD)
    assert done.returncode != 0 and "cannot read" in done.stderr


def test_garbled_value_fails(tmp_path):
    write(tmp_path / "loop.dat", loop_run())
    lines = (tmp_path / "loop.dat").read_text().split("\n")
    lines[100] = lines[100].replace(lines[100].split()[2], "garbage", 1)
    (tmp_path / "loop.dat").write_text("\n".join(lines))
    assert command(tmp_path / "loop.dat", "--vdd", VDD).returncode != 0


def test_missing_column_fails(tmp_path):
    waves = loop_run()
    write(tmp_path / "loop.dat", waves)
    text = (tmp_path / "loop.dat").read_text().replace("v(xpll.ck)", "v(xpll.clock)", 1)
    (tmp_path / "loop.dat").write_text(text)
    done = command(tmp_path / "loop.dat", "--vdd", VDD)
    assert done.returncode != 0 and "ck" in done.stderr


def test_short_run_fails():
    with pytest.raises(lockjudge.JudgeError):
        run(loop_run(cycles=20))
