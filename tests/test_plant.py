# ----------------------------------------------------------------------------
# test_plant.py    loop plant against known answers
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from model.plant import (C1, C2, C3, CIN, ICP, R1, R3, MCLK_LEAD, HoldBuffer, HoldTableError, Plant, Tuning,
                         TuningError, read_tracking)

TREF = 4e-9
VMID = 0.33
VDD  = 0.70


def buffer_rows(current, levels=141):
    """Rows of a hold table from current(vcp), 0 V to VDD in 5 mV steps."""
    return [(VDD * index / (levels - 1), current(VDD * index / (levels - 1))) for index in range(levels)]


def strong_buffer(conductance=1000.0, zero=VMID):
    """A buffer that holds vcp within microvolts of zero."""
    return HoldBuffer(buffer_rows(lambda v: conductance * (zero - v)), VMID, VDD)


def collapsing_buffer():
    """Shape of a buffer whose sink fails near the supply: 300 uA of source
    below 0.30 V, 40 uA of sink from 0.36 V, 20 uA at 0.65 V and 2 uA at
    0.70 V."""
    points = [(0.0, 300e-6), (0.30, 300e-6), (0.33, 0.0), (0.36, -40e-6), (0.55, -40e-6), (0.65, -20e-6),
              (0.70, -2e-6)]
    return HoldBuffer(points, VMID, VDD)


def plant_of(tuning=None, figures=None, hold=None):
    return Plant(flat_tuning() if tuning is None else tuning, figures, hold=strong_buffer() if hold is None else hold)


def write_table(path, rows, vmid="0.33", vdd="0.7", extra=""):
    lines = ["# hold buffer current against vcp, made by hand for the plant tests"]
    if vmid is not None:
        lines.append(f"# vmid = {vmid}")
    if vdd is not None:
        lines.append(f"# vdd = {vdd}")
    lines += [f"{v:.6f} {i:.6e}" for v, i in rows]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def flat_tuning(hz=3.6e9, gain=2.0e9, step=0.06):
    """Band 9 at hz for vmid, each band 6% from the next, gain in Hz/V."""
    points = {}
    for band in range(32):
        centre = hz * (1 + step) ** (9 - band)
        points[band] = [(0.2, centre + gain * (0.2 - VMID)), (0.45, centre + gain * (0.45 - VMID))]
    return points


def stops(plant, cycles, word=None, edges=None):
    """Run whole reference cycles; the divider word stays at word."""
    seen = [] if edges is None else edges
    for _ in range(cycles):
        until = (plant.ref_count) * TREF + 1e-12
        while True:
            kind, when = plant.next_stop(until)
            if kind == "out":
                plant.out_edge(word if word is not None else plant.modulus)
            if kind != "sample":
                seen.append((kind, when))
            else:
                break
    return seen


def charge(plant):
    return C1 * plant.nodes[0] + C2 * plant.nodes[1] + (C3 + CIN) * plant.nodes[2]


# ----------------------------------------------------------------------------
# Tuning table
# ----------------------------------------------------------------------------

def three_points():
    points = flat_tuning()
    points[5] = [(0.2, 3.0e9), (0.325, 3.25e9), (0.45, 3.4e9)]
    return Tuning(points)


def test_tuning_interpolates_and_extrapolates():
    table = three_points()
    assert table.frequency(5, 0.2625) == pytest.approx(3.125e9, rel=1e-12)
    assert table.frequency(5, 0.3875) == pytest.approx(3.325e9, rel=1e-12)
    assert table.frequency(5, 0.5) == pytest.approx(3.46e9, rel=1e-12)
    assert table.frequency(5, 0.1) == pytest.approx(2.8e9, rel=1e-12)


def test_tuning_reads_its_file(tmp_path):
    path = tmp_path / "tuning.txt"
    path.write_text("# band vctrl hz\n" + "".join(f"{band} {v} {f}\n" for band, rows in flat_tuning().items()
                                                     for v, f in rows))
    assert Tuning.read(path).frequency(9, VMID) == pytest.approx(3.6e9, rel=1e-12)


