# ----------------------------------------------------------------------------
# test_mash_model.py    Python copy of the modulator on known answers
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.mash import Lfsr, Mash, sequence  # noqa: E402


def state_period(mash, limit):
    """Cycles until the whole modulator state comes back, or None."""
    seen = {}
    for cycle in range(limit):
        state = mash.state()
        if state in seen:
            return cycle - seen[state]
        seen[state] = cycle
        mash.step()
    return None


def test_lfsr_maximal_length():
    lfsr, states = Lfsr(), []
    for _ in range(255):
        states.append(lfsr.state)
        lfsr.step()
    assert sorted(states) == list(range(1, 256))
    assert lfsr.state == states[0]


def test_lfsr_first_bits():
    # seed 0x01 shifts towards bit 7, so the eighth bit is the first one
    lfsr, bits = Lfsr(), []
    for _ in range(9):
        bits.append(lfsr.dither)
        lfsr.step()
    assert bits == [0, 0, 0, 0, 0, 0, 0, 1, 0]


def test_half_fraction_by_hand():
    # K = 128 without dither: carries (c1, c2, c3) of 000, 101, 010, 100 repeat
    assert sequence(14, 128, 0, 8) == [14, 16, 13, 15, 14, 16, 13, 15]


def test_integer_mode():
    assert sequence(13, 0, 1, 100) == [13] * 100
    mash = Mash(14, 3, 1)
    for _ in range(1000):
        mash.step()
    mash.K = 0
    assert [mash.step() for _ in range(4)] == [14] * 4
    assert mash.error == [0, 0, 0] and mash.residue() == 0


@pytest.mark.parametrize("dither", [0, 1])
@pytest.mark.parametrize("K", [1, 3, 128, 255])
def test_mean_exact(K, dither):
    mash, cycles = Mash(14, K, dither), 65536
    total = sum(mash.step() - 14 for _ in range(cycles))
    assert 256 * (total - mash.residue()) == cycles * K - mash.error[0]
    assert -1 <= mash.residue() <= 2


def test_range_every_fraction():
    reached = set()
    for K in range(1, 256):
        moduli = sequence(14, K, 1, 2048)
        assert min(moduli) >= 11 and max(moduli) <= 18, K
        reached.update(moduli)
    assert reached == set(range(11, 19))
    assert min(sequence(12, 1, 1, 4096)) == 9
    assert max(sequence(16, 254, 1, 4096)) == 20


def test_state_periods():
    # lcm of the LFSR period 255 with the dithered accumulator periods
    assert state_period(Mash(14, 128, 1), 70000) == 65280
    assert state_period(Mash(14, 3, 1), 140000) == 130560
    assert state_period(Mash(14, 128, 0), 100) == 4


@pytest.mark.parametrize("L, K, dither", [(32, 3, 1), (14, 256, 1), (14, -1, 1), (14, "3", 1), (14.0, 3, 1),
                                          (14, 3, 2), (14, True, 1)])
def test_garbled_settings(L, K, dither):
    with pytest.raises(ValueError):
        Mash(L, K, dither)


@pytest.mark.parametrize("cycles", [-1, 2.5, "10"])
def test_garbled_cycles(cycles):
    with pytest.raises(ValueError):
        sequence(14, 3, 1, cycles)
