# ----------------------------------------------------------------------------
# test_bias.py    bias bench start-up judgement
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bias.sp"

# The bench's own parameters and .control section run against ideal current
# sources in place of the bias and its loads. Each source steps through the
# values that the deck measures: on at 0.29 us, shut down at 0.59 us, on again
# at 0.89 us, and after the slow ramp at 11.9 us.
STAND_IN = """\
* bias bench judgement on stand-in currents
.param vdd=0.7 rscale=1.0
.param fast_at = 10n
.param slow_at = 1
{params}
{sources}
Vvmid vmid_fast 0 0.32
{control}
.end
"""


def source(name, on, off, again, slow):
    steps = f"pwl(0 {on} 0.3u {on} 0.31u {off} 0.6u {off} 0.61u {again} 0.9u {again} 0.95u {slow} 13u {slow})"
    return f"V{name} {name}_node 0 0\nI{name} 0 {name}_node {steps}"


def judged(tmp_path, cp=(10e-6, 1e-9, 10e-6, 10e-6), ring=(33e-6, 3e-9, 33e-6, 33e-6),
           cp_ref=10e-6, ring_ref=33e-6, leave_out=()):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the path")
    text = DECK.read_text()
    params = "\n".join(line for line in text.splitlines() if line.startswith(".csparam"))
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    control = control.replace(".control", ".control\nset num_threads=1", 1)
    currents = {"cp_fast": cp, "ring_fast": ring, "cp_slow": (cp[3],) * 4, "ring_slow": (ring[3],) * 4,
                "cp_ref": (cp_ref,) * 4, "ring_ref": (ring_ref,) * 4}
    sources = "\n".join(source(name, *values) for name, values in currents.items() if name not in leave_out)
    deck = tmp_path / "bias.sp"
    deck.write_text(STAND_IN.format(params=params, sources=sources, control=control))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    values = {name: float(word) for name, word in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}
    errors = [line for line in output.splitlines() if re.search(r"^\s*Error|error:", line, re.IGNORECASE)]
    return values, errors


def test_a_bias_at_its_reference_starts(tmp_path):
    values, errors = judged(tmp_path)
    assert errors == []
    assert (values["started"], values["restarted"]) == (1, 1)
    assert values["ibias_cp_ua"] == pytest.approx(10.0)
    assert values["ibias_ring_ua"] == pytest.approx(33.0)
    assert values["ref_ring_ua"] == pytest.approx(33.0)
    assert values["off_na"] == pytest.approx(3.0)


def test_the_level_of_the_reference_is_not_judged(tmp_path):
    scaled = judged(tmp_path, cp=(13e-6, 1e-9, 13e-6, 13e-6), ring=(45e-6, 3e-9, 45e-6, 45e-6),
                    cp_ref=13e-6, ring_ref=45e-6)[0]
    assert (scaled["started"], scaled["restarted"]) == (1, 1)


@pytest.mark.parametrize("branch", ["cp", "ring"])
@pytest.mark.parametrize("share, started", [(0.006, 1), (0.015, 0), (-0.015, 0)])
def test_a_ramp_away_from_the_reference(tmp_path, branch, share, started):
    currents = {"cp": (10e-6, 1e-9, 10e-6, 10e-6), "ring": (33e-6, 3e-9, 33e-6, 33e-6)}
    on, off, again, slow = currents[branch]
    currents[branch] = (on * (1 + share), off, again, slow)
    values = judged(tmp_path, *currents.values())[0]
    assert values["started"] == started
    assert values["restarted"] == 1


def test_a_slow_ramp_that_stays_off_is_no_start(tmp_path):
    values = judged(tmp_path, cp=(10e-6, 1e-9, 10e-6, 2e-9))[0]
    assert (values["started"], values["restarted"]) == (0, 1)


def test_no_restart_after_the_enable_cycle(tmp_path):
    values = judged(tmp_path, ring=(33e-6, 3e-9, 1e-9, 33e-6))[0]
    assert (values["started"], values["restarted"]) == (1, 0)


@pytest.mark.parametrize("ratio, started", [(15, 1), (7, 0)])
def test_the_reference_must_stand_above_the_shut_down_current(tmp_path, ratio, started):
    off = 10e-6 / ratio
    for cp, ring in (((10e-6, off, 10e-6, 10e-6), (33e-6, 3e-9, 33e-6, 33e-6)),
                     ((10e-6, 1e-9, 10e-6, 10e-6), (33e-6, 3.3 * off, 33e-6, 33e-6))):
        values = judged(tmp_path, cp, ring)[0]
        assert (values["started"], values["restarted"]) == (started, started)


def test_a_bias_and_reference_stuck_together_is_no_start(tmp_path):
    values = judged(tmp_path, cp=(2e-9,) * 4, ring=(6e-9, 3e-9, 6e-9, 6e-9), cp_ref=2e-9, ring_ref=6e-9)[0]
    assert (values["started"], values["restarted"]) == (0, 0)


def test_the_larger_shut_down_current_is_printed_either_way(tmp_path):
    first = judged(tmp_path, cp=(10e-6, 40e-9, 10e-6, 10e-6))[0]
    second = judged(tmp_path, ring=(33e-6, 50e-9, 33e-6, 33e-6))[0]
    assert (first["off_na"], second["off_na"]) == (pytest.approx(40.0), pytest.approx(50.0))


def test_a_missing_reference_fails(tmp_path):
    values, errors = judged(tmp_path, leave_out=("cp_ref",))
    assert errors
    assert values.get("started") != 1