@pytest.mark.parametrize("text", ["0 0.2\n", "0 0.2 3e9 1\n", "zero 0.2 3e9\n", "0 0.2 -3e9\n"])
def test_tuning_garbled(tmp_path, text):
    path = tmp_path / "tuning.txt"
    path.write_text(text + "".join(f"{band} {v} {f}\n" for band, rows in flat_tuning().items() for v, f in rows))
    with pytest.raises(ValueError):
        Tuning.read(path)


def test_tuning_incomplete(tmp_path):
    points = flat_tuning()
    del points[31]
    with pytest.raises(TuningError):
        Tuning(points)
    points = flat_tuning()
    points[3] = [(0.2, 3e9)]
    with pytest.raises(TuningError):
        Tuning(points)
    with pytest.raises(TuningError):
        Tuning.read(tmp_path / "missing.txt")


def test_tuning_must_stay_positive_at_the_rails():
    points = flat_tuning()
    points[31] = [(0.2, 1e8), (0.45, 3e9)]
    with pytest.raises(TuningError):
        plant_of(points)


def test_unknown_figure_refused():
    with pytest.raises(ValueError):
        plant_of(None, {"icp_upp": 40e-6})


# ----------------------------------------------------------------------------
# Hold and open loop
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Hold buffer
# ----------------------------------------------------------------------------

def test_hold_settles_through_r1_and_r3():
    plant = plant_of()
    plant.set_controls(True, False, True, 9)
    tau_c3, tau_c1 = R3 * (C3 + CIN), R1 * C1
    plant.next_stop(tau_c3)
    assert plant.nodes[1] == pytest.approx(VMID, abs=1e-4)
    assert plant.vctrl == pytest.approx(VMID * (1 - math.exp(-1)), rel=2e-3)
    plant.next_stop(tau_c1)
    assert plant.nodes[0] == pytest.approx(VMID * (1 - math.exp(-1)), rel=1e-3)


@pytest.mark.parametrize("current", [120e-6, -120e-6, 35e-6])
def test_hold_current_moves_the_charge(current):
    plant = plant_of(hold=HoldBuffer(buffer_rows(lambda v: current), VMID, VDD))
    plant.nodes = [VDD / 2] * 3
    before = charge(plant)
    plant.set_controls(True, False, True, 9)
    plant.next_stop(300e-9)
    assert charge(plant) - before == pytest.approx(current * 300e-9, rel=1e-6)


def test_hold_point_is_the_table_zero():
    plant = plant_of(hold=strong_buffer(conductance=0.05, zero=0.31))
    plant.set_controls(True, False, True, 9)
    plant.next_stop(5e-6)
    assert plant.nodes == pytest.approx([0.31] * 3, abs=1e-4)


def test_collapsed_sink_leaves_vcp_high():
    plant = plant_of(hold=collapsing_buffer())
    plant.nodes = [VDD] * 3
    before = charge(plant)
    plant.set_controls(True, False, True, 9)
    plant.next_stop(1e-6)
    removed = before - charge(plant)
    assert 2e-6 * 1e-6 < removed < 20e-6 * 1e-6
    assert plant.nodes[1] > 0.6

    # a strong sink from the same start is back at vmid in 2 us
    plant = plant_of()
    plant.nodes = [VDD] * 3
    plant.set_controls(True, False, True, 9)
    plant.next_stop(2e-6)
    assert plant.nodes[1] == pytest.approx(VMID, abs=5e-3)


def test_hold_source_limit_slows_power_up():
    plant = plant_of(hold=collapsing_buffer())
    plant.set_controls(True, False, True, 9)
    plant.next_stop(200e-9)
    limited = plant.nodes[0]
    plant = plant_of()
    plant.set_controls(True, False, True, 9)
    plant.next_stop(200e-9)
    assert limited < plant.nodes[0]
    assert C1 * limited + C2 * plant.nodes[1] <= 300e-6 * 200e-9 * 1.001


