#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# blocks.py    block figures for the loop model at one corner
# ----------------------------------------------------------------------------

import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().with_suffix("")

# reference and lags, in seconds
PERIOD          = 4e-9
EDGE            = 20e-12
HOLD_RELEASE    = 2e-9
FIRST_EDGE      = 4e-9
LEAD_CYCLES     = 4
SETTLE_CYCLES   = 1
MEASURED_CYCLES = 20

# Each deck pairs every lag with its negative, so vcp stays within a few mV of vmid.
LAG_DECKS = ((0.0, 50e-12, 150e-12, 400e-12),
             (100e-12, 200e-12, 600e-12))

# Time points are forced every GRID_STEP from GRID_BEFORE ahead of the first
# rising edge of each cycle to GRID_RESET past its last, then every
# GRID_SETTLE to GRID_AFTER, every GRID_SETTLE from GRID_BEFORE ahead of each
# falling edge to GRID_AFTER_FALL past it, and over GRID_HOLD after the hold
# release. Between them the step may grow to PULSED_STEP.
GRID_STEP       = 10e-12
GRID_SETTLE     = 20e-12
GRID_BEFORE     = 20e-12
GRID_RESET      = 120e-12
GRID_AFTER      = 200e-12
GRID_AFTER_FALL = 60e-12
GRID_HOLD       = 1.5e-9

# pump currents at vmid
LATCH_STOP      = 2e-9
LEAST_CURRENT   = 1e-6

# ring control input
INPUT_BAND      = 16
INPUT_LOW       = 0.25
INPUT_HIGH      = 0.40
INPUT_RAMP      = 0.5e-9
INPUT_STEPS     = (((2e-9, 4e-9), (4.5e-9, 7e-9), 4.25e-9),
                   ((4.5e-9, 7e-9), (7.5e-9, 9.9e-9), 7.25e-9))
INPUT_STOP      = 10e-9

# divider chain
DIVIDER_GHZ     = 3.6
DIVIDER_MODULUS = 14
DIVIDER_CYCLES  = 5
DIVIDER_SKIP    = 2

# ring tuning
LEVELS          = (0.2, 0.325, 0.45)
BITS            = 5
TUNING_SPLIT    = (range(0, 19), range(19, 32))
TUNING_RAMP     = 20e-12

# Two decks at a time halve the bench's wall time when it runs alone, as in
# the rerun of a planted fault.
PARALLEL        = 2

# largest time steps
# The tuning sweep at ff stopped on its time step at a band change with a 5 ps
# cap (blocks-tuning-timestep.md); 3 ps leaves room beyond the 4 ps that ran.
# The input run at ff stopped on its time step with a 4 ps cap once the gated
# output buffer loaded ck; at 3 ps its capacitance lies within 0.2% of a 2 ps
# run at tt and ff (doc/notes/model-input-step-ff.md).
PULSED_STEP     = 100e-12
TUNING_STEP     = 3e-12
DIVIDER_STEP    = 4e-12
INPUT_STEP      = 3e-12


class BlockError(Exception):
    pass


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sys.path.insert(0, str(ROOT / "tools"))

import decks  # noqa: E402
import waves  # noqa: E402
from waves import crossings, pulses  # noqa: E402

pump = load("fujor_pump_bench", ROOT / "benches" / "pump.py")
tuning = load("fujor_tuning", ROOT / "tools" / "tuning.py")
noise = load("fujor_noise_bench", ROOT / "benches" / "noise.py")


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_columns(path, count):
    return waves.read_columns(path, count, error=BlockError)


