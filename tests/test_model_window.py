# ----------------------------------------------------------------------------
# test_model_window.py    tuning table, band search and window margin
# ----------------------------------------------------------------------------

from fractions import Fraction

import pytest

from model.tuning import BANDS, Tuning
from model.window import (chosen_band, count_target, edge_counts, ratios, searched_bands,
                          settled_points, window_margin)

VMID = 0.33


def banked(top=5.0e9, step=0.96, gain=0.55, bend=0.0):
    """Bands falling by step from top, each rising by gain per volt about 0.325 V."""
    table = {}
    for band in range(BANDS):
        middle = top * step ** band
        table[band] = [(v, middle * (1 + gain * (v - 0.325) + bend * (v - 0.325) ** 2))
                       for v in (0.2, 0.325, 0.45)]
    return Tuning(table)


# ----------------------------------------------------------------------------
# Tuning table
# ----------------------------------------------------------------------------

def test_lookup_between_and_beyond_points():
    tuning = Tuning({band: [(0.2, 3e9 + band), (0.45, 3.5e9 + band)] for band in range(BANDS)})
    assert tuning.frequency(0, 0.325) == pytest.approx(3.25e9)
    assert tuning.frequency(0, 0.5) == pytest.approx(3.6e9)
    assert tuning.slope(0, 0.3) == pytest.approx(2e9)
    assert tuning.vctrl_for(0, 3.1e9) == pytest.approx(0.25)
    assert tuning.vctrl_for(0, 2.9e9) == pytest.approx(0.15)


def test_slope_on_each_side_of_a_point():
    tuning = banked(bend=-2.0)
    below, above = tuning.slope(9, 0.325, side=-1), tuning.slope(9, 0.325, side=1)
    assert below > above > 0


def test_read_table(tmp_path):
    path = tmp_path / "tuning.txt"
    path.write_text("# band vctrl_v frequency_hz\n" + "".join(
        f"{band} {v} {f}\n" for band in range(BANDS) for v, f in ((0.2, 3e9), (0.45, 3.5e9))))
    assert Tuning.read(path).frequency(31, 0.45) == pytest.approx(3.5e9)


@pytest.mark.parametrize("text", ["0 0.2\n", "0 0.2 fast\n", "x 0.2 3e9\n", "0 0.2 3e9 1\n"])
def test_garbled_table_is_refused(tmp_path, text):
    path = tmp_path / "tuning.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        Tuning.read(path)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        Tuning.read(tmp_path / "none.txt")


@pytest.mark.parametrize("change", ["missing band", "one point", "falling", "nan", "band 32"])
def test_bad_tables_are_refused(change):
    table = {band: [(0.2, 3e9), (0.45, 3.5e9)] for band in range(BANDS)}
    if change == "missing band":
        del table[7]
    elif change == "one point":
        table[7] = [(0.2, 3e9)]
    elif change == "falling":
        table[7] = [(0.2, 3.5e9), (0.45, 3e9)]
    elif change == "nan":
        table[7] = [(0.2, float("nan")), (0.45, 3e9)]
    else:
        table[32] = [(0.2, 3e9), (0.45, 3.5e9)]
    with pytest.raises(ValueError):
        Tuning(table)


# ----------------------------------------------------------------------------
# Counts and search
# ----------------------------------------------------------------------------

def test_edge_counts():
    # 3.64 GHz over 64 reference cycles at modulus 8 is 116.48 divider periods
    assert edge_counts(3.64e9) == (116, 117)
    assert edge_counts(3.64e9, phases=False) == (116,)
    assert count_target(14, 128) == 116


def test_search_keeps_the_nearer_band():
    tuning = banked()
    target = 3.625e9
    band = chosen_band(tuning, 14, 128, VMID)
    frequencies = [tuning.frequency(code, VMID) for code in range(BANDS)]
    nearest = min(range(BANDS), key=lambda code: abs(frequencies[code] - target))
    assert abs(band - nearest) <= 1
    assert abs(frequencies[band] - target) <= 0.5 * frequencies[band] * 0.04 + 31.25e6


def test_search_follows_both_counts():
    tuning = banked()
    fixed = set(searched_bands(tuning, 14, 128, VMID, phases=False))
    both = set(searched_bands(tuning, 14, 128, VMID))
    assert fixed <= both


def test_target_above_every_band_gives_negative_margin():
    tuning = banked(top=3.0e9)
    points = settled_points(tuning, 16, 0, VMID)
    assert [point.band for point in points] == [0]
    assert points[0].margin_mv < -100


def test_target_below_every_band_gives_negative_margin():
    tuning = banked(top=9.0e9, step=0.99)
    points = settled_points(tuning, 12, 205, VMID)
    assert [point.band for point in points] == [31]
    assert points[0].margin_mv < -100


# ----------------------------------------------------------------------------
# Window margin
# ----------------------------------------------------------------------------

def test_ratios_hold_both_ends():
    every = ratios()
    assert every[0] == (12, 205)
    assert every[-1] == (16, 0)
    assert len(every) == 16 * 256 - (12 * 256 + 205) + 1
    assert ratios(7)[-1] == (16, 0)


@pytest.mark.parametrize("step", [0, -1, 1.5, True])
def test_bad_ratio_step_is_refused(step):
    with pytest.raises(ValueError):
        ratios(step)


# With a very fine bank every target settles near vmid, except at a range end
# that no band reaches at vmid, where vctrl must move out.

@pytest.mark.parametrize("top, end", [(3.9e9, Fraction(16)), (3.3e9 * 1.01 ** 31, Fraction(3277, 256))])
def test_worst_target_at_either_end(top, end):
    tuning = banked(top=top, step=1 / 1.01)
    worst = window_margin(tuning, VMID, step=4)
    assert worst.ratio == end


def test_margin_is_the_nearer_window_edge():
    tuning = banked()
    worst = window_margin(tuning, VMID, step=8)
    expected = min(worst.vctrl - 0.2, 0.45 - worst.vctrl) * 1e3
    assert worst.margin_mv == pytest.approx(expected)
    assert 0 < worst.margin_mv < 125


def test_bad_vmid_is_refused():
    with pytest.raises(ValueError):
        window_margin(banked(), None)
