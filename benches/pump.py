#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump.py    charge pump bench with mismatch seeds
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import mismatch  # noqa: E402
import waves  # noqa: E402
from ngspice import run_batch  # noqa: E402

SEEDS = range(1, 17)
SWEEP = (0.2, 0.45, 0.025)
HOLD_SETTLE = 16e-9
HOLD_WINDOW = 8e-9
LEAST_CURRENT = 1e-6

# Hold from either rail. The band search takes its first count SETTLE_CYCLES
# (8) reference cycles after hold rises, and the window runs on to the end of
# that count, 64 cycles later.
RAIL_HOLD_AT = 2e-9
RAIL_FIRST_COUNT = 32e-9
RAIL_WINDOW = 256e-9
RAIL_TOLERANCE = 5e-3

# The rail runs are long, so their step may grow to RAIL_STEP. A time point
# is forced every GRID_PFD while the PFD runs, up to GRID_RESET after the hold
# edge, then every GRID_STEP up to GRID_HOLD after it, and in hold every
# 2 GRID_STEP from GRID_BEFORE ahead of each clock edge to GRID_AFTER past it.
# A longer step across any of these stops the run.
RAIL_STEP = 100e-12
GRID_PFD = 2e-12
GRID_RESET = 1e-9
GRID_STEP = 10e-12
GRID_HOLD = 2e-9
GRID_BEFORE = 20e-12
GRID_AFTER = 120e-12
EDGE = 20e-12
HOLD_SWEEP_STEP = 1e-3


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def read_columns(path, count):
    """Rows of a wrdata file written with wr_singlescale, each with count numbers."""
    return np.column_stack(waves.read_columns(path, count, error=BenchError)).tolist()


def check_state(rows, vdd, asserted):
    """Every sweep point must hold the PFD output that the run set (up or dn)."""
    for vcp, _, up, dn in rows:
        high, low = (up, dn) if asserted == "up" else (dn, up)
        if high < 0.8 * vdd or low > 0.2 * vdd:
            raise BenchError(f"{asserted} run lost its PFD state at vcp = {vcp:.3f} V (up {up:.3f} V, dn {dn:.3f} V)")


def mismatch_pct(up_rows, dn_rows):
    """Worst |Iup - Idn| over their mean, in percent, over matching sweep points.

    Rows are (vcp, fixture current, ...). The fixture takes current in while up
    is asserted and gives it out while dn is asserted."""
    if len(up_rows) != len(dn_rows):
        raise BenchError("the up and dn sweeps have different lengths")
    worst = 0.0
    for up, dn in zip(up_rows, dn_rows):
        if abs(up[0] - dn[0]) > 1e-6:
            raise BenchError(f"the sweeps disagree on vcp ({up[0]} and {dn[0]})")
        current_up, current_dn = up[1], -dn[1]
        if current_up < LEAST_CURRENT or current_dn < LEAST_CURRENT:
            raise BenchError(f"pump current of the wrong sign or missing at vcp = {up[0]:.3f} V "
                             f"(up {current_up:.3g} A, dn {current_dn:.3g} A)")
        worst = max(worst, abs(current_up - current_dn) / ((current_up + current_dn) / 2) * 100)
    return worst


def covers_window(rows, low=0.2, high=0.45):
    if rows[0][0] > low + 1e-9 or rows[-1][0] < high - 1e-9:
        raise BenchError(f"the sweep runs from {rows[0][0]} to {rows[-1][0]} V, short of {low} to {high} V")


def hold_error_mv(rows, start, stop):
    """Largest |v(vcp) - v(vmid)| in mV between start and stop."""
    if rows[-1][0] < stop * (1 - 1e-6):
        raise BenchError(f"the hold run ends at {rows[-1][0]:.3g} s, before {stop:.3g} s")
    window = [abs(vcp - vmid) for time, vcp, vmid in rows if start <= time <= stop]
    if len(window) < 10:
        raise BenchError("the hold window holds too few points")
    return max(window) * 1e3


def crossing_time(time, values, level):
    """First upward crossing of level, from the shared edge finder."""
    if np.asarray(values)[0] >= level:
        raise BenchError(f"the signal starts above {level:.3g} V, so its rise can't be timed")
    rising = waves.crossings(time, values, level)
    if not len(rising):
        raise BenchError(f"the signal never rises through {level:.3g} V")
    return float(rising[0])