def charge_between(time, current, starts, stops):
    """Integral of current from each start to its stop, trapezoidal, with the
    ends interpolated on the running integral."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    starts, stops = np.asarray(starts, float), np.asarray(stops, float)
    if np.any(starts < time[0]) or np.any(stops > time[-1]):
        raise BlockError("a charge window reaches outside the record")
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return np.interp(stops, time, running) - np.interp(starts, time, running)


# ----------------------------------------------------------------------------
# Charge curve
# ----------------------------------------------------------------------------

def schedule(lags):
    """Lag and role of every reference cycle of a deck: the lead-in at the
    first lag, then for each lag its settling cycles and its measured cycles."""
    cycles = [(lags[0], False)] * LEAD_CYCLES
    for lag in lags:
        cycles += [(lag, False)] * SETTLE_CYCLES + [(lag, True)] * MEASURED_CYCLES
    return cycles


def deck_lags(magnitudes):
    lags = []
    for magnitude in magnitudes:
        lags += [magnitude, -magnitude] if magnitude else [0.0]
    return lags


def cycle_charges(time, current, ref, div, cycles, first, period, level):
    """(nominal lag, measured lag, charge) for every measured cycle.

    Cycle k is centred on the reference edge placed at first + k*period, and
    its charge is the integral of the pump current over one period around it.
    The measured lag is the divider edge nearest that reference edge, less
    the reference edge, both at the PFD inputs."""
    ref_edges, div_edges = crossings(time, ref, level), crossings(time, div, level)
    found = []
    for index, (lag, measured) in enumerate(cycles):
        if not measured:
            continue
        placed = first + index * period
        near = ref_edges[np.abs(ref_edges - placed) < period / 4]
        if len(near) != 1:
            raise BlockError(f"{len(near)} reference edges near {placed:.4g} s, one expected")
        centre = near[0]
        partner = div_edges[np.abs(div_edges - centre - lag) < period / 4]
        if len(partner) != 1:
            raise BlockError(f"{len(partner)} divider edges near {centre + lag:.4g} s, one expected")
        charge = charge_between(time, current, [centre - period / 2], [centre + period / 2])[0]
        found.append((lag, partner[0] - centre, charge))
    return found


def charge_curve(cycles, least=MEASURED_CYCLES):
    """[(lag, mean charge, scatter)] sorted by lag, from (nominal lag, measured
    lag, charge) cycles. The lag is the mean measured lag of its group and the
    scatter the sample standard deviation of its charges."""
    groups = {}
    for nominal, lag, charge in cycles:
        groups.setdefault(nominal, []).append((lag, charge))
    curve = []
    for nominal, members in groups.items():
        if len(members) < least:
            raise BlockError(f"{len(members)} cycles at lag {nominal:.3g} s, {least} needed")
        lags, charges = np.array(members).T
        curve.append((float(lags.mean()), float(charges.mean()), float(charges.std(ddof=1))))
    curve.sort()
    check_sign(curve)
    return curve


def check_sign(curve):
    """A late divider must give net up charge and an early one net down."""
    late, early = max(curve), min(curve)
    if late[0] <= 0 or early[0] >= 0:
        raise BlockError("the curve needs lags of both signs")
    if late[1] <= 0 or early[1] >= 0:
        raise BlockError(f"charge of the wrong sign: {late[1]:.3g} C at lag {late[0]:.3g} s, "
                         f"{early[1]:.3g} C at {early[0]:.3g} s")


def curve_step(curve):
    """Straight lines through each half of the curve, lag 0 left out.

    Returns the step between their values at zero lag (positive half less
    negative half) and the two slopes, in C and A."""
    halves = {}
    for side, keep in (("up", lambda lag: lag > 0), ("down", lambda lag: lag < 0)):
        points = np.array([(lag, charge) for lag, charge, *_ in curve if keep(lag)])
        if len(points) < 2:
            raise BlockError(f"the {side} half of the curve holds {len(points)} points, two needed")
        halves[side] = np.polyfit(points[:, 0], points[:, 1], 1)
    return {"step": float(halves["up"][1] - halves["down"][1]),
            "slope_up": float(halves["up"][0]), "slope_down": float(halves["down"][0])}


def reset_width(time, up, dn, centres, period, level):
    """Mean time with both PFD outputs high, one up and one dn pulse a cycle."""
    up_pulses, dn_pulses = pulses(time, up, level), pulses(time, dn, level)
    widths = []
    for centre in centres:
        inside = [[pulse for pulse in found if abs(pulse[0] - centre) < period / 2]
                  for found in (up_pulses, dn_pulses)]
        if [len(found) for found in inside] != [1, 1]:
            raise BlockError(f"{len(inside[0])} up and {len(inside[1])} dn pulses in the cycle at {centre:.4g} s")
        (up_rise, up_fall), (dn_rise, dn_fall) = inside[0][0], inside[1][0]
        widths.append(min(up_fall, dn_fall) - max(up_rise, dn_rise))
    if not widths or min(widths) <= 0:
        raise BlockError("no cycle with both outputs high")
    return float(np.mean(widths))


# ----------------------------------------------------------------------------
# Divider, input and tuning
# ----------------------------------------------------------------------------

def divider_delay(time, clock, out, level, skip=DIVIDER_SKIP):
    """Mean time from the last rising clock edge before each rising output edge."""
    clock_edges, out_edges = crossings(time, clock, level), crossings(time, out, level)[skip:]
    if len(out_edges) < 2:
        raise BlockError(f"{len(out_edges)} divider output edges after the first {skip}, two needed")
    delays = []
    for edge in out_edges:
        before = clock_edges[clock_edges < edge]
        if not len(before):
            raise BlockError(f"no clock edge before the output edge at {edge:.4g} s")
        delays.append(edge - before[-1])
    return float(np.mean(delays)), float(np.ptp(delays))


def input_capacitance(time, current, steps, delta):
    """Charge into the control input across each step, over the voltage step.

    steps holds (before, after, at): the running charge on the flat stretch
    before and after each step is fitted with a line, which averages out the
    ring's ripple and takes out leakage, and the two lines are compared at
    the step. The steps alternate in sign, starting with delta."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    values = []
    for before, after, at in steps:
        lines = []
        for start, stop in (before, after):
            inside = (time >= start) & (time <= stop)
            if np.count_nonzero(inside) < 10 or time[-1] < stop:
                raise BlockError(f"the record does not cover {start:.3g} to {stop:.3g} s")
            lines.append(np.polyfit(time[inside], running[inside], 1))
        values.append(float((np.polyval(lines[1], at) - np.polyval(lines[0], at)) / delta))
        delta = -delta
    return values