def test_hold_result_does_not_depend_on_the_split():
    whole, split = plant_of(hold=collapsing_buffer()), plant_of(hold=collapsing_buffer())
    for plant in (whole, split):
        plant.nodes = [0.68, 0.66, 0.65]
        plant.set_controls(True, False, True, 9)
    whole.next_stop(97.3e-9)
    now = 0.0
    while now < 97.3e-9:
        now = min(now + 0.37e-9, 97.3e-9)
        split.next_stop(now)
    assert split.nodes == pytest.approx(whole.nodes, abs=1e-9)


def test_no_buffer_without_bias():
    plant = plant_of()
    plant.set_controls(False, False, True, 9)
    plant.next_stop(100e-9)
    assert plant.nodes == [0.0, 0.0, 0.0]


def test_hold_table_reads_its_file(tmp_path):
    path = write_table(tmp_path / "hold.txt", [(0.0, 2e-4), (0.33, 0.0), (0.7, -1e-4)])
    table = HoldBuffer.read(path)
    assert (table.vmid, table.vdd) == (0.33, 0.7)
    assert table.current(0.165) == pytest.approx(1e-4, rel=1e-9)
    assert table.current(0.515) == pytest.approx(-0.5e-4, rel=1e-9)
    assert table.current(0.33) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("rows, vmid, vdd, extra", [
    ([(0.0, 2e-4), (0.7, -1e-4)], None, "0.7", ""),
    ([(0.0, 2e-4), (0.7, -1e-4)], "0.33", None, ""),
    ([(0.0, 2e-4), (0.7, -1e-4)], "half", "0.7", ""),
    ([(0.0, 2e-4), (0.7, -1e-4)], "0.33", "0.7", "0.8 1e-4 3\n"),
    ([(0.0, 2e-4), (0.7, -1e-4)], "0.33", "0.7", "0.8 sink\n"),
    ([(0.0, 2e-4), (0.7, -1e-4)], "0.33", "0.7", "# vdd = 0.7\n"),
    ([(0.0, 2e-4), (0.4, 0.0), (0.3, -1e-4), (0.7, -1e-4)], "0.33", "0.7", ""),
    ([(0.0, 2e-4)], "0.33", "0.7", ""),
    ([(0.1, 2e-4), (0.7, -1e-4)], "0.33", "0.7", ""),
    ([(0.0, 2e-4), (0.6, -1e-4)], "0.33", "0.7", ""),
    ([(0.0, 2e-4), (0.7, -1e-4)], "0.9", "0.7", ""),
])
def test_hold_table_garbled(tmp_path, rows, vmid, vdd, extra):
    path = write_table(tmp_path / "hold.txt", rows, vmid, vdd, extra)
    with pytest.raises(HoldTableError):
        HoldBuffer.read(path)


def test_hold_table_missing(tmp_path):
    with pytest.raises(HoldTableError, match="does not exist"):
        HoldBuffer.read(tmp_path / "gone.txt")
    with pytest.raises(HoldTableError, match="missing"):
        Plant(flat_tuning())


def test_hold_table_of_another_supply_refused():
    with pytest.raises(HoldTableError, match="vdd"):
        plant_of(None, {"vdd": 0.735})
    plant = plant_of()
    with pytest.raises(HoldTableError, match="vdd"):
        plant.retune(flat_tuning(), vdd=0.665)
    plant.retune(flat_tuning(), vdd=0.665, hold=HoldBuffer([(0.0, 1e-4), (0.665, -1e-4)], 0.3, 0.665))
    assert plant.vdd == 0.665


@pytest.mark.parametrize("word", [8, 13])
def test_open_loop_divider_period(word):
    plant = plant_of()
    plant.set_controls(True, False, True, 9)
    plant.next_stop(200e-9)
    plant.word = word
    plant.set_controls(True, True, True, 9)
    edges = stops(plant, 100, word)
    outs = [when for kind, when in edges if kind == "out"]
    mclks = [when for kind, when in edges if kind == "mclk"]
    period = word / plant.frequency
    assert plant.frequency == pytest.approx(3.6e9, rel=1e-7)
    assert outs[-1] - outs[-2] == pytest.approx(period, rel=1e-9)
    assert (outs[-1] - outs[0]) / (len(outs) - 1) == pytest.approx(period, rel=1e-9)
    assert outs[-1] - mclks[-1] == pytest.approx(MCLK_LEAD / plant.frequency, rel=1e-9)