def rail_error(rows, vdd):
    """Error and settling of one hold run started from a rail.

    Rows are (time, vcp, vmid, hold). Returns the largest |v(vcp) - v(vmid)|
    in mV over the first count and the time from hold to the last sample whose
    error exceeds RAIL_TOLERANCE, in ns."""
    time, vcp, vmid, hold = (np.asarray(column) for column in zip(*rows))
    start = crossing_time(time, hold, vdd / 2)
    first, last = start + RAIL_FIRST_COUNT, start + RAIL_FIRST_COUNT + RAIL_WINDOW
    if time[-1] < last * (1 - 1e-6):
        raise BenchError(f"the hold run ends at {time[-1]:.4g} s, before the end of the first count at {last:.4g} s")
    error = np.abs(vcp - vmid)
    window = (time >= first) & (time <= last)
    if np.count_nonzero(window) < 10:
        raise BenchError("the first count holds too few points")
    outside = np.nonzero((error > RAIL_TOLERANCE) & (time >= start))[0]
    settle = time[outside[-1]] - start if len(outside) else 0.0
    return float(error[window].max() * 1e3), float(settle * 1e9)


def worst_rail(runs):
    """Largest error and longest settling over the runs from both rails."""
    if len(runs) < 2:
        raise BenchError(f"the hold from the rails needs a run from each rail, {len(runs)} given")
    return max(error for error, _ in runs), max(settle for _, settle in runs)


def hold_limits(rows, vdd):
    """Current that the hold buffer sources into vcp at 0 V and sinks from it at vdd, in uA.

    Rows are (vcp, current into the fixture, vmid, hold) from a sweep of vcp
    in hold, so the fixture's current is what the buffer drives into vcp."""
    for vcp, _, _, hold in rows:
        if hold < 0.8 * vdd:
            raise BenchError(f"hold is not asserted at vcp = {vcp:.3f} V (hold {hold:.3f} V)")
    if abs(rows[0][0]) > 1e-6 or abs(rows[-1][0] - vdd) > 1e-6:
        raise BenchError(f"the hold sweep runs from {rows[0][0]} to {rows[-1][0]} V, not from 0 to {vdd} V")
    return rows[0][1] * 1e6, -rows[-1][1] * 1e6


def seeded_netlist(text, cell, seed, vtsigma):
    """The netlist with every device of one cell given a delvtrand drawn from seed."""
    try:
        return mismatch.seeded(text, cell, seed, vtsigma)
    except mismatch.MismatchError as error:
        raise BenchError(str(error)) from None


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# rshunt: at -40 C the stacked PFD nodes between two off devices leave the
# operating point singular, so every deck adds 1 nS from each node to ground.

FIXTURE = """\
.option rshunt=1e9
vdd vdd 0 {{vdd}}
vref ref_in 0 {ref}
rref ref_in ref_r 1k
xref 0 vdd ref_r ref INVx2_ASAP7_75t_R
vdiv div_in 0 {div}
rdiv div_in div_r 1k
xdiv 0 vdd div_r div INVx2_ASAP7_75t_R
vhold hold_in 0 {hold}
rhold hold_in hold_r 1k
xhold 0 vdd hold_r hold INVx2_ASAP7_75t_R
xpfd ref div hold up upb dn dnb vdd 0 fujor_pfd
xpump up upb dn dnb hold vmid ibias vcp vdd 0 fujor_pump
xfilter vcp vctrl 0 fujor_filter
cring vctrl 0 50f
xbias vdd ibias ibias_ring vmid 0 0 vdd 0 fujor_bias
rring vdd ibias_ring 35k
"""


def dc_deck(header, netlist, vdd, asserted, nodeset, data, nodes=None):
    ref, div = ("0", "{vdd}") if asserted == "up" else ("{vdd}", "0")
    lines = [f"* pump bench: {asserted} current over vcp", f".include {header}", f".include {netlist}",
             FIXTURE.format(ref=ref, div=div, hold="{vdd}"), f"vfix vcp 0 {SWEEP[0]}", nodeset, ".control"]
    if nodes:
        lines += ["op", f"print all > {nodes}"]
    lines += [f"dc vfix {SWEEP[0]} {SWEEP[1] + SWEEP[2] / 2} {SWEEP[2]}", "set wr_singlescale",
              f"wrdata {data} i(vfix) v(up) v(dn)", ".endc", ".end", ""]
    return "\n".join(lines)


def latch_deck(header, netlist, asserted, data):
    """One clock edge sets the PFD state that a sweep then holds. A DC run can't
    set it, because the state is stored in a latch."""
    edge = "pwl(0 {vdd} 0.5n {vdd} 0.52n 0)"
    ref, div = (edge, "{vdd}") if asserted == "up" else ("{vdd}", edge)
    return "\n".join([
        f"* pump bench: PFD set to {asserted}", f".include {header}", f".include {netlist}",
        FIXTURE.format(ref=ref, div=div, hold="{vdd}"), f"vfix vcp 0 {SWEEP[0]}",
        ".control", "tran 2p 2n 0 2p", "set filetype=ascii", f"write {data} all", ".endc", ".end", ""])