def tuning_table(points, codes):
    """{code: [(vctrl, Hz), ...]} from tuning.plateaus points, every level of every code present."""
    table = {}
    for code, vctrl, ghz, _ in points:
        table.setdefault(code, {})[round(vctrl, 4)] = ghz * 1e9
    result = {}
    for code in codes:
        row = table.get(code, {})
        missing = [level for level in LEVELS if round(level, 4) not in row]
        if missing:
            raise BlockError(f"band {code} has no plateau at {missing} V")
        result[code] = [(level, float(row[round(level, 4)])) for level in LEVELS]
    return result


def bands_in_use(table, low=3.2e9, high=4.0e9):
    return sorted(code for code, row in table.items()
                  if min(f for _, f in row) <= high and max(f for _, f in row) >= low)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def fill(name, **values):
    return decks.fill(DECKS / name, BlockError, **values)


def pwl(points):
    pairs = [f"{time:.9g} {value:.6g}" for time, value in points]
    lines = ["  ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(\n+ " + "\n+ ".join(lines) + "\n+ )"


def inverted_clock(edges, vdd, grid=()):
    """Source for a kit inverter whose output rises at each edge and falls
    half a period later, with extra points on its flat parts at the grid times."""
    points = [(0.0, vdd)]
    for edge in edges:
        points += [(edge - EDGE / 2, vdd), (edge + EDGE / 2, 0.0),
                   (edge + PERIOD / 2 - EDGE / 2, 0.0), (edge + PERIOD / 2 + EDGE / 2, vdd)]
    times, values = np.array(points).T
    extra = [time for time in grid if np.min(np.abs(times - time)) > EDGE / 4]
    merged = sorted(points + [(time, float(np.interp(time, times, values))) for time in extra])
    return pwl(merged)


def step_grid(cycles):
    """Times around every edge and after the hold release at which a point is forced."""
    times = list(np.arange(HOLD_RELEASE, HOLD_RELEASE + GRID_HOLD, GRID_STEP))
    for index, (lag, _) in enumerate(cycles):
        edge = FIRST_EDGE + index * PERIOD
        last = max(edge, edge + lag)
        times += list(np.arange(min(edge, edge + lag) - GRID_BEFORE, last + GRID_RESET, GRID_STEP))
        times += list(np.arange(last + GRID_RESET, last + GRID_AFTER, GRID_SETTLE))
        for fall in sorted({edge + PERIOD / 2, edge + lag + PERIOD / 2}):
            times += list(np.arange(fall - GRID_BEFORE, fall + GRID_AFTER_FALL, GRID_SETTLE))
    return sorted(times)


def pump_deck(header, netlist, title, vdd, analysis, reference=None, divider=None, hold=None,
              fixture="", input_capacitance=20e-15):
    return fill("pump.sp", title=title, header=header, netlist=netlist,
                reference=reference or f"{vdd}", divider=divider or f"{vdd}", hold=hold or f"{vdd}",
                input=f"{input_capacitance:.4g}", fixture=fixture, analysis="\n".join(analysis))


def rest_deck(header, netlist, vdd):
    """Hold high and the PFD in reset, as at the start of a pulsed run. vcp is
    held at vmid, because the hold buffer alone has no operating point that
    Newton finds at zero load. vmid no longer follows vdd, so a first
    operating point finds it and the second one holds vcp there."""
    return pump_deck(header, netlist, "operating point in hold", vdd,
                     ["op", "let held = v(vmid)", "alter vfix dc = held", "op", "print all > rest.op",
                      "print v(vmid)"], hold="0", fixture=f"Vfix vcp 0 {0.47 * vdd:.4g}")


def latch_deck(header, netlist, vdd, vmid, asserted, data):
    """One clock edge sets the PFD to up or dn, with vcp held at vmid."""
    edge = pwl([(0, vdd), (0.5e-9, vdd), (0.5e-9 + EDGE, 0)])
    sources = {"reference": edge} if asserted == "up" else {"divider": edge}
    return pump_deck(header, netlist, f"PFD set to {asserted}", vdd,
                     [f"tran 2p {LATCH_STOP:.4g} 0 2p", "set filetype=ascii", f"write {data} all"],
                     fixture=f"Vfix vcp 0 {vmid:.6g}", **sources)


def current_deck(header, netlist, vdd, vmid, asserted, nodeset):
    sources = {"reference": "0"} if asserted == "up" else {"divider": "0"}
    return pump_deck(header, netlist, f"{asserted} current at vmid", vdd,
                     ["op", "print i(vfix) v(up) v(dn)"], fixture=f"Vfix vcp 0 {vmid:.6g}\n{nodeset}", **sources)


def pulsed_deck(header, netlist, vdd, lags, nodeset, input_capacitance, data):
    cycles = schedule(lags)
    edges = [FIRST_EDGE + index * PERIOD for index in range(len(cycles))]
    stop = FIRST_EDGE + len(cycles) * PERIOD
    hold = pwl([(0, 0), (HOLD_RELEASE, 0), (HOLD_RELEASE + EDGE, vdd)])
    return pump_deck(header, netlist, "charge per reference cycle against lag", vdd,
                     [f"tran 1p {stop:.9g} 0 {PULSED_STEP:.3g}", "set wr_singlescale",
                      f"wrdata {data} i(vsense) v(ref) v(div) v(up) v(dn)"],
                     reference=inverted_clock(edges, vdd, step_grid(cycles)),
                     divider=inverted_clock([edge + lag for edge, (lag, _) in zip(edges, cycles)], vdd),
                     hold=hold, fixture=nodeset, input_capacitance=input_capacitance), cycles


def ties(nets, code):
    return "\n".join(f"Xtie{bit} 0 vdd {net} {'TIEHIx1_ASAP7_75t_R' if (code >> bit) & 1 else 'TIELOx1_ASAP7_75t_R'}"
                     for bit, net in enumerate(nets))


def divider_deck(header, netlist, vdd, data):
    period = 1 / (DIVIDER_GHZ * 1e9)
    clock = f"pulse({vdd} 0 100p {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g})"
    stop = 100e-12 + DIVIDER_MODULUS * DIVIDER_CYCLES * period
    return fill("divider.sp", header=header, netlist=netlist, chain=ROOT / "spice" / "fujor_divider.sp",
                clock=clock, ties=ties([f"p{bit}" for bit in range(BITS)], DIVIDER_MODULUS),
                stop=f"{stop:.6g}", step=f"{DIVIDER_STEP:.3g}", data=data)


def input_deck(header, netlist, data):
    points = [(0, INPUT_LOW)]
    level = INPUT_LOW
    for _, _, at in INPUT_STEPS:
        following = INPUT_HIGH if level == INPUT_LOW else INPUT_LOW
        points += [(at - INPUT_RAMP / 2, level), (at + INPUT_RAMP / 2, following)]
        level = following
    return fill("input.sp", header=header, netlist=netlist, bands=ties([f"band{bit}" for bit in range(BITS)], INPUT_BAND),
                control=pwl(points), stop=f"{INPUT_STOP:.6g}", step=f"{INPUT_STEP:.3g}", data=data)


def plateau(code):
    """Time at each control level for a code: two periods at ss, as in the ring bench."""
    return 0.78e-9 + 41e-12 * code


def tuning_deck(header, netlist, vdd, codes, data, through=None):
    """Sweep of the codes in order. With through the run stops after that
    code's plateaus, where the ramps to the next code begin. The deck is
    otherwise that of the whole sweep, so every plateau it keeps is the one
    that the whole sweep gives, to the last digit."""
    time, control, ends = 1.5e-9, [(0, 0), (1.48e-9, 0)], {}
    bits = [[(0, vdd * ((codes[0] >> bit) & 1))] for bit in range(BITS)]
    for code in codes:
        for bit in range(BITS):
            high = vdd * ((code >> bit) & 1)
            if bits[bit][-1][1] != high:
                bits[bit] += [(time - TUNING_RAMP, bits[bit][-1][1]), (time, high)]
        for index, level in enumerate(LEVELS):
            if index or time > 1.5e-9:
                control.append((time - TUNING_RAMP, control[-1][1]))
            control.append((time, level))
            time += plateau(code)
        ends[code] = time - TUNING_RAMP
    control.append((time, LEVELS[-1]))
    ends[codes[-1]] = time
    if through is not None and through not in ends:
        raise BlockError(f"the sweep of codes {codes[0]} to {codes[-1]} cannot stop after code {through}")
    last = codes[-1] if through is None else through
    bands = "\n".join(f"Vband{bit} code{bit} 0 {pwl(points)}\nRband{bit} code{bit} band{bit} 1k"
                      for bit, points in enumerate(bits))
    return fill("tuning.sp", header=header, netlist=netlist, first=codes[0], last=last,
                control=pwl(control), bands=bands, stop=f"{ends[last]:.6g}", step=f"{TUNING_STEP:.3g}", data=data)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(folder, name, text):
    """Run one deck in folder and return its output. Any error line fails the
    run, because an aborted ngspice run can exit with code 0; the callers
    also check the end time of what it wrote."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    start = child_seconds()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr

    # The CPU time of the run closes its log. With two decks at a time it also
    # holds any other deck that ended meanwhile.
    log.write_text(output + f"\n* cpu_s = {child_seconds() - start:.1f}\n")
    trouble = [line for line in output.splitlines()
               if re.search(r"^\s*Error|could not be simulated|aborted|Timestep too small", line, re.IGNORECASE)]
    if done.returncode or trouble:
        raise BlockError(f"ngspice failed on {deck}: {(trouble or ['exit code %d' % done.returncode])[0].strip()}")
    return output


def child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def printed(output, name):
    """A value that ngspice printed as 'name = value'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BlockError(f"{name} printed {len(found)} times, once expected")
    value = float(found[0])
    if not math.isfinite(value):
        raise BlockError(f"{name} is not finite")
    return value


def reaches(time, stop, name):
    if time[-1] < stop * (1 - 1e-5):
        raise BlockError(f"{name} ends at {time[-1]:.4g} s, before {stop:.4g} s")


def finite(figures):
    """Every number in the figures must be finite."""
    def numbers(value):
        if isinstance(value, dict):
            for item in value.values():
                yield from numbers(item)
        elif isinstance(value, (list, tuple)):
            for item in value:
                yield from numbers(item)
        else:
            yield value
    for key, value in figures.items():
        if not all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers(value)):
            raise BlockError(f"{key} holds a value that is not finite")
    return figures


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def pump_currents(pool, folder, header, netlist, vdd, vmid):
    """Up and dn currents into vcp held at vmid, each state set by one edge
    and then solved in DC."""
    latches = {asserted: pool.submit(simulate, folder, f"latch_{asserted}",
                                     latch_deck(header, netlist, vdd, vmid, asserted, f"latch_{asserted}.raw"))
               for asserted in ("up", "dn")}
    for job in latches.values():
        job.result()
    ops = {}
    for asserted in ("up", "dn"):
        try:
            nodeset = pump.last_point_nodeset(folder / f"latch_{asserted}.raw")
        except pump.BenchError as error:
            raise BlockError(str(error)) from None
        ops[asserted] = pool.submit(simulate, folder, f"current_{asserted}",
                                    current_deck(header, netlist, vdd, vmid, asserted, nodeset))
    currents = {}
    for asserted, job in ops.items():
        output = job.result()
        up, dn = printed(output, "v(up)"), printed(output, "v(dn)")
        high, low = (up, dn) if asserted == "up" else (dn, up)
        if high < 0.8 * vdd or low > 0.2 * vdd:
            raise BlockError(f"the {asserted} run lost its PFD state (up {up:.3f} V, dn {dn:.3f} V)")
        currents[asserted] = printed(output, "i(vfix)") * (1 if asserted == "up" else -1)
        if currents[asserted] < LEAST_CURRENT:
            raise BlockError(f"{asserted} current of {currents[asserted]:.3g} A at vmid")
    return currents["up"], currents["dn"]


