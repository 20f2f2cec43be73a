# ----------------------------------------------------------------------------
# test_tracking.py    control window after a temperature and supply drift
# ----------------------------------------------------------------------------

import importlib.util
from fractions import Fraction
from pathlib import Path

import numpy as np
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


@pytest.fixture(autouse=True)
def design_thresholds(monkeypatch):
    """The known answers below are worked out for thresholds of 0.24 and 0.41 V."""
    monkeypatch.setattr(tracking, "THRESHOLDS", (0.24, 0.41))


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
    lines = tracking.report([cold, hot], tracking.pair_drifts([cold, hot], ratios()))
    figures = dict(line.split(" = ") for line in lines)
    assert "trim_end_codes" not in figures and "untracked_margin_mv" not in figures
    assert float(figures["margin_mv"]) == pytest.approx(-5.72, abs=0.01)
    assert float(figures["margin_hot_low_to_cold_high_mv"]) == pytest.approx(25.0, abs=0.01)
    assert float(figures["worst_ratio"]) == pytest.approx(float(LOW), abs=1e-5)
    assert float(figures["move_cold_high_to_hot_low_pct"]) == pytest.approx(4.0, abs=1e-3)


# ----------------------------------------------------------------------------
# Tracking
# ----------------------------------------------------------------------------
# The flat tables with a trim of 0.3% a code. At the lowest ratio the search
# at the base table locks at 0.22505 V, below 0.24 V, and the trim steps down
# to code 57 (0.24221 V). On the 4% faster table it steps on down to code 45,
# the first code at which vctrl (0.24077 V) is back above 0.24 V.

def tracked(name, table, trim="linear"):
    _, found = tracking.read_trim(CASES / f"tracking_trim_{trim}.txt")
    return tracking.replace(extreme(name, table), trim=found)


def test_tracking_brings_vctrl_back_inside_the_thresholds():
    cold, hot = tracked("cold", "flat_base"), tracked("hot", "flat_fast")
    (case,) = tracking.drifts(cold, hot, [(12, 205)])
    assert (case.search_code, case.code) == (57, 45)
    assert case.vlock == pytest.approx(flat_vctrl(float(LOW) * FREF, 1.0), abs=1e-7)
    assert case.vsearch == pytest.approx(0.325 + (float(LOW) * FREF / 0.979 - 3.6e9) / 4e9, abs=1e-7)
    assert case.vctrl == pytest.approx(0.325 + (float(LOW) * FREF / (1.04 * 0.943) - 3.6e9) / 4e9, abs=1e-7)
    assert case.margin_mv == pytest.approx(40.77, abs=0.01)
    assert case.headroom == 45

    # back from the faster table at the top ratio: the trim steps up to code 70
    (back,) = tracking.drifts(hot, cold, [(16, 0)])
    assert (back.search_code, back.code) == (64, 70)
    assert back.vctrl == pytest.approx(0.325 + (4e9 / 1.018 - 3.6e9) / 4e9, abs=1e-7)
    assert back.margin_mv == pytest.approx(42.68, abs=0.01)


def test_short_trim_stops_at_its_end():
    cold, hot = tracked("cold", "flat_base", "short"), tracked("hot", "flat_fast", "short")
    (case,) = tracking.drifts(cold, hot, [(12, 205)])
    assert (case.search_code, case.code) == (27, 0)
    assert case.headroom == 0
    assert case.vctrl == pytest.approx(0.325 + (float(LOW) * FREF / (1.04 * 0.968) - 3.6e9) / 4e9, abs=1e-7)
    assert case.margin_mv == pytest.approx(19.708, abs=0.01)


def test_tracked_margin_stays_within_a_step_of_the_thresholds():
    cold, hot = tracked("cold", "flat_base"), tracked("hot", "flat_fast")
    cases = tracking.pair_drifts([cold, hot], ratios(step=7))
    for found in cases.values():
        for case in found:
            assert 0.24 - 1e-9 <= case.vctrl <= 0.41 + 1e-9
            assert case.margin_mv >= 40 - 1e-6


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_worst_tracked_margin_does_not_follow_the_order(order):
    # The short trim runs out when the search at the faster table is settled
    # on the slower one at ratios near 15.6, and keeps 40 mV the other way.
    extremes = {"cold": tracked("cold", "flat_slow", "short"), "hot": tracked("hot", "flat_base", "short")}
    worst = tracking.least_margins(tracking.pair_drifts([extremes[name] for name in order], ratios(step=9)))
    assert worst[("hot", "cold")].margin_mv == pytest.approx(15.144, abs=0.01)
    assert worst[("cold", "hot")].margin_mv == pytest.approx(40.039, abs=0.01)
    assert tracking.worst_of(worst).search.name == "hot"


