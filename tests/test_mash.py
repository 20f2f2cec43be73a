# ----------------------------------------------------------------------------
# test_mash.py    fujor_mash in Icarus against its requirements
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.mash import Mash, sequence  # noqa: E402

SOURCES = ["rtl/fujor_lfsr.sv", "rtl/fujor_mash.sv"]
TESTBENCH = ROOT / "tests/rtl/tb_fujor_mash.sv"
FAULT = ROOT / "tests/faults/dither_last_stage.patch"
RECORD = 65536


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def compile_bench(folder, root):
    """Compile the testbench against the sources under root."""
    output = folder / "tb_fujor_mash.vvp"
    command = ["iverilog", "-g2012", "-s", "tb_fujor_mash", "-o", str(output), str(TESTBENCH),
               *(str(root / source) for source in SOURCES)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return output


def verdicts(text):
    """PASS and FAIL lines of the testbench by check name. The closing
    summary line must be there and agree, or the run counts as broken."""
    found = dict((name, state == "PASS") for state, name in re.findall(r"(?m)^(PASS|FAIL) (\w+)", text))
    summary = re.search(r"(?m)^tb_fujor_mash: (\d+) checks, (\d+) failures$", text)
    if not found or not summary:
        raise ValueError("testbench output holds no verdicts or no summary")
    if int(summary[1]) != len(found) or int(summary[2]) != sum(not passed for passed in found.values()):
        raise ValueError("testbench summary disagrees with its verdict lines")
    return found


def read_dump(path, cycles):
    """One modulus a line, exactly `cycles` lines."""
    words = Path(path).read_text().split()
    if len(words) != cycles or not all(word.isdigit() for word in words):
        raise ValueError(f"{path}: expected {cycles} moduli, one a line")
    return [int(word) for word in words]


def simulate(bench, folder, cycles=RECORD, **settings):
    """Run the testbench once; return its verdicts and the dumped moduli."""
    dump = folder / "moduli_{}.txt".format("_".join(f"{key}{value}" for key, value in sorted(settings.items())))
    plusargs = [f"+{key}={value}" for key, value in settings.items()] + [f"+CYCLES={cycles}", f"+DUMP={dump}"]
    done = subprocess.run(["vvp", "-n", str(bench), *plusargs], capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return verdicts(done.stdout), read_dump(dump, cycles)


def shortest_period(values, start=0):
    """Smallest P such that values[n] == values[n + P] for every n >= start,
    with at least two whole periods inside the record, or None."""
    span = len(values) - start
    for period in range(1, span // 2 + 1):
        if values[start + period:] == values[start:len(values) - period]:
            return period
    return None


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("product"), ROOT)


@pytest.fixture(scope="module")
def faulty(tmp_path_factory):
    copy = tmp_path_factory.mktemp("fault")
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    with FAULT.open() as patch:
        subprocess.run(["patch", "-p1", "-s", "-d", str(copy)], stdin=patch, check=True)
    return compile_bench(copy, copy)


# ----------------------------------------------------------------------------
# Helpers on known inputs
# ----------------------------------------------------------------------------

def test_verdicts_known_answer():
    text = "PASS reset x\nFAIL mean y\ntb_fujor_mash: 2 checks, 1 failures\n"
    assert verdicts(text) == {"reset": True, "mean": False}


@pytest.mark.parametrize("text", ["", "PASS reset x\n", "PASS reset x\ntb_fujor_mash: 2 checks, 0 failures\n",
                                  "FAIL reset x\ntb_fujor_mash: 1 checks, 0 failures\n"])
def test_verdicts_garbled(text):
    with pytest.raises(ValueError):
        verdicts(text)


def test_dump_garbled(tmp_path):
    path = tmp_path / "dump.txt"
    path.write_text("14\n15\nx\n")
    with pytest.raises(ValueError):
        read_dump(path, 3)
    with pytest.raises(ValueError):
        read_dump(path, 4)
    with pytest.raises(FileNotFoundError):
        read_dump(tmp_path / "missing.txt", 3)


def test_shortest_period_known_answer():
    assert shortest_period([3, 1, 4, 1, 5] * 4) == 5
    assert shortest_period([9, 9] + [3, 1, 4] * 4, start=2) == 3
    assert shortest_period([3, 1, 4, 1, 5] * 4, start=0) != 10
    assert shortest_period([1, 2, 3, 4, 5, 6, 7]) is None
    assert shortest_period([1, 2, 3, 1, 2]) is None


# ----------------------------------------------------------------------------
# Mean, range, integer mode and reset
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("dither", [0, 1])
@pytest.mark.parametrize("L, K", [(14, 1), (14, 3), (14, 128), (14, 255), (14, 0), (12, 255), (16, 1)])
def test_checks(product, tmp_path, L, K, dither):
    found, moduli = simulate(product, tmp_path, L=L, K=K, DITHER=dither)
    assert all(found.values()), found
    assert set(found) == {"reset", "range", "mean", "integer", "reset_async", "restart"}

    # the mean over the record, with the few counts that the model says are
    # still held in the differentiators
    mash = Mash(L, K, dither)
    assert [mash.step() for _ in range(RECORD)] == moduli
    assert 256 * (sum(moduli) - RECORD * L - mash.residue()) == RECORD * K - mash.error[0]
    assert min(moduli) >= L - 3 and max(moduli) <= L + 4
    if K == 0:
        assert set(moduli) == {L}


# ----------------------------------------------------------------------------
# Bit-exact Python copy
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("K", [3, 128])
def test_model_bit_exact(product, tmp_path, K):
    _, moduli = simulate(product, tmp_path, cycles=20480, L=14, K=K, DITHER=1)
    assert moduli == sequence(14, K, 1, 20480)


# ----------------------------------------------------------------------------
# Periodicity at K = 128
# ----------------------------------------------------------------------------

def test_dither_breaks_period(product, tmp_path):
    _, moduli = simulate(product, tmp_path, L=14, K=128, DITHER=1)
    assert shortest_period(moduli, start=16) is None


def test_undithered_repeats(product, tmp_path):
    _, moduli = simulate(product, tmp_path, L=14, K=128, DITHER=0)
    assert shortest_period(moduli, start=16) == 4


def test_last_stage_dither_repeats(faulty, tmp_path):
    _, moduli = simulate(faulty, tmp_path, L=14, K=128, DITHER=1)
    period = shortest_period(moduli, start=16)
    assert period is not None and period <= 2048, period


# ----------------------------------------------------------------------------
# Listed miss: no repeat within 65,536 cycles
# ----------------------------------------------------------------------------
# An 8-bit LFSR (period 255) beside an 8-bit first accumulator (period 256 at
# K = 128) brings the whole modulator state back after 65,280 cycles, so the
# dithered output repeats inside 65,536. The case stays in as a listed miss
# (signoff/pending, mash_period_65536).

def repeat_within(values, longest, window=64):
    """Smallest P <= longest with values[n] == values[n + P] for every n in the record, or None."""
    text = bytes(values)
    head = text[:window]
    period = text.find(head, 1)
    while 0 < period <= longest:
        if text[period:] == text[:len(text) - period]:
            return period
        period = text.find(head, period + 1)
    return None


def test_repeat_within_known_answer():
    assert repeat_within([3, 1, 4, 1, 5, 9] * 50, 100, window=4) == 6
    assert repeat_within(list(range(200)), 100, window=4) is None
    assert repeat_within([7] * 5 + [3, 1, 4, 1, 5, 9] * 50, 100, window=4) is None


@pytest.mark.xfail(strict=True, reason="state period 65,280 < 65,536 with an 8-bit LFSR; listed miss mash_period_65536")
def test_dither_no_repeat_within_65536(product, tmp_path):
    _, moduli = simulate(product, tmp_path, cycles=2 * RECORD, L=14, K=128, DITHER=1)
    assert repeat_within(moduli[16:], RECORD) is None