def last_point_nodeset(path):
    """A .nodeset line for every node voltage at the end of an ASCII raw file."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    head, _, values = text.partition("\nValues:\n")
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t(\w+)$", head)
    numbers = re.findall(r"\S+", values)
    width = len(names) + 1
    if not names or len(numbers) < width or len(numbers) % width:
        raise BenchError(f"{path} is not a whole ASCII raw file")
    last = numbers[-width:]
    lines = []
    for (name, kind), value in zip(names[1:], last[2:]):
        if kind == "voltage" and "#" not in name:
            node = re.sub(r"^v\((.*)\)$", r"\1", name)
            lines.append(f".nodeset v({node})={float(value)}")
    return "\n".join(lines)


def solution_nodeset(path):
    """A .nodeset line for every node of an operating point printed by 'print all'."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*(?:v\()?([\w.#%\[\]]+?)\)?\s*=\s*(\S+)", line)
        if match and "#" not in match[1] and not match[1].startswith(("i(", "@")):
            lines.append(f".nodeset v({match[1]})={match[2]}")
    if not lines:
        raise BenchError(f"{path} holds no operating point")
    return "\n".join(lines)


def hold_deck(header, netlist, data):
    start, stop = HOLD_SETTLE, HOLD_SETTLE + HOLD_WINDOW
    return "\n".join([
        "* pump bench: control voltage held at vmid while the PFD is clocked",
        f".include {header}", f".include {netlist}",
        FIXTURE.format(ref="pulse(0 {vdd} 1n 20p 20p 1.98n 4n)", div="pulse(0 {vdd} 1.3n 20p 20p 0.98n 2n)", hold="0"),
        ".ic v(xfilter.vc1)=0",
        ".control",
        f"tran 2p {stop * 1e9:g}n 0 2p",
        "set wr_singlescale",
        f"wrdata {data} v(vcp) v(vmid)",
        ".endc", ".end", ""])