def drift_with_codes(name, search_code, code):
    plain = extreme(name, "flat_base")
    return tracking.Drift(plain, plain, LOW, 16, 0.3, 0.3, 50.0, 0.0, search_code, code, 0.3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nearest_trim_end_does_not_follow_the_order(order):
    pairs = [(("a", "b"), [drift_with_codes("a", 64, 20), drift_with_codes("a", 64, 90)]),
             (("b", "a"), [drift_with_codes("b", 120, 64), drift_with_codes("b", 64, 60)])]
    nearest = tracking.least_headroom(dict(pairs[index] for index in order))
    assert (nearest.search_code, nearest.code, nearest.headroom) == (120, 64, 7)


def test_report_gives_the_trim_figures():
    cold, hot = tracked("cold_high", "flat_base"), tracked("hot_low", "flat_fast")
    plain = [extreme("cold_high", "flat_base"), extreme("hot_low", "flat_fast")]
    cases = tracking.pair_drifts([cold, hot], [(12, 205), (16, 0)])
    untracked = tracking.pair_drifts(plain, [(12, 205), (16, 0)])
    figures = dict(line.split(" = ") for line in tracking.report([cold, hot], cases, untracked,
                                                                  {"cold_high": 16, "hot_low": 16}))
    assert float(figures["margin_mv"]) == pytest.approx(40.77, abs=0.01)
    assert float(figures["untracked_margin_mv"]) == pytest.approx(-5.72, abs=0.01)
    assert int(figures["trim_end_codes"]) == 45
    assert int(figures["trim_end_code"]) == 45 and int(figures["trim_end_search_code"]) == 57
    assert float(figures["trim_step_cold_high_pct"]) == pytest.approx(0.3 / 1.0, rel=1e-6)
    assert float(figures["trim_low_hot_low_pct"]) == pytest.approx(-19.2, abs=1e-3)
    assert float(figures["trim_high_hot_low_pct"]) == pytest.approx(18.9, abs=1e-3)
    assert float(figures["threshold_low_v"]) == 0.24 and float(figures["threshold_high_v"]) == 0.41


def test_extremes_with_and_without_a_trim_fail():
    with pytest.raises(tracking.TrackingError):
        tracking.pair_drifts([tracked("cold", "flat_base"), extreme("hot", "flat_fast")], ratios(step=50))


@pytest.mark.parametrize("table", ["falling", "no_end", "no_band", "garbled", "absent"])
def test_bad_trim_table_fails(table):
    with pytest.raises(tracking.TrackingError):
        tracking.read_trim(CASES / f"tracking_trim_{table}.txt")


# ----------------------------------------------------------------------------
# Trim run
# ----------------------------------------------------------------------------

def clock_of(plateaus, frequencies, drift=0.0):
    """A sine ck at each plateau's frequency, sampled every 2 ps; drift
    moves the frequency along each plateau by that fraction."""
    time = np.arange(0, plateaus[-1][0] + tracking.TRIM_PLATEAU + 3e-12, 2e-12)
    starts = np.array([start for start, _ in plateaus])
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, None)
    share = (time - starts[index]) / tracking.TRIM_PLATEAU
    rate = np.array(frequencies)[index] * (1 + drift * share)
    phase = np.cumsum(rate) * 2e-12
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * phase)


def test_plateau_rows_give_each_frequency():
    plateaus, _ = tracking.trim_schedule((0.2, 0.45))
    time, low = clock_of(plateaus, [3.0e9, 3.2e9])
    _, high = clock_of(plateaus, [4.0e9, 4.2e9])
    rows = tracking.plateau_rows(time, {0: low, 127: high}, plateaus, 0.7)
    assert sorted(rows) == [0, 127]
    assert [v for v, _ in rows[0]] == [0.2, 0.45]
    assert rows[0][0][1] == pytest.approx(3.0e9, rel=2e-3)
    assert rows[0][1][1] == pytest.approx(3.2e9, rel=2e-3)
    assert rows[127][1][1] == pytest.approx(4.2e9, rel=2e-3)


def test_plateau_still_moving_fails():
    plateaus, _ = tracking.trim_schedule((0.2, 0.45))
    time, wave = clock_of(plateaus, [3.0e9, 3.5e9], drift=0.01)
    with pytest.raises(tracking.TrackingError, match="settled"):
        tracking.plateau_rows(time, {64: wave}, plateaus, 0.7)


def test_plateau_without_edges_fails():
    plateaus, _ = tracking.trim_schedule((0.2, 0.45))
    time, wave = clock_of(plateaus, [3.0e9, 3.5e9])
    wave[time > plateaus[1][0]] = 0.0
    with pytest.raises(tracking.TrackingError, match="edges"):
        tracking.plateau_rows(time, {64: wave}, plateaus, 0.7)


RING = """.subckt fujor_ring vctrl band0 band1 band2 band3 band4 en hold ibias ck vdd vss
Rfilter ibias fixed_gate {1Meg*rscale} m=1
Cfilter vdd fixed_gate {2p*cscale} m=1
.ends fujor_ring
.subckt fujor_trim trim0 trim1 trim2 trim3 trim4 trim5 trim6 ibias iout vdd vss
.ends fujor_trim
"""


