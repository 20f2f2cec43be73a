# ----------------------------------------------------------------------------
# test_logic_rtl.py    fujor_logic in Icarus: directed cases and reset test
# ----------------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# benches/ is not put on the path, because its scripts share names with
# packages of the project
_spec = importlib.util.spec_from_file_location("reset_bench", ROOT / "benches/reset.py")
reset_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(reset_bench)

LOGIC_TESTBENCH = ROOT / "tests/rtl/tb_fujor_logic.sv"
REGS_TESTBENCH = ROOT / "tests/rtl/tb_fujor_regs.sv"
RESET_BENCH = ROOT / "benches/reset.py"
FAULT = ROOT / "tests/faults/logic_band_no_reset.patch"
REFERENCE_HZ = 250e6
COUNT_HZ = 31.25e6


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def compile_bench(folder, testbench, top, sources):
    output = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output), str(testbench), *map(str, sources)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return output


def verdicts(text, top):
    """PASS and FAIL lines by check name. The closing summary must be there
    and agree with them, or the run counts as broken."""
    found = {}
    for state, name in re.findall(r"(?m)^(PASS|FAIL) (\w+)", text):
        if name in found:
            raise ValueError(f"check {name} reported twice")
        found[name] = state == "PASS"
    summary = re.search(rf"(?m)^{top}: (\d+) checks, (\d+) failures$", text)
    if not found or not summary:
        raise ValueError("testbench output holds no verdicts or no summary")
    if int(summary[1]) != len(found) or int(summary[2]) != sum(not passed for passed in found.values()):
        raise ValueError("testbench summary disagrees with its verdict lines")
    return found