def pulsed_runs(pool, folder, header, netlist, vdd, nodeset, input_capacitance):
    jobs = []
    for index, magnitudes in enumerate(LAG_DECKS, 1):
        text, cycles = pulsed_deck(header, netlist, vdd, deck_lags(magnitudes), nodeset, input_capacitance,
                                   f"pulsed_{index}.txt")
        jobs.append((pool.submit(simulate, folder, f"pulsed_{index}", text), index, cycles))
    found, reset = [], None
    for job, index, cycles in jobs:
        job.result()
        time, current, ref, div, up, dn = read_columns(folder / f"pulsed_{index}.txt", 6)
        reaches(time, FIRST_EDGE + len(cycles) * PERIOD, f"pulsed_{index}")
        measured = cycle_charges(time, current, ref, div, cycles, FIRST_EDGE, PERIOD, vdd / 2)
        found += measured
        if any(lag == 0 for lag, _ in cycles):
            centres = [FIRST_EDGE + index * PERIOD for index, (lag, kept) in enumerate(cycles) if kept and lag == 0]
            reset = reset_width(time, up, dn, centres, PERIOD, vdd / 2)
    if reset is None:
        raise BlockError("no pulsed run holds lag 0")
    return charge_curve(found), reset


def input_run(folder, header, netlist):
    simulate(folder, "input", input_deck(header, netlist, "input.txt"))
    time, current, _ = read_columns(folder / "input.txt", 3)
    reaches(time, INPUT_STOP, "input")
    values = input_capacitance(time, -current, INPUT_STEPS, INPUT_HIGH - INPUT_LOW)
    if min(values) <= 0:
        raise BlockError(f"control input capacitance of {values} F")
    return values


