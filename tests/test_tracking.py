# ----------------------------------------------------------------------------
# test_tracking.py    control window after a temperature and supply drift
# ----------------------------------------------------------------------------

import importlib.util
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("tracking_bench", ROOT / "benches" / "tracking.py")
tracking = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tracking)

from model.window import ratios  # noqa: E402

FREF = 250e6
LOW  = Fraction(12 * 256 + 205, 256)


def extreme(name, table):
    return tracking.read_extreme(CASES / f"tracking_{table}.txt", name)


def flat_vctrl(frequency, scale):
    """Control voltage of the flat tables: 3.6 GHz at 0.325 V and 4 GHz/V, times scale."""
    return 0.325 + (frequency / scale - 3.6e9) / 4e9


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# With every band alike the settled vctrl does not depend on the band that
# the search picks, so the worst case follows from the ends of the range.

def test_faster_settle_extreme_leaves_the_bottom_of_the_window():
    cold, hot = extreme("cold", "flat_base"), extreme("hot", "flat_fast")
    worst = tracking.worst_drifts([cold, hot], ratios())

    case = worst[("cold", "hot")]
    assert case.ratio == LOW
    assert case.vctrl == pytest.approx(flat_vctrl(float(LOW) * FREF, 1.04), abs=1e-7)
    assert case.margin_mv == pytest.approx(-5.722, abs=0.01)
    assert case.vlock == pytest.approx(flat_vctrl(float(LOW) * FREF, 1.0), abs=1e-7)
    assert case.move_pct == pytest.approx(4.0, abs=1e-6)

    back = worst[("hot", "cold")]
    assert back.ratio == 16
    assert back.margin_mv == pytest.approx(25.0, abs=0.01)
    assert back.move_pct == pytest.approx(100 / 1.04 - 100, abs=1e-6)


def test_slower_settle_extreme_leaves_the_top_of_the_window():
    cold, hot = extreme("cold", "flat_slow"), extreme("hot", "flat_base")
    case = tracking.worst_of(tracking.worst_drifts([cold, hot], ratios()))
    assert (case.search.name, case.settle.name) == ("hot", "cold")
    assert case.ratio == 16
    assert case.vctrl == pytest.approx(0.325 + (4e9 / 0.96 - 3.6e9) / 4e9, abs=1e-7)
    assert case.margin_mv == pytest.approx(-16.667, abs=0.01)
    assert case.move_pct == pytest.approx(-4.0, abs=1e-6)


@pytest.mark.parametrize("cold_table, hot_table, search, margin", [
    ("flat_base", "flat_fast", "cold", -5.722),
    ("flat_slow", "flat_base", "hot", -16.667),
])
def test_worst_direction_does_not_follow_the_order(cold_table, hot_table, search, margin):
    cold, hot = extreme("cold", cold_table), extreme("hot", hot_table)
    for order in ([cold, hot], [hot, cold]):
        case = tracking.worst_of(tracking.worst_drifts(order, ratios(step=5)))
        assert case.search.name == search
        assert case.margin_mv == pytest.approx(margin, abs=0.01)


def test_band_comes_from_the_search_extreme():
    # At 3.625 GHz the search on the first table ends on band 14 (3.6 GHz at
    # vmid) and on the second on band 15, whose bands run 100 MHz faster.
    search, settle = extreme("search", "spread_search"), extreme("settle", "spread_settle")

    (case,) = tracking.drifts(search, settle, [(14, 128)])
    assert case.band == 14
    assert case.vlock == pytest.approx(0.35, abs=1e-9)
    assert case.vctrl == pytest.approx(0.25, abs=1e-9)
    assert case.margin_mv == pytest.approx(50.0, abs=1e-6)
    assert case.move_pct == pytest.approx((3.725 / 3.625 - 1) * 100, abs=1e-6)

    (back,) = tracking.drifts(settle, search, [(14, 128)])
    assert back.band == 15
    assert back.vctrl == pytest.approx(0.45, abs=1e-9)
    assert back.margin_mv == pytest.approx(0.0, abs=1e-6)


def test_report_names_the_worst_case():
    cold, hot = extreme("cold_high", "flat_base"), extreme("hot_low", "flat_fast")
    lines = tracking.report([cold, hot], tracking.worst_drifts([cold, hot], ratios()))
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["margin_mv"]) == pytest.approx(-5.72, abs=0.01)
    assert float(figures["margin_hot_low_to_cold_high_mv"]) == pytest.approx(25.0, abs=0.01)
    assert float(figures["worst_ratio"]) == pytest.approx(float(LOW), abs=1e-5)
    assert float(figures["move_cold_high_to_hot_low_pct"]) == pytest.approx(4.0, abs=1e-3)


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

HEADER = "* ss\n.include /models.pm\n.temp 125\n.param vdd=0.665\n.param rscale=1.2\n"


def test_header_takes_the_extreme():
    text = tracking.extreme_header(HEADER, -40, 0.735)
    assert ".temp -40\n" in text and ".param vdd=0.735\n" in text
    assert "125" not in text and "0.665" not in text
    assert ".param rscale=1.2" in text


@pytest.mark.parametrize("header", [HEADER.replace(".temp 125\n", ""),
                                    HEADER.replace(".param vdd=0.665\n", ""),
                                    HEADER + ".temp 27\n"])
def test_header_without_one_temperature_or_supply_fails(header):
    with pytest.raises(tracking.TrackingError):
        tracking.extreme_header(header, -40, 0.735)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("table", ["garbled", "no_vmid", "missing_band", "absent"])
def test_bad_table_fails(table):
    with pytest.raises(tracking.TrackingError):
        extreme("cold", table)


def test_one_extreme_fails():
    with pytest.raises(tracking.TrackingError):
        tracking.worst_drifts([extreme("cold", "flat_base")], ratios())


def test_twice_named_extreme_fails():
    with pytest.raises(tracking.TrackingError):
        tracking.worst_drifts([extreme("cold", "flat_base"), extreme("cold", "flat_fast")], ratios())


def test_no_targets_fails():
    with pytest.raises(tracking.TrackingError):
        tracking.worst_drifts([extreme("cold", "flat_base"), extreme("hot", "flat_fast")], [])