def test_no_edges_without_bias_or_ring():
    plant = plant_of()
    plant.set_controls(False, True, True, 9)
    assert stops(plant, 20) == []
    plant.set_controls(True, False, True, 9)
    assert stops(plant, 20) == []


def test_swallow_drops_one_cycle():
    plant = plant_of()
    plant.set_controls(True, False, True, 9)
    plant.next_stop(200e-9)
    plant.word = 8
    plant.set_controls(True, True, True, 9)
    edges = stops(plant, 5, 8)
    plant.swallow()
    stops(plant, 10, 8, edges)
    outs = [when for kind, when in edges if kind == "out"]
    gaps = [later - earlier for earlier, later in zip(outs, outs[1:])]
    period = 8 / plant.frequency
    assert max(gaps) == pytest.approx(2 * period, rel=1e-9)
    assert sum(1 for gap in gaps if gap > 1.5 * period) == 1


# ----------------------------------------------------------------------------
# PFD and pump
# ----------------------------------------------------------------------------
# The ring is off and divider edges are placed by hand, so the charge of one
# reference cycle is Icp times the lag whatever the reset delay.

@pytest.mark.parametrize("lag, icp_up, icp_down", [(100e-12, ICP, ICP), (-100e-12, ICP, ICP),
                                                   (300e-12, ICP, ICP), (100e-12, 2 * ICP, ICP)])
def test_pfd_charge_per_cycle(lag, icp_up, icp_down):
    plant = plant_of(None, {"icp_up": icp_up, "icp_down": icp_down, "reset_delay": 50e-12})
    plant.set_controls(True, False, True, 9)
    plant.next_stop(2e-9)
    plant.set_controls(True, False, False, 9)
    before = charge(plant)

    plant.next_stop(TREF + lag)
    plant.out_edge(8)
    plant.next_stop(TREF + abs(lag) + 1e-9)
    first, second = (icp_down, icp_up) if lag < 0 else (icp_up, icp_down)
    expected = math.copysign(first * abs(lag) + (first - second) * 50e-12, lag)
    assert charge(plant) - before == pytest.approx(expected, rel=1e-6)
    assert not plant.up and not plant.down


def test_pfd_quiet_while_held():
    plant = plant_of()
    plant.set_controls(True, False, True, 9)
    plant.next_stop(TREF + 1e-10)
    plant.out_edge(8)
    plant.next_stop(3 * TREF)
    assert not plant.up and not plant.down
    assert plant.nodes[1] == pytest.approx(VMID, abs=1e-4)


def test_control_voltage_clips_at_the_rail():
    plant = plant_of(None, {"vdd": 0.7})
    plant.set_controls(True, False, True, 9)
    plant.next_stop(2e-9)
    plant.set_controls(True, False, False, 9)
    highest = 0.0
    for cycle in range(2, 2000):
        plant.next_stop(cycle * TREF + 1e-12)
        highest = max(highest, *plant.nodes)
    assert highest == pytest.approx(0.7, abs=1e-12)
    assert plant.vctrl == pytest.approx(0.7, abs=1e-9)


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------
# A fixed modulus and a release from hold 1.5 to 3% off frequency: the loop must pull
# the ring to N*fref, which a swapped pump sign or gain would not.

@pytest.mark.parametrize("word, band", [(14, 9), (15, 8)])
def test_loop_locks_to_n_times_fref(word, band):
    plant = plant_of()
    plant.set_controls(True, False, True, band)
    plant.next_stop(400e-9)
    plant.word = word
    plant.set_controls(True, True, True, band)
    stops(plant, 20, word)
    start = abs(plant.frequency - word / TREF) / (word / TREF)
    plant.set_controls(True, True, False, band)
    stops(plant, 3000, word)
    assert start > 0.015
    assert plant.frequency == pytest.approx(word / TREF, rel=1e-5)
    assert abs(plant.phase_error()) < 5e-12