def test_filter_node_is_the_one_that_both_parts_share(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RING)
    assert tracking.filter_node(netlist) == "fixed_gate"
    netlist.write_text(RING.replace("Cfilter vdd fixed_gate", "Cfilter vdd other"))
    with pytest.raises(tracking.TrackingError):
        tracking.filter_node(netlist)
    netlist.write_text(RING.replace("Rfilter", "Rplain"))
    with pytest.raises(tracking.TrackingError):
        tracking.filter_node(netlist)


def test_trim_deck_drives_each_code_and_presets_its_filter():
    deck = tracking.trim_deck("/h.spice", "/n.spice", 0.7, 16, (0, 64, 127), (0.2, 0.45), "trim.dat",
                              {0: 0.41, 64: 0.38, 127: 0.35}, "fixed_gate")
    _, stop = tracking.trim_schedule((0.2, 0.45))
    assert stop == pytest.approx(tracking.TRIM_LEAD + 2 * tracking.TRIM_PLATEAU)
    lines = deck.splitlines()
    assert next(line for line in lines if line.startswith("Vtrim6_64 ")).split()[-1] == "0.7"
    assert next(line for line in lines if line.startswith("Vtrim0_64 ")).split()[-1] == "0"
    assert all(next(line for line in lines if line.startswith(f"Vtrim{bit}_127 ")).split()[-1] == "0.7"
               for bit in range(7))
    assert next(line for line in lines if line.startswith("Vband4 ")).split()[-1] == "0.7"
    assert next(line for line in lines if line.startswith("Vband0 ")).split()[-1] == "0"
    assert "v(xring_64.fixed_gate)=0.380000" in deck and ".ic v(vdd)=0.7 " in deck
    ring = next(line for line in lines if line.startswith("Xring_127 "))
    assert ring.split()[7:9] == ["en", "0"]


def test_trim_run_without_a_trim_in_the_netlist_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RING.split(".subckt fujor_trim")[0])
    with pytest.raises(tracking.TrackingError, match="fujor_trim"):
        tracking.trim_run(tmp_path, tmp_path / "header.spice", netlist, 0.7, 16)


def test_trim_run_reads_each_code(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RING)
    plateaus, _ = tracking.trim_schedule((0.2, 0.45))
    frequencies = {0: [2.9e9, 3.3e9], 64: [3.3e9, 3.7e9], 127: [3.7e9, 4.1e9]}
    decks = {}

    def simulate(folder, name, text):
        decks[name] = text
        if name.endswith("_op"):
            return "".join(f"v(ibias_{code}) = {0.4 - code / 1e3}\n" for code in frequencies)
        columns = {code: clock_of(plateaus, rates) for code, rates in frequencies.items()}
        table = np.column_stack([columns[0][0]] + [wave for _, wave in columns.values()])
        header = "time " + " ".join(f"v(ck_{code})" for code in frequencies)
        np.savetxt(Path(folder) / "trim.dat", table, header=header, comments="")
        return ""

    monkeypatch.setattr(tracking.blocks, "simulate", simulate)
    rows = tracking.trim_run(tmp_path, tmp_path / "header.spice", netlist, 0.7, 16, (0, 64, 127))
    assert rows[64][1][1] == pytest.approx(3.7e9, rel=2e-3)
    assert rows[127][0][1] == pytest.approx(3.7e9, rel=2e-3)
    assert "v(xring_127.fixed_gate)=0.273000" in decks["trim"]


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
        lines.append(tracking.report(extremes, tracking.pair_drifts(extremes, ratios())))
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

    trims = []

    def trim_run(folder, header, netlist, vdd, band):
        trims.append((Path(folder).name, band))
        return tracking.read_trim(CASES / "tracking_trim_linear.txt")[1].rows

    monkeypatch.setattr(tracking.blocks, "simulate", lambda folder, name, text: "v(vmid) = 0.325\n")
    monkeypatch.setattr(tracking.blocks, "tuning_run", tuning_run)
    monkeypatch.setattr(tracking, "trim_run", trim_run)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(HEADER_TEXT)
    netlist.write_text("* cells\n")
    extremes, cases, untracked, bands = tracking.measure(tmp_path, header, netlist, {},
                                                         (("cold", 25, 0.7), ("hot", 25, 0.7)))
    worst = tracking.least_margins(untracked)

    # the conditions are swept in parallel, so only the set of runs is fixed
    assert sorted(runs) == sorted([("cold", "tuning_1", 18), ("hot", "tuning_1", 18), ("cold", "tuning_2", 25),
                                   ("hot", "tuning_2", 25), ("cold", "tuning_2_whole", 31),
                                   ("hot", "tuning_2_whole", 31)])

    # band 27 of the made-up ring runs at 3.625 GHz, the nearest to 3.6 GHz
    assert sorted(trims) == [("cold", 27), ("hot", 27)] and bands == {"cold": 27, "hot": 27}
    assert all(extreme.trim is not None for extreme in extremes)
    expected = tracking.worst_drifts([tracking.Extreme(name, 25, 0.7, Tuning(table), 0.325)
                                      for name, table in truth.items()], ratios())
    assert {key: case.margin_mv for key, case in worst.items()} == \
        pytest.approx({key: case.margin_mv for key, case in expected.items()}, abs=0.01)
