# ----------------------------------------------------------------------------
# test_noise_pfd.py    PFD edge timing noise and its path to the output
# ----------------------------------------------------------------------------

import importlib.util
import math
from functools import partial
from pathlib import Path

import numpy as np
import pytest

from model import noise as model
from model.loop import Filter, Loop, closed_loop

approx = partial(pytest.approx, rel=1e-6, abs=0)

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("noise_pfd_bench", ROOT / "benches" / "noise_pfd.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

POINTS = [1e4, 1e5, 1e6, 1e7, 1e8]
VDD    = 0.7

PFD = """\
.subckt fujor_pfd ref div rst up upb dn dnb vdd vss
Nup_set_clock upb ref um vss nmos_rvt l=20n nfin=4
Nup_set_data um ux vss vss nmos_rvt l=20n nfin=4
Nup_keep_n upb up uk vss nmos_rvt l=20n nfin=1
Ndn_set_clock dnb div dm vss nmos_rvt l=20n nfin=4
Ndn_set_data dm dx vss vss nmos_rvt l=20n nfin=4
Ndn_keep_n dnb dn dk vss nmos_rvt l=20n nfin=1
Cdelay rsb vss {0.5f*cscale} m=1
* wire loads
Cwire_0 ux vss {0.15f*wirescale}
.ends fujor_pfd
"""


def loop():
    network = Filter(2.7e3, 110e-12, 2.8e-12, 7.4e3, 0.49e-12, 20e-15)
    return Loop(network, 42.6e-6, 1.9e9, 14.0117, 250e6, 50e-12)


def ramp(time, start, slope, kick_at=None, step=0.0):
    """A node charged from 0 V at a constant rate, with a voltage step at kick_at."""
    wave = np.clip(slope * (time - start), 0.0, VDD)
    if kick_at is not None:
        wave = wave + np.where(time >= kick_at, step, 0.0)
    return wave


# ----------------------------------------------------------------------------
# Edge crossing and kicks
# ----------------------------------------------------------------------------

def test_kick_of_known_charge_moves_the_edge_by_charge_over_current():
    capacitance, current, charge = 1.2e-15, 40e-6, 0.03e-15
    slope = current / capacitance
    time = np.linspace(0, 40e-12, 4001)
    plain, plain_slope = bench.crossing(time, ramp(time, 5e-12, slope), VDD / 2, "rising")
    kicked, _ = bench.crossing(time, ramp(time, 5e-12, slope, 8e-12, charge / capacitance), VDD / 2, "rising")
    assert plain == pytest.approx(5e-12 + VDD / 2 / slope, abs=1e-17)
    assert plain_slope == pytest.approx(slope, rel=1e-6)
    assert plain - kicked == pytest.approx(charge / current, rel=1e-3)

    # the same charge as a voltage noise at the trip gives the same time
    white, _ = bench.stage_timing((charge / capacitance) ** 2, [0.0] * len(POINTS), plain_slope)
    assert math.sqrt(white) == pytest.approx(plain - kicked, rel=1e-3)


def test_falling_edge_keeps_its_sign_and_direction():
    time = np.linspace(0, 40e-12, 4001)
    wave = VDD - ramp(time, 10e-12, 5e10)
    at, slope = bench.crossing(time, wave, VDD / 2, "falling")
    assert at == pytest.approx(10e-12 + VDD / 2 / 5e10, abs=1e-17)
    assert slope == pytest.approx(-5e10, rel=1e-6)
    with pytest.raises(bench.EdgeError):
        bench.crossing(time, wave, VDD / 2, "rising")


def test_no_crossing_fails():
    time = np.linspace(0, 40e-12, 401)
    with pytest.raises(bench.EdgeError):
        bench.crossing(time, np.full(len(time), 0.1), VDD / 2, "rising")


def test_stage_points_take_the_set_before_the_reset():
    time = np.linspace(0, 100e-12, 10001)
    upb = VDD - ramp(time, 10e-12, 5e10) + ramp(time, 50e-12, 2.5e10)
    up = ramp(time, 20e-12, 7e10) - ramp(time, 60e-12, 3.5e10)
    voltages = {"upb": upb, "up": up}
    trips = {("up", "rise"): 0.3, ("up", "fall"): 0.4}
    points = {stage: bench.stage_point(time, voltages, "up", stage, VDD, trips) for stage in bench.STAGES}
    assert points["set"][:2] == (pytest.approx(10e-12 + 0.4 / 5e10, abs=1e-16), 0.3)
    assert points["reset"][:2] == (pytest.approx(50e-12 + 0.4 / 2.5e10, abs=1e-16), 0.4)
    assert points["rise"][0] == pytest.approx(20e-12 + 0.35 / 7e10, abs=1e-16)
    assert points["fall"][0] == pytest.approx(60e-12 + 0.35 / 3.5e10, abs=1e-16)
    assert points["set"][2] == pytest.approx(-5e10) and points["reset"][2] == pytest.approx(2.5e10)
    assert points["rise"][2] == pytest.approx(7e10) and points["fall"][2] == pytest.approx(-3.5e10)


# ----------------------------------------------------------------------------
# Stage timing and the pulse
# ----------------------------------------------------------------------------

def test_stage_timing_is_voltage_over_slope_squared():
    white, flicker = bench.stage_timing(4e-6, [1e-10 * 1e4 / f for f in POINTS], -2e10)
    assert white == approx(4e-6 / 4e20)
    assert flicker[0] == approx(1e-10 / 4e20)


@pytest.mark.parametrize("variance, flicker, slope", [(-1e-6, [0.0], 1e10), (1e-6, [-1e-9], 1e10),
                                                      (1e-6, [0.0], 0.0), (float("nan"), [0.0], 1e10)])
def test_stage_timing_refuses_bad_values(variance, flicker, slope):
    with pytest.raises(bench.EdgeError):
        bench.stage_timing(variance, flicker, slope)


def every_stage(white, flicker):
    return {(side, stage): (white, np.array(flicker)) for side in bench.SIDES for stage in bench.STAGES}


def test_pulse_adds_white_in_power_and_flicker_in_amplitude_within_a_side():
    variance, flicker = bench.pulse_timing(every_stage(1e-27, [1e-30, 1e-31]))
    assert variance == approx(8e-27)
    assert flicker == [approx(32e-30), approx(32e-31)]


def test_pulse_weighs_unequal_sides():
    stages = every_stage(1e-27, [1e-30])
    stages[("up", "set")] = (9e-27, np.array([9e-30]))
    variance, flicker = bench.pulse_timing(stages)
    assert variance == approx(16e-27)
    assert flicker[0] == approx((3 + 3) ** 2 * 1e-30 + 16e-30)


def test_pulse_refuses_a_missing_stage():
    stages = every_stage(1e-27, [1e-30])
    del stages[("dn", "reset")]
    with pytest.raises(bench.EdgeError, match="reset"):
        bench.pulse_timing(stages)


# ----------------------------------------------------------------------------
# Trip sweeps
# ----------------------------------------------------------------------------

def test_trip_of_an_inverting_and_a_following_stage():
    sweep = np.arange(0, VDD + 1e-9, 1e-3)
    falling = VDD / (1 + np.exp((sweep - 0.41) / 0.02))
    assert bench.trip(sweep, falling, VDD / 2) == pytest.approx(0.41, abs=2e-4)
    assert bench.trip(sweep, VDD - falling, VDD / 2) == pytest.approx(0.41, abs=2e-4)
    assert bench.trip(sweep, falling, 0.2) == pytest.approx(0.41 + 0.02 * math.log(2.5), abs=2e-4)


def test_trip_refuses_a_sweep_that_does_not_cross_once():
    sweep = np.arange(0, VDD + 1e-9, 1e-3)
    with pytest.raises(bench.EdgeError):
        bench.trip(sweep, np.full(len(sweep), 0.6), VDD / 2)
    with pytest.raises(bench.EdgeError):
        bench.trip(sweep, VDD / 2 + 0.1 * np.sin(40 * sweep), VDD / 2)
    with pytest.raises(bench.EdgeError):
        bench.trip(sweep[::-1], sweep, VDD / 2)


# ----------------------------------------------------------------------------
# Decks and run files
# ----------------------------------------------------------------------------

def test_probe_exposes_the_internal_nodes():
    text, nodes = bench.pfd_probe(PFD)
    assert nodes == list(bench.PORTS) + ["dk", "dm", "dx", "rsb", "uk", "um", "ux"]
    assert text.startswith(".subckt fujor_pfd_probe ref div rst up upb dn dnb vdd vss dk dm dx rsb uk um ux\n")
    assert "Nup_set_data um ux vss vss" in text
    assert bench.instance(nodes, {"rst": "hold"}).split()[1:-1] == \
        ["ref", "div", "hold", "up", "upb", "dn", "dnb", "vdd", "0", "dk", "dm", "dx", "rsb", "uk", "um", "ux"]


@pytest.mark.parametrize("text", ["", PFD.replace("fujor_pfd ref div", "fujor_pfd div ref"),
                                  PFD.replace(" um ", " um2 ")])
def test_probe_refuses_another_detector(text):
    with pytest.raises(bench.EdgeError):
        bench.pfd_probe(text)


def test_held_sources_leave_the_stage_free_and_sweep_its_input():
    values = {"ref": 0.7, "upb": 0.35, "um": 0.1, "up": 0.02}
    lines = bench.held_sources(values, ["upb", "um"], "ref").splitlines()
    assert [line.split()[:2] for line in lines] == [["Vsweep", "ref"], ["Vheld_up", "up"]]
    assert lines[0].endswith("ac 1")


def test_missing_and_garbled_edge_runs_fail(tmp_path):
    _, nodes = bench.pfd_probe(PFD)
    with pytest.raises(bench.EdgeError, match="not written"):
        bench.read_edges(tmp_path / "none.txt", nodes)
    (tmp_path / "garbled.txt").write_text("0 0.1 0.2\n1e-12 x 0.3\n")
    with pytest.raises(bench.EdgeError):
        bench.read_edges(tmp_path / "garbled.txt", nodes)
    time = np.linspace(0, bench.stop_time() / 2, 50)
    np.savetxt(tmp_path / "short.txt", np.column_stack([time] + [np.zeros(len(time))] * len(nodes)))
    with pytest.raises(bench.EdgeError, match="ends at"):
        bench.read_edges(tmp_path / "short.txt", nodes)


def test_measure_fails_when_the_simulator_writes_nothing(tmp_path):
    (tmp_path / "cells.spice").write_text(PFD)

    def silent(folder, name, text):
        (Path(folder) / f"{name}.sp").write_text(text)
        return ""

    with pytest.raises(bench.EdgeError, match="not written"):
        bench.measure(None, silent, tmp_path, "header.spice", tmp_path / "cells.spice", VDD, 0.33,
                      None, None)
    assert "fujor_pfd_probe" in (tmp_path / "pfd_edges.sp").read_text()


# ----------------------------------------------------------------------------
# Output phase noise
# ----------------------------------------------------------------------------

def test_edge_noise_far_inside_the_loop_is_a_reference_time_error():
    here = loop()
    sigma = 400e-15
    f = np.array([10e3])
    edges = {"variance": sigma ** 2, "flicker": [0.0] * len(POINTS)}
    density = model.edge_to_output(here, edges, POINTS, f)
    gain = abs(closed_loop(here, f)[0])
    assert gain == pytest.approx(here.n, rel=0.02)
    assert density[0] == approx(gain ** 2 * (2 * math.pi * here.fref) ** 2 * 2 * sigma ** 2 / here.fref)

    flicker = {"variance": 0.0, "flicker": [1e-30 * 1e4 / p for p in POINTS]}
    assert model.edge_to_output(here, flicker, POINTS, f)[0] == approx(gain ** 2 * (2 * math.pi * here.fref) ** 2
                                                                         * 1e-30)


@pytest.mark.parametrize("edges", [{}, {"variance": 1e-26}, {"variance": -1.0, "flicker": [0.0] * 5},
                                   {"variance": 1e-26, "flicker": [0.0] * 4}])
def test_edge_noise_refuses_bad_figures(edges):
    with pytest.raises(ValueError):
        model.edge_to_output(loop(), edges, POINTS, np.array([1e5]))


def test_estimate_refuses_pump_states_without_edges():
    phases = np.arange(8) / 8
    isf = model.sensitivity([(1, x, math.cos(2 * math.pi * x)) for x in phases], phases, [10e-15], [0.66])
    states = {name: {"pump": [[0.0] * 5] * 2, "pfd": [[0.0] * 5] * 2} for name in ("up", "dn", "off")}
    with pytest.raises(ValueError, match="edge"):
        model.estimate(loop(), isf, {"n.xring.n1": []}, POINTS, states, 0.05, {}, POINTS, 300.0,
                       (np.zeros(64), 500e6), 3.5e9)