def simulate(bench, top="tb_fujor_logic", **settings):
    plusargs = [f"+{key.upper()}={value}" for key, value in settings.items()]
    done = subprocess.run(["vvp", "-n", str(bench), *plusargs], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = verdicts(done.stdout, top)
    failed = [line for line in done.stdout.splitlines() if line.startswith("FAIL")]
    return found, failed, done.stdout


def write_ring(path, frequencies):
    """Band table as the testbench reads it: band and frequency in Hz."""
    assert len(frequencies) == 32 and all(frequency > 0 for frequency in frequencies)
    lines = ["# band frequency_hz"] + [f"{band} {frequency:.1f}" for band, frequency in enumerate(frequencies)]
    path.write_text("\n".join(lines) + "\n")
    return path


def placed_table(target_hz, code, above_hz, step_hz=200e6, far_step_hz=30e6):
    """Band table, code 0 fastest, with band `code` above_hz over the target.
    Bands within two codes of it are step_hz apart and the rest far_step_hz,
    so that every band stays positive."""
    table = []
    for band in range(32):
        near = max(-2, min(2, code - band))
        table.append(target_hz + above_hz + step_hz * near + far_step_hz * (code - band - near))
    return table


def ratio_hz(L, K):
    return (L + K / 256) * REFERENCE_HZ


@pytest.fixture(scope="module")
def logic(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("logic"), LOGIC_TESTBENCH, "tb_fujor_logic",
                         reset_bench.sources(ROOT))


@pytest.fixture(scope="module")
def regs(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("regs"), REGS_TESTBENCH, "tb_fujor_regs",
                         [ROOT / "rtl/fujor_regs.sv"])


# ----------------------------------------------------------------------------
# Helpers on known inputs
# ----------------------------------------------------------------------------

def test_verdicts_known_answer():
    text = "PASS a x\nFAIL b y\ntb_fujor_logic: 2 checks, 1 failures\n"
    assert verdicts(text, "tb_fujor_logic") == {"a": True, "b": False}


@pytest.mark.parametrize("text", ["", "PASS a x\n", "PASS a x\ntb_fujor_logic: 2 checks, 0 failures\n",
                                  "FAIL a x\ntb_fujor_logic: 1 checks, 0 failures\n",
                                  "PASS a x\nPASS a y\ntb_fujor_logic: 2 checks, 0 failures\n"])
def test_verdicts_garbled(text):
    with pytest.raises(ValueError):
        verdicts(text, "tb_fujor_logic")


def test_placed_table_known_answer():
    table = placed_table(3.625e9, 17, 40e6)
    assert table[17] == pytest.approx(3.665e9)
    assert table[18] == pytest.approx(3.465e9)
    assert table[20] == pytest.approx(3.235e9)
    assert table[14] == pytest.approx(4.095e9)
    assert all(faster > slower for faster, slower in zip(table, table[1:]))


# ----------------------------------------------------------------------------
# Registers
# ----------------------------------------------------------------------------

def test_registers(regs):
    found, failed, _ = simulate(regs, top="tb_fujor_regs")
    assert not failed, failed
    assert {"accept_12_205", "refuse_12_204", "accept_16_0", "refuse_16_1", "refused_keeps_enables",
            "apply_together", "write_one_clears", "set_wins", "reset_forces", "force_on", "force_both",
            "force_off", "force_no_restart", "status_output", "reset_tracking", "tracking_write",
            "tracking_no_restart", "trim_in_use", "trim_end_sticky", "trim_end_set_wins"} <= set(found)


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------
# Each table places one band a set distance above the target and steps
# 200 MHz (6.4 counts) a band. A window reads within one count of the true
# rate, so with 40 MHz (1.3 counts) on one side and 160 MHz on the other
# the nearer band is clear of the quantisation.

SEARCHES = [
    # L, K, code, above_hz, kept, windows
    (14, 128, 17, 40e6, 17, 7),
    (14, 128, 17, 160e6, 18, 7),
    (12, 205, 5, 40e6, 5, 7),
    (16, 0, 26, 160e6, 27, 7),
    (14, 0, 0, 40e6, 0, 7),
    (14, 0, 0, 160e6, 1, 7),
    (15, 3, 30, 160e6, 31, 7),
    (15, 3, 31, 40e6, 31, 6),
    (14, 128, 0, -200e6, 0, 6),
]


@pytest.mark.parametrize("L, K, code, above, kept, windows", SEARCHES)
def test_search(logic, tmp_path, L, K, code, above, kept, windows):
    ring = write_ring(tmp_path / "ring.txt", placed_table(ratio_hz(L, K), code, above))
    found, failed, _ = simulate(logic, case="search", ring=ring, l=L, k=K, expect_band=kept,
                                expect_windows=windows)
    assert not failed, failed
    assert set(found) == {"startup", "search_band", "search_time", "search_modulus", "no_unknown",
                          "output_follows_lock"}


def test_search_default_table(logic):
    # 7.1625 GHz less 200 MHz a band puts 3.625 GHz 62.5 MHz above band 18
    found, failed, _ = simulate(logic, case="search", expect_band=18)
    assert not failed, failed


@pytest.mark.parametrize("cycles", [0, 100, 3 * 72 + 30, 430, 503])
def test_write_restarts_search(logic, cycles):
    found, failed, _ = simulate(logic, case="write_restart", expect_band=18, write_at=cycles)
    assert not failed, failed
    assert {"restart_begins", "restart_band", "restart_time"} <= set(found)


# ----------------------------------------------------------------------------
# Lock and loss of lock
# ----------------------------------------------------------------------------

# 313 windows hold 20,032 reference cycles of lock
@pytest.mark.parametrize("K, offset, band", [(128, 0, 18), (0, 0, 18), (3, -1000, 18), (3, 1000, 18)])
def test_lock(logic, K, offset, band):
    found, failed, _ = simulate(logic, case="lock", k=K, offset=offset, expect_band=band, hold_windows=313)
    assert not failed, failed
    assert {"lock_declared", "lock_held", "closed_modulus"} <= set(found)


def test_break_before_lock_ignored(logic):
    found, failed, _ = simulate(logic, case="acquire_break", expect_band=18)
    assert not failed, failed
    assert "break_ignored" in found


@pytest.mark.parametrize("glitch", ["missing", "extra"])
def test_loss_of_lock(logic, glitch):
    found, failed, _ = simulate(logic, case="missing_edge", glitch=glitch, expect_band=18)
    assert not failed, failed
    assert {"loss_detected", "loss_output_cleared", "research", "relock_sticky", "sticky_cleared",
            "output_follows_lock"} <= set(found)


def test_apply_and_refused_apply(logic):
    found, failed, _ = simulate(logic, case="apply", expect_band=18)
    assert not failed, failed
    assert {"refused_kept", "apply_research", "apply_transfer", "relock_declared", "output_follows_lock"} <= set(found)


def test_apply_during_transfer(logic):
    # 15 + 3/256 is 3.762 GHz, 0.8 MHz below band 17 of the default table
    found, failed, _ = simulate(logic, case="apply_twice", expect_band=17)
    assert not failed, failed
    assert {"second_band", "second_time", "second_transfer"} <= set(found)


def test_band_override(logic):
    found, failed, _ = simulate(logic, case="override")
    assert not failed, failed


# ----------------------------------------------------------------------------
# Trim tracking
# ----------------------------------------------------------------------------
# The testbench drives hi and lo itself after lock, so the step count, the
# direction, the spacing and the end of the trim are known exactly.

def test_tracking(logic):
    found, failed, _ = simulate(logic, case="tracking", expect_band=18)
    assert not failed, failed
    assert {"track_up", "track_first", "track_slow_fast", "track_persist", "track_down", "track_both",
            "track_disabled", "track_override", "track_end", "track_end_clear", "track_restart",
            "track_relock", "no_unknown", "output_follows_lock"} <= set(found)


def test_tracking_catches_wrong_sign(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    with (ROOT / "tests/faults/trim_step_sign.patch").open() as patch:
        subprocess.run(["patch", "-p1", "-s", "-d", str(copy)], stdin=patch, check=True)
    bench = compile_bench(tmp_path, LOGIC_TESTBENCH, "tb_fujor_logic", reset_bench.sources(copy))
    found, failed, _ = simulate(bench, case="tracking", expect_band=18)
    assert not found["track_up"] and not found["track_down"], failed


# ----------------------------------------------------------------------------
# Output enable
# ----------------------------------------------------------------------------
# Every case checks that output_en equals locked at each reference cycle while
# it is not forced. This one forces it both ways through a search, a lock and
# an apply.

def test_output_force(logic):
    found, failed, _ = simulate(logic, case="output_force", expect_band=18)
    assert not failed, failed
    assert {"force_on_search", "force_off_wins", "force_off_locked", "force_released", "force_on_apply",
            "status_output", "output_follows_lock"} <= set(found)


# ----------------------------------------------------------------------------
# Calibration failure
# ----------------------------------------------------------------------------
# In ring mode the divider keeps following the table after release, so the
# loop never pulls in and every attempt runs out of time.

CAL_FAILS = [
    # code, above_hz, step_hz, kept
    (0, -200e6, 100e6, 0),
    (31, 200e6, 100e6, 31),
    (12, 150e6, 400e6, 12),
]


@pytest.mark.parametrize("code, above, step, kept", CAL_FAILS)
def test_cal_fail(logic, tmp_path, code, above, step, kept):
    ring = write_ring(tmp_path / "ring.txt", placed_table(ratio_hz(14, 128), code, above, step))
    found, failed, _ = simulate(logic, case="cal_fail", ring=ring, divider="ring", expect_band=kept)
    assert not failed, failed
    assert {"cal_fail", "cal_fail_band", "safe_state", "apply_leaves_fail", "output_follows_lock"} <= set(found)


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def run_reset(*arguments, env=None):
    return subprocess.run([sys.executable, str(RESET_BENCH), *arguments], capture_output=True, text=True,
                          timeout=300, env=env)


def test_reset_clean(tmp_path):
    done = run_reset("--folder", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["unknown_outputs = 0"]


def test_reset_catches_register_without_reset(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "benches/reset", copy / "benches/reset")
    with FAULT.open() as patch:
        subprocess.run(["patch", "-p1", "-s", "-d", str(copy)], stdin=patch, check=True)
    done = run_reset("--root", str(copy), "--folder", str(tmp_path / "run"))
    assert done.returncode == 0, done.stderr
    figure = re.fullmatch(r"unknown_outputs = (\d+)", done.stdout.strip())
    assert figure and int(figure[1]) == 10, done.stdout
    assert "unknown output band[4]" in done.stderr


def test_reset_without_iverilog(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    done = run_reset("--folder", str(tmp_path / "run"), env=env)
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout
    assert "iverilog not found" in done.stderr


def test_reset_missing_source(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "benches/reset", copy / "benches/reset")
    (copy / "rtl/fujor_counter.sv").unlink()
    done = run_reset("--root", str(copy), "--folder", str(tmp_path / "run"))
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout


def test_reset_compile_error(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "benches/reset", copy / "benches/reset")
    (copy / "rtl/fujor_counter.sv").write_text("module fujor_counter (\n")
    done = run_reset("--root", str(copy), "--folder", str(tmp_path / "run"))
    assert done.returncode != 0
    assert "compilation failed" in done.stderr
    assert "unknown_outputs" not in done.stdout


def closing(unknown, named, bits=33, samples=5000, lock=1):
    lines = [f"unknown output {name}, first at 100 ps" for name in named]
    return "\n".join(lines + [f"tb_reset: {bits} output bits, {samples} samples, lock {lock}, {unknown} unknown"])


def test_unknown_outputs_known_answer():
    assert reset_bench.unknown_outputs(closing(0, [])) == 0
    assert reset_bench.unknown_outputs(closing(2, ["band[0]", "hold"])) == 2


@pytest.mark.parametrize("text", ["", closing(1, []), closing(0, ["hold"]), closing(0, [], bits=32),
                                  closing(0, [], samples=10), closing(0, [], lock=0),
                                  closing(0, []) + "\n" + closing(0, [])])
def test_unknown_outputs_garbled(text):
    with pytest.raises(reset_bench.BenchError):
        reset_bench.unknown_outputs(text)