def pwl(points):
    pairs = [f"{time:.9g} {value:.6g}" for time, value in points]
    lines = ["  ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(\n+ " + "\n+ ".join(lines) + "\n+ )"


def clock(first, high, period, stop, vdd):
    """Square wave from 0 with EDGE-long edges and time points forced around each edge."""
    edges, rise = [], first
    while rise < stop:
        edges += [(rise, 0.0, vdd), (rise + high, vdd, 0.0)]
        rise += period
    points = [(0.0, 0.0)]
    for edge, before, after in edges:
        if edge >= stop:
            break
        step = 2 * GRID_STEP
        points += [(time, before) for time in np.arange(edge - GRID_BEFORE, edge - step / 2, step)
                   if time > points[-1][0]]
        points += [(edge, before), (edge + EDGE, after)]
        points += [(time, after) for time in np.arange(edge + EDGE + step, edge + GRID_AFTER, step)]
    return pwl(points)


def rail_deck(header, netlist, vdd, start, data):
    """Filter nodes preset to a rail, bias running, hold asserted at RAIL_HOLD_AT.

    With hold low the operating point leaves the PFD balanced between its
    states, so the reset state is given as a nodeset."""
    stop = RAIL_HOLD_AT + RAIL_FIRST_COUNT + RAIL_WINDOW + 2e-9
    hold = [(time, vdd) for time in np.arange(0.0, RAIL_HOLD_AT - GRID_PFD / 2, GRID_PFD)]
    hold += [(RAIL_HOLD_AT, vdd), (RAIL_HOLD_AT + EDGE, 0.0)]
    hold += [(time, 0.0) for time in np.arange(RAIL_HOLD_AT + EDGE + GRID_PFD, RAIL_HOLD_AT + GRID_RESET, GRID_PFD)]
    hold += [(time, 0.0) for time in np.arange(RAIL_HOLD_AT + GRID_RESET, RAIL_HOLD_AT + GRID_HOLD, GRID_STEP)]
    return "\n".join([
        f"* pump bench: hold from vcp at {start}",
        f".include {header}", f".include {netlist}",
        FIXTURE.format(ref=clock(1e-9, 2e-9, 4e-9, stop, vdd), div=clock(1.3e-9, 1e-9, 2e-9, stop, vdd), hold=pwl(hold)),
        f".ic v(xfilter.vc1)={start} v(vcp)={start} v(vctrl)={start}",
        f".nodeset v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}",
        ".control",
        f"tran 2p {stop * 1e9:g}n 0 {RAIL_STEP * 1e12:g}p",
        "set wr_singlescale",
        f"wrdata {data} v(vcp) v(vmid) v(hold)",
        ".endc", ".end", ""])


def hold_sweep_deck(header, netlist, vdd, data):
    """DC sweep of vcp over the whole supply with hold asserted and the PFD in reset."""
    return "\n".join([
        "* pump bench: hold buffer current over vcp",
        f".include {header}", f".include {netlist}",
        FIXTURE.format(ref="0", div="0", hold="0"), "vfix vcp 0 0",
        ".control",
        f"dc vfix 0 {vdd + HOLD_SWEEP_STEP / 2:.6g} {HOLD_SWEEP_STEP:g}",
        "set wr_singlescale",
        f"wrdata {data} i(vfix) v(vmid) v(hold)",
        ".endc", ".end", ""])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(folder, name, text):
    run_batch(folder, name, text, BenchError)


def sweep(folder, name, header, netlist, vdd, asserted, nodeset, nodes=None):
    data = f"{name}.txt"
    simulate(folder, name, dc_deck(header, netlist, vdd, asserted, nodeset, data, nodes))
    rows = read_columns(folder / data, 4)
    check_state(rows, vdd, asserted)
    covers_window(rows)
    return rows


def hold_sweep(folder, header, netlist, vdd):
    simulate(folder, "hold_sweep", hold_sweep_deck(header, netlist, vdd, "hold_sweep.txt"))
    rows = read_columns(folder / "hold_sweep.txt", 4)
    return rows, hold_limits(rows, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Charge pump bench, run under signoff.")
    parser.add_argument("--hold-sweep", action="store_true", help="run only the DC sweep of the hold buffer")
    args = parser.parse_args(argv)
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd, vtsigma = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VTSIGMA"])
    except (KeyError, ValueError) as error:
        sys.exit(f"pump.py: runs under signoff, which sets SIGNOFF_HEADER, _NETLIST, _DIR, _VDD and _VTSIGMA ({error})")
    if args.hold_sweep:
        try:
            rows, (source, sink) = hold_sweep(folder, header, netlist, vdd)
        except BenchError as error:
            sys.exit(f"pump.py: {error}")
        print(f"hold_source_ua = {source:.3f}")
        print(f"hold_sink_ua = {sink:.3f}")
        print(f"vmid_v = {float(np.median([row[2] for row in rows])):.5f}")
        return
    try:
        # nominal sweeps
        nominal = {}
        for asserted in ("up", "dn"):
            simulate(folder, f"latch_{asserted}", latch_deck(header, netlist, asserted, f"latch_{asserted}.raw"))
            nominal[asserted] = sweep(folder, f"nominal_{asserted}", header, netlist, vdd, asserted,
                                      last_point_nodeset(folder / f"latch_{asserted}.raw"), nodes=f"nominal_{asserted}.op")
        starts = {asserted: solution_nodeset(folder / f"nominal_{asserted}.op") for asserted in ("up", "dn")}

        # mismatch seeds
        text, worst = netlist.read_text(), 0.0
        for seed in SEEDS:
            copy = folder / f"cells_seed{seed}.spice"
            copy.write_text(seeded_netlist(text, "fujor_pump", seed, vtsigma))
            runs = {asserted: sweep(folder, f"seed{seed}_{asserted}", header, copy, vdd, asserted, starts[asserted])
                    for asserted in ("up", "dn")}
            worst = max(worst, mismatch_pct(runs["up"], runs["dn"]))

        # hold
        simulate(folder, "hold", hold_deck(header, netlist, "hold.txt"))
        held = hold_error_mv(read_columns(folder / "hold.txt", 3), HOLD_SETTLE, HOLD_SETTLE + HOLD_WINDOW)

        # hold from either rail
        rail = {}
        for name, start in (("low", 0.0), ("high", vdd)):
            simulate(folder, f"rail_{name}", rail_deck(header, netlist, vdd, start, f"rail_{name}.txt"))
            rail[name] = rail_error(read_columns(folder / f"rail_{name}.txt", 4), vdd)
        rail_worst = worst_rail(list(rail.values()))

        # hold buffer limits
        _, (source, sink) = hold_sweep(folder, header, netlist, vdd)
    except BenchError as error:
        sys.exit(f"pump.py: {error}")

    middle = min(range(len(nominal["up"])), key=lambda index: abs(nominal["up"][index][0] - 0.325))
    print(f"mismatch_pct = {mismatch_pct(nominal['up'], nominal['dn']):.4f}")
    print(f"mismatch_seeds_pct = {worst:.4f}")
    print(f"hold_error_mv = {held:.4f}")
    print(f"icp_ua = {(nominal['up'][middle][1] - nominal['dn'][middle][1]) / 2 * 1e6:.3f}")
    print(f"hold_rail_error_mv = {rail_worst[0]:.4f}")
    print(f"hold_rail_settle_ns = {rail_worst[1]:.3f}")
    for name, (error, settle) in rail.items():
        print(f"hold_rail_{name}_error_mv = {error:.4f}")
        print(f"hold_rail_{name}_settle_ns = {settle:.3f}")
    print(f"hold_source_ua = {source:.3f}")
    print(f"hold_sink_ua = {sink:.3f}")


if __name__ == "__main__":
    main()