# ----------------------------------------------------------------------------
# Trim and window detector
# ----------------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases"


def test_tracking_figures_known_answer():
    figures = read_tracking(CASES / "plant_tracking.txt")
    assert figures == pytest.approx({"trim_step": 0.0042, "trim_tau": 2e-6, "window_low": 0.23409,
                                     "window_high": 0.40377, "window_hysteresis": 0.00498})


@pytest.mark.parametrize("name", ["plant_tracking_garbled.txt", "plant_tracking_missing.txt",
                                  "plant_tracking_unknown.txt", "plant_tracking_absent.txt"])
def test_tracking_figures_bad_file(name):
    with pytest.raises(ValueError):
        read_tracking(CASES / name)


def test_trim_factor_in_hold_and_through_the_filter():
    plant = plant_of(figures={"trim_step": 0.003, "trim_tau": 2e-6})
    plant.set_controls(True, True, True, 9, 74)
    assert plant.trim_factor == pytest.approx(1.03)
    assert plant.frequency == pytest.approx(1.03 * plant.tuning.frequency(9, plant.vctrl))

    # with hold low a step reaches the ring through the filter
    plant.set_controls(True, True, False, 9, 54)
    assert plant.trim_seen == pytest.approx(74)
    plant._settle_trim(2e-6)
    assert plant.trim_seen == pytest.approx(54 + 20 * math.exp(-1))
    assert plant.trim_factor == pytest.approx(1 + 0.003 * (54 + 20 * math.exp(-1) - 64))

    # hold bypasses the filter at once
    plant.set_controls(True, True, True, 9, 54)
    assert plant.trim_seen == 54


@pytest.mark.parametrize("trim", [-1, 128, 64.0, True])
def test_trim_code_refused(trim):
    with pytest.raises(ValueError):
        plant_of().set_controls(True, True, False, 9, trim)


def window_at(plant, vctrl):
    plant.nodes = [vctrl, vctrl, vctrl]
    return plant.window()


def test_window_hysteresis_rising_and_falling():
    plant = plant_of(figures={"window_low": 0.24, "window_high": 0.41, "window_hysteresis": 0.005})
    plant.set_controls(True, False, True, 9)
    assert window_at(plant, 0.33) == (False, False)
    assert window_at(plant, 0.409) == (False, False)
    assert window_at(plant, 0.411) == (True, False)
    assert window_at(plant, 0.406) == (True, False)
    assert window_at(plant, 0.404) == (False, False)
    assert window_at(plant, 0.241) == (False, False)
    assert window_at(plant, 0.239) == (False, True)
    assert window_at(plant, 0.244) == (False, True)
    assert window_at(plant, 0.246) == (False, False)


def test_window_low_without_bias():
    plant = plant_of()
    plant.set_controls(False, False, True, 9)
    assert window_at(plant, 0.6) == (False, False)
    assert window_at(plant, 0.0) == (False, False)


@pytest.mark.parametrize("figures", [{"window_low": 0.41, "window_high": 0.24},
                                     {"window_low": 0.24, "window_high": 0.244, "window_hysteresis": 0.005},
                                     {"window_hysteresis": -0.001}, {"trim_step": 1 / 64}, {"trim_tau": 0}])
def test_tracking_figures_refused(figures):
    with pytest.raises(ValueError):
        plant_of(figures=figures)


def test_trim_sets_the_divider_period():
    # in hold with the ring running, the divider output comes every
    # modulus / (f * factor), so trim 74 at 0.3% a code shortens it by 3%
    plant = plant_of(figures={"trim_step": 0.003})
    plant.set_controls(True, True, True, 9, 74)
    edges = [when for kind, when in stops(plant, 40, word=8) if kind == "out"]
    period = (edges[-1] - edges[-2])
    assert period == pytest.approx(8 / (1.03 * plant.tuning.frequency(9, plant.vctrl)), rel=1e-6)