def divider_run(folder, header, netlist, vdd):
    text = divider_deck(header, netlist, vdd, "divider.txt")
    simulate(folder, "divider", text)
    time, clock, out = read_columns(folder / "divider.txt", 3)
    period = 1 / (DIVIDER_GHZ * 1e9)
    reaches(time, 100e-12 + DIVIDER_MODULUS * DIVIDER_CYCLES * period, "divider")
    clock_edges, out_edges = crossings(time, clock, vdd / 2), crossings(time, out, vdd / 2)
    counts = [int(np.count_nonzero((clock_edges > start) & (clock_edges <= stop)))
              for start, stop in zip(out_edges[DIVIDER_SKIP:-1], out_edges[DIVIDER_SKIP + 1:])]
    if not counts or any(count != DIVIDER_MODULUS for count in counts):
        raise BlockError(f"the divider counts {counts}, not {DIVIDER_MODULUS}")
    return divider_delay(time, clock, out, vdd / 2)


def tuning_run(folder, header, netlist, vdd, codes, name, through=None):
    """{code: rows} of the codes swept, up to and with through when it is given."""
    codes = list(codes)
    simulate(folder, name, tuning_deck(header, netlist, vdd, codes, f"{name}.dat", through))
    try:
        points = tuning.plateaus(*tuning.read_table(folder / f"{name}.dat"), vdd)
    except tuning.TuningError as error:
        raise BlockError(str(error)) from None
    return tuning_table(points, codes if through is None else codes[:codes.index(through) + 1])


