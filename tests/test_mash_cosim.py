# ----------------------------------------------------------------------------
# test_mash_cosim.py    Decoding of co-simulated moduli
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/cosim"))
sys.path.insert(0, str(ROOT))

import check_cosim  # noqa: E402
from model.mash import sequence  # noqa: E402

CASES = ROOT / "tests/cases"
VDD = 0.7


def ramp(moment, start, width, low, high):
    """A level moving linearly from low to high over width after start."""
    if moment <= start:
        return low
    if moment >= start + width:
        return high
    return low + (high - low) * (moment - start) / width


def write_waves(path, moduli, delay=20e-12, period=2.5e-9, release=3.6e-9, inverted=False, during_reset=14):
    """A 400 MHz divider clock, reset released at `release`, and p0 to p4
    taking each modulus `delay` after its rising edge."""
    step, first = 5e-12, 1e-9
    edges = [first + n * period for n in range(int(release / period) + 1, int(release / period) + len(moduli) + 2)]
    held = [(0.0, during_reset)] + [(edge + delay, modulus) for edge, modulus in zip(edges, moduli)]
    lines = [" time v(div) v(rstn) v(p0) v(p1) v(p2) v(p3) v(p4)"]
    for index in range(int((edges[-1] + period) / step)):
        moment = index * step
        phase = (moment - first) % period if moment >= first else period
        clock = VDD if phase < period / 2 else 0.0
        clock = VDD - clock if inverted else clock
        reset = ramp(moment, release, 20e-12, 0.0, VDD)
        bits = []
        for bit in range(5):
            level = 0.0
            for (start, before), (change, after) in zip(held, held[1:] + [(1.0, held[-1][1])]):
                if start <= moment < change + 10e-12:
                    level = ramp(moment, change, 10e-12, VDD * (before >> bit & 1), VDD * (after >> bit & 1))
                    break
            bits.append(level)
        lines.append(" ".join(f"{value:.10e}" for value in [moment, clock, reset, *bits]))
    path.write_text("\n".join(lines) + "\n")


def test_known_answer(tmp_path, capsys):
    path = tmp_path / "waves.txt"
    write_waves(path, sequence(14, 128, 1, 12))
    during_reset, moduli, settle = check_cosim.decode(check_cosim.read_waves(path), VDD)
    assert during_reset == 14
    assert moduli[:12] == sequence(14, 128, 1, 12)
    assert settle == pytest.approx(25e-12, abs=3e-12)

    check_cosim.main([str(path), "--vdd", str(VDD), "--cycles", "12"])
    printed = capsys.readouterr().out
    assert "cosim_mismatches = 0" in printed and "cosim_cycles = 12" in printed


def test_late_bits_settle_later(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, sequence(14, 128, 1, 12), delay=60e-12)
    _, _, settle = check_cosim.decode(check_cosim.read_waves(path), VDD)
    assert settle == pytest.approx(65e-12, abs=3e-12)


def test_wrong_modulus_fails(tmp_path):
    path = tmp_path / "waves.txt"
    moduli = sequence(14, 128, 1, 12)
    moduli[5] = 17
    write_waves(path, moduli)
    with pytest.raises(SystemExit) as stop:
        check_cosim.main([str(path), "--vdd", str(VDD), "--cycles", "12"])
    assert stop.value.code == 1


def test_wrong_reset_value_fails(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, sequence(14, 128, 1, 12), during_reset=0)
    with pytest.raises(SystemExit) as stop:
        check_cosim.main([str(path), "--vdd", str(VDD), "--cycles", "12"])
    assert stop.value.code == 1


def test_swapped_clock_edge_fails(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, sequence(14, 128, 1, 12), inverted=True)
    with pytest.raises(SystemExit) as stop:
        check_cosim.main([str(path), "--vdd", str(VDD), "--cycles", "12"])
    assert stop.value.code == 1


def test_short_record_fails(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, sequence(14, 128, 1, 12))
    with pytest.raises(SystemExit) as stop:
        check_cosim.main([str(path), "--vdd", str(VDD), "--cycles", "50"])
    assert stop.value.code == 1


@pytest.mark.parametrize("name", ["cosim_waves_no_p4.txt", "cosim_waves_garbled.txt", "missing.txt"])
def test_bad_file_fails(name):
    with pytest.raises(SystemExit) as stop:
        check_cosim.main([str(CASES / name), "--vdd", str(VDD)])
    assert stop.value.code not in (0, None)
