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

from model.tuning import Tuning  # noqa: E402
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


# ----------------------------------------------------------------------------
# Bands swept
# ----------------------------------------------------------------------------
# Made-up ring whose period grows by the same step from band to band, so that
# both estimates of the second deck are exact.

LEVELS = (0.2, 0.325, 0.45)
FIRST = range(19)


def linear_ring(speed=1.0, second=1.0):
    table = {}
    for band in range(32):
        frequency = speed / (143e-12 + 13.3e-12 * band) * (second if band >= 19 else 1.0)
        table[band] = [(v, frequency * (1 + 1.2 * (v - 0.325))) for v in LEVELS]
    return table


class FirstDeck:
    def __init__(self, name, table):
        self.name, self.temperature, self.vdd, self.vmid = name, 25, 0.7, 0.325
        self.table = {band: rows for band, rows in table.items() if band in FIRST}


def read_bands(tables):
    extremes = [tracking.Extreme(name, 25, 0.7, tracking.SweptTuning(table, name), 0.325)
                for name, table in tables.items()]
    tracking.worst_drifts(extremes, ratios())
    return {extreme.name: extreme.tuning.read for extreme in extremes}


def test_estimates_of_a_linear_ring_are_exact():
    table = linear_ring()
    for estimate in tracking.estimates({band: table[band] for band in FIRST}):
        assert sorted(estimate) == list(tracking.SECOND)
        for band, rows in estimate.items():
            assert [v for v, _ in rows] == list(LEVELS)
            assert [f for _, f in rows] == pytest.approx([f for _, f in table[band]], rel=1e-9)


def test_estimate_follows_the_top_bit_scaling_the_lower_bits():
    # Bit 4 scales the lower bits' periods by 0.8 here, which only the second estimate assumes.
    table = linear_ring()
    period = {band: 1 / rows[1][1] for band, rows in table.items()}
    for band in range(16, 32):
        scaled = period[16] + 0.8 * (period[band - 16] - period[0])
        table[band] = [(v, f * period[band] / scaled) for v, f in table[band]]
    additive, scaled = tracking.estimates({band: table[band] for band in FIRST})
    assert scaled[27][1][1] == pytest.approx(table[27][1][1], rel=1e-9)
    assert additive[27][1][1] < 0.97 * table[27][1][1]


def test_slow_ring_skips_the_second_deck():
    # Band 16 is slower than every target, so the search never keeps it.
    ends = tracking.second_deck_ends([FirstDeck("cold", linear_ring()), FirstDeck("hot", linear_ring(1.02))],
                                     ratios())
    assert ends == {"cold": None, "hot": None}


def test_second_deck_stops_one_band_after_the_last_read():
    tables = {"fast": linear_ring(1.4), "slow": linear_ring()}
    read = read_bands(tables)
    assert max(read["fast"]) == 24 and max(read["slow"]) == 22
    for order in (["fast", "slow"], ["slow", "fast"]):
        ends = tracking.second_deck_ends([FirstDeck(name, tables[name]) for name in order], ratios())
        assert ends == {"fast": 25, "slow": 23}


def test_fast_ring_sweeps_the_whole_second_deck():
    ends = tracking.second_deck_ends([FirstDeck("cold", linear_ring(1.8)), FirstDeck("hot", linear_ring(1.9))],
                                     ratios())
    assert ends == {"cold": 31, "hot": 31}


def test_first_deck_without_its_top_bands_sweeps_the_whole_second_deck():
    deck = FirstDeck("cold", linear_ring())
    del deck.table[18]
    assert tracking.second_deck_ends([deck, FirstDeck("hot", linear_ring())], ratios()) == {"cold": 31, "hot": 31}


def test_partial_table_gives_the_full_figures():
    full = {"fast": linear_ring(1.4), "slow": linear_ring()}
    cut = {name: {band: rows for band, rows in table.items() if band <= 25} for name, table in full.items()}
    lines = []
    for extremes in ([tracking.Extreme(name, 25, 0.7, Tuning(table), 0.325) for name, table in full.items()],
                     [tracking.Extreme(name, 25, 0.7, tracking.SweptTuning(table, name), 0.325)
                      for name, table in cut.items()]):
        lines.append(tracking.report(extremes, tracking.worst_drifts(extremes, ratios())))
    assert lines[0] == lines[1]


def test_reading_a_band_not_swept_fails():
    table = {band: rows for band, rows in linear_ring(1.4).items() if band != 24}
    with pytest.raises(tracking.MissingBand) as raised:
        read_bands({"fast": table, "slow": linear_ring()})
    assert (raised.value.name, raised.value.band) == ("fast", 24)


def test_partial_table_file_reads_with_complete_false():
    cold = tracking.read_extreme(CASES / "tracking_missing_band.txt", "cold", complete=False)
    assert 17 not in cold.tuning.points and len(cold.tuning.points) == 31
    with pytest.raises(tracking.MissingBand):
        cold.tuning.frequency(17, 0.3)
    with pytest.raises(tracking.TrackingError):
        tracking.read_extreme(CASES / "tracking_garbled.txt", "cold", complete=False)


# ----------------------------------------------------------------------------
# Sweep order
# ----------------------------------------------------------------------------
# The simulator is replaced by the made-up ring, whose second deck runs 30%
# faster than the first deck's estimate says, so the search reads band 28
# after a second deck that stopped at 25.

HEADER_TEXT = "* tt\n.include /models.pm\n.temp 25\n.param vdd=0.7\n"


def test_band_read_beyond_the_stop_sweeps_the_whole_second_deck(tmp_path, monkeypatch):
    truth = {"cold": linear_ring(1.4, second=1.3), "hot": linear_ring(1.4, second=1.3)}
    runs = []

    def tuning_run(folder, header, netlist, vdd, codes, name, through=None):
        codes = list(codes) if through is None else list(codes)[:list(codes).index(through) + 1]
        runs.append((Path(folder).name, name, codes[-1]))
        return {band: truth[Path(folder).name][band] for band in codes}

    monkeypatch.setattr(tracking.blocks, "simulate", lambda folder, name, text: "v(vmid) = 0.325\n")
    monkeypatch.setattr(tracking.blocks, "tuning_run", tuning_run)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(HEADER_TEXT)
    netlist.write_text("* cells\n")
    extremes, worst = tracking.measure(tmp_path, header, netlist, {}, (("cold", 25, 0.7), ("hot", 25, 0.7)))

    assert runs == [("cold", "tuning_1", 18), ("hot", "tuning_1", 18), ("cold", "tuning_2", 25),
                    ("hot", "tuning_2", 25), ("cold", "tuning_2_whole", 31), ("hot", "tuning_2_whole", 31)]
    expected = tracking.worst_drifts([tracking.Extreme(name, 25, 0.7, Tuning(table), 0.325)
                                      for name, table in truth.items()], ratios())
    assert {key: case.margin_mv for key, case in worst.items()} == \
        pytest.approx({key: case.margin_mv for key, case in expected.items()}, abs=0.01)
