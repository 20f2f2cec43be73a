# ----------------------------------------------------------------------------
# test_model_corner.py    block figures to loop figures
# ----------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import pytest

from model.corner import (check_figures, corner_filter, filter_from_netlist, nominal_point,
                          read_figures, worst_phase_margin)
from model.loop import Filter, Loop, crossover, phase_margin
from model.tuning import BANDS, Tuning

CASES = Path(__file__).resolve().parent / "cases"

NETLIST = """\
.subckt fujor_filter vcp vctrl vss
R1 vcp vc1 {1.1k*rscale} m=1
C1 vc1 vss {270p*cscale} m=1
C2 vcp vss {7.2p*cscale} m=1
R3 vcp vctrl {2.9k*rscale} m=1
C3 vctrl vss {1.3p*cscale} m=1
* wire loads
Cwire_0 vcp vss {0.15f*wirescale}
Cwire_1 vc1 vss {0.15f*wirescale}
Cwire_2 vctrl vss {0.15f*wirescale}
.ends fujor_filter
"""


@pytest.fixture(scope="module")
def typical():
    return read_figures(CASES / "blocks_typical.toml")


def network(figures, rscale=1.0, cscale=1.0):
    nominal, wire = filter_from_netlist(NETLIST)
    return corner_filter(nominal, wire, figures, rscale, cscale)


# ----------------------------------------------------------------------------
# Filter from the netlist
# ----------------------------------------------------------------------------

def test_filter_values_and_wire_loads():
    nominal, wire = filter_from_netlist(NETLIST, wirescale=2)
    assert (nominal.r1, nominal.c1, nominal.r3, nominal.c3) == pytest.approx((1.1e3, 270e-12, 2.9e3, 1.3e-12), rel=1e-9, abs=0)
    assert nominal.c2 == pytest.approx(7.2e-12 + 0.3e-15, rel=1e-9, abs=0)
    assert wire == pytest.approx(0.3e-15, rel=1e-9, abs=0)


def test_corner_scales_reach_every_part(typical):
    slow = network(typical, 1.2, 1.2)
    assert (slow.r1, slow.c1, slow.r3) == pytest.approx((1.32e3, 324e-12, 3.48e3), rel=1e-9, abs=0)
    assert slow.cin == pytest.approx(typical.cin + 0.15e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", [
    "",
    NETLIST.replace("R3 vcp vctrl {2.9k*rscale} m=1\n", ""),
    NETLIST.replace("{1.1k*rscale}", "{1.1k*cscale}"),
    NETLIST.replace("{270p*cscale}", "{270q*cscale}"),
    NETLIST.replace("C2 vcp vss", "C2 vctrl vss"),
])
def test_garbled_netlist_is_refused(text):
    with pytest.raises(ValueError):
        filter_from_netlist(text)


# ----------------------------------------------------------------------------
# Linear figures at tt
# ----------------------------------------------------------------------------
# The case holds the ring bench's tuning at tt, in which band 14 reaches
# 3.625 GHz near 0.33 V.

def test_nominal_point_at_typical(typical):
    here = nominal_point(typical, network(typical))
    assert here.band == 14
    assert typical.tuning.frequency(14, here.vctrl) == pytest.approx(3.625e9)
    loop = Loop(network(typical), 42.6e-6, here.kvco, 14.5)
    assert here.fc == pytest.approx(crossover(loop), rel=1e-9)
    assert here.margin == pytest.approx(phase_margin(loop) - 360 * here.fc * 40e-12, abs=1e-6)
    assert 2.25e6 < here.fc < 2.75e6


def test_half_pump_current_moves_bandwidth_out(typical):
    halved = replace(typical, icp_up=typical.icp_up / 2, icp_down=typical.icp_down / 2)
    assert nominal_point(halved, network(halved)).fc < 2.0e6


def flat_bands(gain_of):
    """Bands of 4% steps from 4.2 GHz whose gain per volt is gain_of(band) times the frequency."""
    table = {}
    for band in range(BANDS):
        middle = 4.2e9 * 0.96 ** band
        table[band] = [(v, middle * (1 + gain_of(band) * (v - 0.325))) for v in (0.2, 0.325, 0.45)]
    return Tuning(table)


@pytest.mark.parametrize("weak", [3, 7])
def test_worst_margin_finds_the_odd_band_in_either_place(typical, weak):
    figures = replace(typical, tuning=flat_bands(lambda band: 3.5 if band == weak else 1.3))
    worst = worst_phase_margin(figures, network(figures))
    assert worst.band == weak
    uniform = worst_phase_margin(replace(figures, tuning=flat_bands(lambda band: 1.3)), network(figures))
    assert worst.margin < uniform.margin - 1


def test_worst_margin_keeps_to_the_output_range(typical):
    worst = worst_phase_margin(typical, network(typical))
    assert 3.2e9 <= worst.frequency <= 4.0e9
    assert 0.2 <= worst.vctrl <= 0.45


def test_no_band_in_range_is_refused(typical):
    figures = replace(typical, tuning=Tuning({band: [(0.2, 1e9), (0.45, 1.2e9)] for band in range(BANDS)}))
    with pytest.raises(ValueError, match="no band"):
        worst_phase_margin(figures, network(figures))


# ----------------------------------------------------------------------------
# Bad block figures
# ----------------------------------------------------------------------------

def raw(figures):
    return {"tuning": figures.tuning.points, "charge_curve": list(zip(figures.charge.lags, figures.charge.charges)),
            "icp_up": figures.icp_up, "icp_down": figures.icp_down, "reset_delay": figures.reset_delay,
            "divider_delay": figures.divider_delay, "vmid": figures.vmid, "cin": figures.cin}


def test_raw_figures_are_accepted(typical):
    assert check_figures(raw(typical)).icp == pytest.approx(42.6e-6)


@pytest.mark.parametrize("key", ["tuning", "charge_curve", "icp_up", "icp_down", "reset_delay",
                                 "divider_delay", "vmid", "cin"])
def test_missing_figure_is_refused(typical, key):
    figures = raw(typical)
    del figures[key]
    with pytest.raises(ValueError, match=key):
        check_figures(figures)


@pytest.mark.parametrize("key, value", [("icp_up", "fast"), ("icp_down", -42e-6), ("vmid", float("nan")),
                                        ("tuning", {0: [(0.2, 3e9)]}), ("charge_curve", [(0, 1)]),
                                        ("reset_delay", None)])
def test_garbled_figure_is_refused(typical, key, value):
    figures = raw(typical)
    figures[key] = value
    with pytest.raises(ValueError):
        check_figures(figures)


def test_figures_that_are_not_a_dict_are_refused():
    with pytest.raises(ValueError):
        check_figures([("icp_up", 42e-6)])


def test_missing_figures_file_is_refused(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        read_figures(tmp_path / "none.toml")


@pytest.mark.parametrize("text", ["icp_up = = 4\n", "icp_up = 42.6e-6\n"])
def test_garbled_figures_file_is_refused(tmp_path, text):
    path = tmp_path / "blocks.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_figures(path)


def test_plan_filter_passes_through_corner_filter(typical):
    nominal = Filter(5.8e3, 60e-12, 1.4e-12, 16e3, 0.25e-12)
    scaled = corner_filter(nominal, 0.0, typical, 0.8, 0.8)
    assert scaled.c3_total == pytest.approx(0.2e-12 + typical.cin, rel=1e-9, abs=0)