def check_corner(header, corner_params):
    """The passives and wire loads scale through the header's own .param
    lines, so every scale that the caller names must agree with them."""
    text = Path(header).read_text()
    for key in ("rscale", "cscale", "wirescale"):
        if key not in corner_params:
            continue
        found = re.findall(rf"^\.param\s+{key}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise BlockError(f"{header} sets no {key}")
        if not math.isclose(float(found[-1]), float(corner_params[key]), rel_tol=1e-9):
            raise BlockError(f"{header} sets {key} = {found[-1]}, the corner {corner_params[key]}")


def noise_point(table, vmid):
    """Band and vctrl that the search gives at the jitter row's ratio, and the frequency there."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from model.tuning import Tuning
    from model.window import chosen_band
    ring = Tuning(table)
    target = (noise.NOISE_L + noise.NOISE_K / 256) * noise.FREF
    band = chosen_band(ring, noise.NOISE_L, noise.NOISE_K, vmid, noise.FREF)
    return band, ring.vctrl_for(band, target), target


def noise_figures(pool, folder, header, netlist, vdd, vmid, table):
    """Noise figures, or {"error": text} when a noise run fails. The jitter
    row then goes unmeasured while the other block figures stand."""
    try:
        band, vctrl, target = noise_point(table, vmid)
        nodesets = {state: pump.last_point_nodeset(folder / f"latch_{state}.raw") for state in ("up", "dn")}
        return noise.measure(pool, simulate, folder, header, netlist, vdd, vmid, band, vctrl, target, nodesets)
    except (noise.NoiseError, pump.BenchError, BlockError, ValueError) as error:
        return {"error": str(error)}


def measure(folder, header, netlist, vdd, corner_params=None, with_noise=False):
    """Block figures at the corner that header and netlist set up, run in folder.
    with_noise adds the ring sensitivity and the device noise."""
    folder, header, netlist = Path(folder), Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path} is missing")
    check_corner(header, corner_params or {})
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(PARALLEL) as pool:
        rest = pool.submit(simulate, folder, "rest", rest_deck(header, netlist, vdd))
        capacitance = pool.submit(input_run, folder, header, netlist)
        vmid = printed(rest.result(), "v(vmid)")
        try:
            nodeset = pump.solution_nodeset(folder / "rest.op")
        except (pump.BenchError, OSError) as error:
            raise BlockError(f"rest operating point: {error}") from None
        icp_up, icp_down = pump_currents(pool, folder, header, netlist, vdd, vmid)
        cin = float(np.mean(capacitance.result()))
        curve, reset = pulsed_runs(pool, folder, header, netlist, vdd, nodeset, cin)
        tables = [pool.submit(tuning_run, folder, header, netlist, vdd, codes, f"tuning_{index}")
                  for index, codes in enumerate(TUNING_SPLIT, 1)]
        delay, _ = pool.submit(divider_run, folder, header, netlist, vdd).result()
        table = {}
        for job in tables:
            table.update(job.result())
        extra = {"noise": noise_figures(pool, folder, header, netlist, vdd, vmid, table)} if with_noise else {}
    return extra | finite({
        "tuning": table,
        "charge_curve": [(lag, charge) for lag, charge, _ in curve],
        "charge_scatter": [(lag, scatter) for lag, _, scatter in curve],
        "icp_up": icp_up,
        "icp_down": icp_down,
        "reset_delay": reset,
        "divider_delay": delay,
        "vmid": vmid,
        "cin": cin,
    })


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

def name_of(seconds):
    """Name of the planned lag nearest a measured one: -0.6 ns gives m0600ps."""
    planned = [lag for magnitudes in LAG_DECKS for lag in deck_lags(magnitudes)]
    picoseconds = round(min(planned, key=lambda lag: abs(lag - seconds)) * 1e12)
    return f"{'m' if picoseconds < 0 else 'p'}{abs(picoseconds):04d}ps"


def report(figures):
    """Lines of 'name = number' for every figure."""
    lines = [f"{key} = {figures[key]:.6g}" for key in ("icp_up", "icp_down", "vmid", "reset_delay", "divider_delay", "cin")]
    scatter = dict(figures["charge_scatter"])
    for lag, charge in figures["charge_curve"]:
        lines.append(f"charge_{name_of(lag)} = {charge:.6g}")
        lines.append(f"scatter_{name_of(lag)} = {scatter[lag]:.6g}")
    step = curve_step(figures["charge_curve"])
    lines += [f"charge_step = {step['step']:.6g}",
              f"slope_up = {step['slope_up']:.6g}",
              f"slope_down = {step['slope_down']:.6g}",
              f"slope_difference_pct = {(step['slope_up'] / step['slope_down'] - 1) * 100:.4g}"]
    for code, row in sorted(figures["tuning"].items()):
        for vctrl, frequency in row:
            lines.append(f"band{code:02d}_{round(vctrl * 1000):03d}mv = {frequency:.6g}")
    lines.append(f"bands_in_use = {len(bands_in_use(figures['tuning']))}")
    return lines


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
        corner = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("corner", "rscale", "cscale", "wirescale")}
    except (KeyError, ValueError) as error:
        sys.exit(f"blocks.py: runs under signoff, which sets SIGNOFF_HEADER, _NETLIST, _DIR, _VDD, _CORNER, "
                 f"_RSCALE, _CSCALE and _WIRESCALE ({error})")
    try:
        figures = measure(folder, header, netlist, vdd, corner)
        lines = report(figures)
    except BlockError as error:
        sys.exit(f"blocks.py: {error}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("\n".join(lines))
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
