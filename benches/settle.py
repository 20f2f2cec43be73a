#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# settle.py    settling run with behavioural ring and divider
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# The project root goes first, because benches/model.py would otherwise stand
# in for the model package when this file is imported from benches/.
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

from lockjudge import TAIL_LIMIT, fit_tail  # noqa: E402
from model.events import simulate  # noqa: E402
from model.loop import Filter, Loop, slowest_time_constant  # noqa: E402
from model.mash import Mash  # noqa: E402
from model.tracking import MID_CODE, fixed_branch_tau, trim_step_error  # noqa: E402
from waves import crossings, node_name, read_named  # noqa: E402

FREF       = 250e6
TREF       = 1 / FREF
RATIO_L    = 14
RATIO_K    = 128
RATIO      = RATIO_L + RATIO_K / 256
TARGET     = RATIO * FREF
FIRST_WORD = 14

STEP       = 100e-12
COMPARED   = 1.0e-6
SETTLED    = 40

# The run ends once the model, from the same start, has kept its fitted tail
# and remainder under TAIL_SHARE of the judge's tail limit and its block change
# under SETTLE_SHARE of the settling limit for HOLD cycles. The rest of the
# tail limit is kept for the slow wander that the transistor pump adds and the
# model lacks (up to 5 ps against the model at ss). A start that the model
# cannot settle within LONGEST cycles still runs LONGEST, and the judge decides.
MODEL_CYCLES = 600
LONGEST      = 400
TAIL_SHARE   = 0.3
SETTLE_SHARE = 0.5
HOLD         = 10
BLOCK        = 10
SETTLE_LIMIT = 5e-12

# A 5 ps cap let single steps cross the kit inverter edges at the PFD inputs,
# and the ff run then stopped on a collapsing time step.
MAX_STEP   = 2e-12
GAIN_SPAN  = 5e-3
WINDOW     = (0.2, 0.325, 0.45)
VMID       = 0.33
PRESET_MV  = 1.0
JUDGED     = 60

# Block and bench names
BLOCKS     = ROOT / "benches" / "settle"
SOURCES    = [BLOCKS / "divider.sv", ROOT / "rtl" / "fujor_lfsr.sv", ROOT / "rtl" / "fujor_mash.sv"]
KIT_INV    = "INVx2_ASAP7_75t_R"
ROLLBACK   = "XSPICE time is behind vtime"
REVERSAL   = "time reversal"
TROUBLE    = re.compile(r"simulation\(s\) aborted|Timestep too small|doAnalyses|"
                        r"^\s*Error\b|could not be simulated|Unable to find", re.I | re.M)


class SettleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveforms and edges
# ----------------------------------------------------------------------------

def read_waves(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    keyed by node name (v(xpfd.up) gives up)."""
    return read_named(path, names, key=node_name, error=SettleError)


def cycle_errors(reference, divider):
    """Divider edge less reference edge for every reference edge, pairing the
    n-th edges. Each pair must lie within half a period, or the loop slipped."""
    if len(reference) < 2:
        raise SettleError(f"{len(reference)} reference edges: the run holds no cycle")
    period = float(np.median(np.diff(reference)))
    for number, edge in enumerate(reference):
        near = np.nonzero((divider >= edge - period / 2) & (divider < edge + period / 2))[0]
        if list(near) != [number]:
            raise SettleError(f"reference edge {number} at {edge * 1e9:.3f} ns is not paired with divider edge "
                              f"{number} alone (divider edges {list(near)} lie within half a period)")
    return divider[:len(reference)] - reference


def modulator_steps(words, frequency=TARGET):
    """Shift of each divider edge that the modulator's words alone give, from
    the first edge on, for an oscillator at the frequency."""
    words = np.asarray(words, dtype=float)
    return np.concatenate(([0.0], np.cumsum(words[1:] - RATIO))) / frequency


def divider_counts(clock, divider):
    """Oscillator edges in each divider cycle, after the edge that opens it up
    to the edge that closes it."""
    return [int(np.count_nonzero((clock > start) & (clock <= end))) for start, end in zip(divider, divider[1:])]


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

def response(errors, settled=SETTLED):
    """Errors relative to their settled value, the mean of the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < settled + 1 or not np.all(np.isfinite(errors)):
        raise SettleError(f"a response needs more than {settled} finite cycles, got {errors.shape}")
    return errors - errors[-settled:].mean()


def step_error_pct(run, model, step, cycles):
    """Largest difference of two responses over the first cycles, in percent
    of the step."""
    run, model = np.asarray(run, dtype=float), np.asarray(model, dtype=float)
    if not math.isfinite(step) or abs(step) < 1e-15:
        raise SettleError(f"the step ({step}) must be a finite number away from zero")
    if cycles < 1 or len(run) < cycles or len(model) < cycles:
        raise SettleError(f"{cycles} cycles compared, but the run holds {len(run)} and the model {len(model)}")
    difference = run[:cycles] - model[:cycles]
    if not np.all(np.isfinite(difference)):
        raise SettleError("a compared cycle is not a finite number")
    return float(np.max(np.abs(difference)) / abs(step) * 100)


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def check_log(text, name):
    trouble = TROUBLE.search(text)
    if trouble:
        line = text[text.rfind("\n", 0, trouble.start()) + 1:].split("\n", 1)[0].strip()
        raise SettleError(f"ngspice failed on {name}: {line}")


def check_end(time, stop, name):
    """ngspice can exit 0 after a transient that stopped early."""
    if time[-1] < stop * (1 - 1e-6):
        raise SettleError(f"{name} ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")


def count_messages(text, message):
    return text.count(message)


# ----------------------------------------------------------------------------
# Lock point
# ----------------------------------------------------------------------------

def interpolate(points, vctrl):
    """Frequency of a band's (vctrl, Hz) points, linear between and past them."""
    points = sorted(points)
    index = min(max(np.searchsorted([v for v, _ in points], vctrl) - 1, 0), len(points) - 2)
    (v_low, f_low), (v_high, f_high) = points[index], points[index + 1]
    return f_low + (f_high - f_low) * (vctrl - v_low) / (v_high - v_low)


def lock_voltage(points, frequency):
    """vctrl at which the band's curve reaches the frequency."""
    points = sorted(points)
    if any(f_high <= f_low for (_, f_low), (_, f_high) in zip(points, points[1:])):
        raise SettleError(f"the band's frequency does not rise with vctrl: {points}")
    low, high = points[0][0] - 1.0, points[-1][0] + 1.0
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if interpolate(points, middle) < frequency else (low, middle)
    return (low + high) / 2


def band_in_use(frequencies, target=TARGET):
    """The band whose frequency at vmid is nearest the target, as the band
    search keeps it."""
    if not frequencies:
        raise SettleError("no band was measured")
    return min(frequencies, key=lambda band: abs(frequencies[band] - target))


def gain(points, vctrl, span=GAIN_SPAN):
    return (interpolate(points, vctrl + span) - interpolate(points, vctrl - span)) / (2 * span)


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise SettleError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def filter_parts(netlist, rscale, cscale):
    """R1, C1, C2, R3 and C3 of fujor_filter, scaled to the corner."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+fujor_filter\b(.*?)^\.ends", text)
    if not body:
        raise SettleError(f"{netlist} holds no fujor_filter")
    parts = {}
    for name in ("R1", "C1", "C2", "R3", "C3"):
        line = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{?([^\s}}*]+)(?:\*(rscale|cscale))?\}}?", body[1])
        if not line:
            raise SettleError(f"fujor_filter has no {name}")
        scale = {"rscale": rscale, "cscale": cscale}.get(line[2], 1.0)
        parts[name.lower()] = spice_number(line[1]) * scale
    return parts


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def modulus_source():
    """The modulator's words in divider order, starting with its reset word."""
    mash = Mash(RATIO_L, RATIO_K, 1)
    first = [True]

    def next_word():
        if first[0]:
            first[0] = False
            return mash.modulus
        return mash.step()
    return next_word


def corner_loop(figures, parts, kvco):
    """Linear loop of the built filter with the corner's measured figures."""
    return Loop(Filter(cin=figures["cin"], **parts), icp=(figures["icp_up"] + figures["icp_down"]) / 2,
                kvco=kvco, n=RATIO, fref=FREF, reset_delay=figures["reset_delay"])


def slow_mode(figures, parts, kvco):
    """Time constant of the loop's slowest mode at the corner, for the judge."""
    try:
        return slowest_time_constant(corner_loop(figures, parts, kvco))
    except ValueError as error:
        raise SettleError(f"the loop model at the corner: {error}") from None


def model_errors(figures, parts, kvco, vlock, step, cycles):
    """Per-cycle phase error of the model from the run's step."""
    run = simulate(corner_loop(figures, parts, kvco), cycles, modulus_source(), phase_error=step, vctrl=vlock,
                   v0=vlock, f0=TARGET, up_current=figures["icp_up"], down_current=figures["icp_down"])
    return run.phase_error


def word_steps(cycles):
    source = modulus_source()
    return modulator_steps([source() for _ in range(cycles)])


def settled_value(phase, tau, window=JUDGED):
    """Offset of the slow-mode fit over the last window of cycles, as the
    lock judge takes it."""
    moments = np.arange(len(phase) - window, len(phase)) * TREF
    return fit_tail(moments, phase[-window:], tau, len(phase) * TREF)[1]


def model_step(figures, parts, kvco, vlock, step, steps, attempts=2, tau=None):
    """Model response, less the modulator's steps, whose first cycle lies step
    from its settled value. The model's own static offset is not known before
    it has run, so the start is moved by it and the model run again.

    With tau the model runs MODEL_CYCLES and takes its settled value from the
    slow-mode fit at their end. Without it the settled value is the mean of
    the last SETTLED cycles of a run as long as steps, and a run much shorter
    than R1*C1 then ends with its tail still moving, so the end value follows
    the start and such runs need more attempts."""
    cycles = len(steps)
    length = cycles if tau is None else max(cycles, MODEL_CYCLES)
    long_steps = steps if tau is None else word_steps(length)
    start = step
    for _ in range(attempts):
        errors = model_errors(figures, parts, kvco, vlock, start, length)[:length] - long_steps
        offset = float(errors[-SETTLED:].mean()) if tau is None else settled_value(errors, tau)
        if abs(start - offset - step) < 1e-3 * abs(step):
            break
        start = step + offset
    if tau is None:
        return response(errors)
    return errors[:cycles] - offset


def run_length(phase, tau, window=JUDGED, hold=HOLD, tail_share=TAIL_SHARE):
    """Fewest reference cycles after which a run whose phase error, less the
    modulator's steps, follows phase passes the judge's settling tests within
    their shares of the limits, and keeps passing them for hold more cycles.
    The remainder, the last block's mean less the settled value, must meet
    the tail's share too, because the fit alone can miss a tail that still
    carries a faster mode. Returns the cycles and the fitted tail at their end."""
    phase = np.asarray(phase, dtype=float)
    settled = settled_value(phase, tau, window)
    passing, first = 0, None
    for cycles in range(window + 1, len(phase) + 1):
        judged = phase[cycles - window:cycles]
        moments = np.arange(cycles - window, cycles) * TREF
        tail, _ = fit_tail(moments, judged, tau, (cycles + 0.5) * TREF)
        settle = np.mean(judged[-BLOCK:]) - np.mean(judged[-2 * BLOCK:-BLOCK])
        remainder = np.mean(judged[-BLOCK:]) - settled
        met = (abs(tail) <= tail_share * TAIL_LIMIT and abs(remainder) <= tail_share * TAIL_LIMIT
               and abs(settle) <= SETTLE_SHARE * SETTLE_LIMIT)
        passing = passing + 1 if met else 0
        if passing == 1:
            first = (cycles, tail)
        if passing > hold:
            return first
    raise SettleError(f"the model from this start does not settle within {len(phase)} cycles")


# ----------------------------------------------------------------------------
# Comparison with the model
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Agreement:
    reference:      np.ndarray
    errors:         np.ndarray
    run:            np.ndarray
    model:          np.ndarray
    step:           float
    compared:       int
    step_error_pct: float


def agreement(waves, vdd, figures, parts, kvco, vlock, span=None, startup=False, attempts=2, tau=None):
    """Step response of a loop run against the model's from the same step and
    the same modulator words, over the reference cycles that begin within
    span of the first one (every cycle of the run when span is None).

    With tau each response is taken from its settled value, the offset of
    the slow-mode fit over the run's last JUDGED cycles and over the end of a
    model run of MODEL_CYCLES. Without it each is taken from the mean of its
    own last SETTLED cycles, which hides a tail that both still carry.

    A whole-loop run leaves divider edges from its start-up before the first
    reference cycle. With startup set they are dropped, and the divider's own
    counts then show whether the modulator's words still line up."""
    missing = [name for name in ("icp_up", "icp_down", "reset_delay", "cin") if name not in figures]
    missing += [name for name in ("r1", "c1", "c2", "r3", "c3") if name not in parts]
    if missing:
        raise SettleError(f"the model needs {', '.join(missing)}")
    time = waves["time"]
    reference = crossings(time, waves["ref"], vdd / 2)
    divider = crossings(time, waves["div"], vdd / 2)
    clock = crossings(time, waves["ck"], vdd / 2)
    if startup and len(reference):
        divider = divider[divider >= reference[0] - TREF / 2]
    errors = cycle_errors(reference[:-1], divider)

    # the divider must have counted the modulator's words
    source = modulus_source()
    words = [source() for _ in range(len(divider))]
    counted = divider_counts(clock, divider)
    wrong = [number for number, (count, word) in enumerate(zip(counted, words[1:])) if count != word]
    if wrong:
        raise SettleError(f"divider cycle {wrong[0] + 1} held {counted[wrong[0]]} edges, "
                          f"the modulator gave {words[wrong[0] + 1]}")
    steps = modulator_steps(words[:len(errors)])

    # model from the same step
    if tau is None:
        run_response = response(errors - steps)
    else:
        run_response = errors - steps - settled_value(errors - steps, tau)
    step = float(run_response[0])
    model_response = model_step(figures, parts, kvco, vlock, step, steps, attempts, tau)
    starts = reference[:len(errors)] - reference[0]
    compared = len(errors) if span is None else int(np.count_nonzero(starts < span))
    return Agreement(reference, errors, run_response, model_response, step, compared,
                     step_error_pct(run_response, model_response, step, compared))


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate_deck(folder, name, text):
    """Run one deck in batch and return its log."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise SettleError(f"ngspice exited with {done.returncode} on {name}, see {folder / name}.log")
    check_log(log, name)
    return log


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def code_sources(codes, vdd, start, hold):
    """PWL band pins that hold each code for hold seconds from start."""
    lines = []
    for bit in range(5):
        points, level = [(0, 0)], 0
        for number, code in enumerate(codes):
            value = vdd if code >> bit & 1 else 0
            moment = start + number * hold
            if value != level:
                points += [(moment, level), (moment + 20e-12, value)]
                level = value
        lines.append(f"vband{bit} code{bit} 0 {pwl(points)}")
        lines.append(f"rband{bit} code{bit} band{bit} 1k")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Ring and divider at the corner
# ----------------------------------------------------------------------------
# The ring is loaded as in the loop: output buffer into 50 fF and the whole
# divider at modulus 14, whose output drives a kit inverter as the PFD would.
# vctrl is driven directly, so its current gives the control input charge.
# The trim sits at mid-code with hold low as in lock. The fixed branch's
# filter would take microseconds to settle from uic, so its node, ibias and
# vdd start at the levels of an operating point of the bias, the trim and
# the disabled ring.

RING_LEAD = 1.5e-9
RING_HOLD = 1.3e-9
RING_SKIP = 0.2e-9

# The slowest codes run near 1.5 GHz at ss, so the coarse plateaus are longer.
COARSE_CODES = (0, 8, 16, 24, 31)
COARSE_HOLD  = 2.0e-9

RING_FIXTURE = """\
vdd vdd 0 {{vdd}}
xring vctrl band0 band1 band2 band3 band4 en hold ibias ck vdd 0 fujor_ring
xbias en ibias_cp ibias vmid ibias_trim 0 vdd 0 fujor_bias
xtrim 0 0 0 0 0 0 vdd ibias_trim ibias vdd 0 fujor_trim
rhold hold 0 1k
rpump vdd ibias_cp 20k
rout_en out_en_in 0 1k
xout_en 0 vdd out_en_in out_en {inverter}
xbuffer ck out_en clk_out vdd 0 fujor_outbuf
cout clk_out 0 50f
xdivider ck p0 p1 p2 p3 p4 out mclk vdd 0 fujor_divider
xoutload 0 vdd out outload {inverter}
xmclkload 0 vdd mclk mclkload {inverter}
croute ck 0 {{0.3f*wirescale}}
ven enable 0 pwl(0 0 0.1n 0 0.12n {{vdd}})
ren enable en 1k
vp0 word0 0 0
vp1 word1 0 {{vdd}}
vp2 word2 0 {{vdd}}
vp3 word3 0 {{vdd}}
vp4 word4 0 0
rp0 word0 p0 1k
rp1 word1 p1 1k
rp2 word2 p2 1k
rp3 word3 p3 1k
rp4 word4 p4 1k
vset vctrl 0 {vset}
{codes}
"""


def tracking_bench():
    """benches/tracking.py, whose trim run and operating point serve here too."""
    if str(ROOT / "benches") not in sys.path:
        sys.path.append(str(ROOT / "benches"))
    import tracking
    return tracking


def fixed_branch_preset(folder, header, netlist, vdd):
    """.ic line that starts the ring's fixed branch at its operating point."""
    tracking = tracking_bench()
    try:
        node = tracking.filter_node(netlist)
        log = simulate_deck(Path(folder), "fixed_op", tracking.op_deck(header, netlist, vdd, (MID_CODE,)))
        level = float(re.findall(rf"(?im)^\s*v\(ibias_{MID_CODE}\)\s*=\s*(\S+)", log)[-1])
    except tracking.TrackingError as error:
        raise SettleError(f"fixed branch: {error}") from None
    except (IndexError, ValueError):
        raise SettleError("the fixed branch's operating point printed no level") from None
    return f".ic v(vdd)={vdd:.6g} v(xring.{node})={level:.6f} v(ibias)={level:.6f}"


def ring_deck(header, netlist, vdd, codes, vset, stop, hold=None, preset=""):
    """One transient holding each code in turn, with vctrl on the PWL points vset."""
    hold = hold or RING_HOLD
    return "\n".join([
        "* settle bench: ring and divider at the corner",
        f".include {header}", f".include {netlist}", f".include {ROOT / 'spice' / 'fujor_divider.sp'}",
        RING_FIXTURE.format(inverter=KIT_INV, vset=pwl(vset), codes=code_sources(codes, vdd, RING_LEAD, hold)),
        preset, ".control", f"tran 1p {stop:.6g} 0 2p uic", "set wr_singlescale", "set wr_vecnames",
        "wrdata ring.dat v(ck) v(out) v(vctrl) i(vset)", ".endc", ".end", ""])


def plateaus_at(folder, name, header, netlist, vdd, codes, vctrl, hold):
    """Frequency of each code, held for hold seconds with vctrl fixed."""
    stop = RING_LEAD + len(codes) * hold
    simulate_deck(folder, name, ring_deck(header, netlist, vdd, codes, [(0, vctrl)], stop, hold,
                                          fixed_branch_preset(folder, header, netlist, vdd)))
    waves = read_waves(folder / "ring.dat", ["ck"])
    check_end(waves["time"], stop, f"the {name} band run")
    clock = crossings(waves["time"], waves["ck"], vdd / 2)
    return {code: plateau_frequency(clock, RING_LEAD + number * hold, RING_LEAD + (number + 1) * hold)
            for number, code in enumerate(codes)}


def predicted_band(at_vmid, target=TARGET):
    """Code whose period the measured codes put nearest the target's. The
    bank adds load in steps, so the period is close to linear in the code."""
    codes = sorted(at_vmid)
    periods = [1 / at_vmid[code] for code in codes]
    if any(later <= earlier for earlier, later in zip(periods, periods[1:])):
        raise SettleError(f"the ring does not slow with the band code: {at_vmid}")
    return int(round(float(np.interp(1 / target, periods, codes))))


def plateau_frequency(clock, start, stop):
    inside = clock[(clock >= start + RING_SKIP) & (clock <= stop)]
    if len(inside) < 2:
        raise SettleError(f"the ring gave {len(inside)} edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def measure_ring(folder, header, netlist, vdd, vmid):
    """Band in use, its points, the divider delay and the control input capacitance."""

    # a few codes at vmid, then the codes about the predicted band
    at_vmid = plateaus_at(folder, "coarse", header, netlist, vdd, COARSE_CODES, vmid, COARSE_HOLD)
    nearest = predicted_band(at_vmid)
    codes = [code for code in range(nearest - 2, nearest + 3) if 0 <= code < 32 and code not in at_vmid]
    at_vmid.update(plateaus_at(folder, "fine", header, netlist, vdd, codes, vmid, RING_HOLD))
    band = band_in_use(at_vmid)
    time, clock, waves = band_run(folder, header, netlist, vdd, band)
    points = [(level, plateau_frequency(clock, RING_LEAD + number * RING_HOLD, RING_LEAD + (number + 1) * RING_HOLD))
              for number, level in enumerate(WINDOW)]

    # divider delay: each output edge after the oscillator edge that made it
    divided = crossings(time, waves["out"], vdd / 2)
    divided = divided[divided > RING_LEAD + RING_SKIP]
    delays = [edge - clock[clock < edge][-1] for edge in divided if np.any(clock < edge)]
    if not delays:
        raise SettleError("the divider gave no output edge in the band run")
    return band, at_vmid[band], points, float(np.median(delays)), input_capacitance(time, clock, waves)


def band_run(folder, header, netlist, vdd, band):
    """The band at the window points, then a ramp back down for the input charge."""
    vset, moment = [(0, WINDOW[0])], RING_LEAD
    for before, after in zip(WINDOW, WINDOW[1:]):
        moment += RING_HOLD
        vset += [(moment, before), (moment + 20e-12, after)]
    vset += [(RING_LEAD + 3 * RING_HOLD, WINDOW[-1]), (RING_LEAD + 4 * RING_HOLD - 0.1e-9, WINDOW[0])]
    stop = RING_LEAD + 4 * RING_HOLD
    simulate_deck(folder, "band", ring_deck(header, netlist, vdd, [band] * 4, vset, stop,
                                            preset=fixed_branch_preset(folder, header, netlist, vdd)))
    waves = read_waves(folder / "ring.dat", ["ck", "out", "vctrl", "i(vset)"])
    time = waves["time"]
    check_end(time, stop, "the band run")
    return time, crossings(time, waves["ck"], vdd / 2), waves


def input_capacitance(time, clock, waves):
    """Charge drawn over whole cycles of the ramp, less that of the same span
    of the steady plateau before it, over the voltage moved."""
    current = waves["i(vset)"]
    ramp_start, ramp_stop = RING_LEAD + 3 * RING_HOLD + 20e-12, RING_LEAD + 4 * RING_HOLD - 0.1e-9
    flat_start, flat_stop = RING_LEAD + 2 * RING_HOLD + RING_SKIP, RING_LEAD + 3 * RING_HOLD

    def whole_cycles(start, stop):
        edges = clock[(clock >= start) & (clock <= stop)]
        if len(edges) < 3:
            raise SettleError("too few oscillator cycles to weigh the control input")
        grid = np.concatenate(([edges[0]], time[(time > edges[0]) & (time < edges[-1])], [edges[-1]]))
        return np.trapezoid(np.interp(grid, time, current), grid), edges[-1] - edges[0], edges[0], edges[-1]

    flat_charge, flat_span, _, _ = whole_cycles(flat_start, flat_stop)
    ramp_charge, ramp_span, first, last = whole_cycles(ramp_start, ramp_stop)
    moved = np.interp(last, time, waves["vctrl"]) - np.interp(first, time, waves["vctrl"])
    if abs(moved) < 0.05:
        raise SettleError(f"vctrl moved only {moved * 1e3:.1f} mV over the ramp")
    return abs((ramp_charge - flat_charge * ramp_span / flat_span) / moved)


# ----------------------------------------------------------------------------
# PFD and pump at the corner
# ----------------------------------------------------------------------------
# vcp is held at the window middle. In the up run both inputs rise together at
# 1 ns, which gives the reset pulse, and the reference alone rises again at
# 5 ns and leaves up asserted, since the divider input stays high. The down
# run asserts dn with one divider edge.

PUMP_STOP   = 14e-9
PUMP_WINDOW = (9e-9, 14e-9)

PUMP_FIXTURE = """\
.option rshunt=1e9
vdd vdd 0 {{vdd}}
vref refsource 0 {ref}
rref refsource refin 100
xref 0 vdd refin ref {inverter}
vdiv divsource 0 {div}
rdiv divsource divin 100
xdiv 0 vdd divin div {inverter}
xbias vdd ibias_cp ibias_ring vmid 0 0 vdd 0 fujor_bias
rring vdd ibias_ring 30k
xpfd ref div 0 up upb dn dnb vdd 0 fujor_pfd
xpump up upb dn dnb 0 vmid ibias_cp vcp vdd 0 fujor_pump
xfilter vcp vctrl 0 fujor_filter
cring vctrl 0 20f
vfix vcp 0 {vcp}
"""


def pump_deck(header, netlist, asserted, vcp):
    falls = {"up": ("pwl(0 {vdd} 1n {vdd} 1.02n 0 3n 0 3.02n {vdd} 5n {vdd} 5.02n 0)", "pwl(0 {vdd} 1n {vdd} 1.02n 0)"),
             "dn": ("{vdd}", "pwl(0 {vdd} 5n {vdd} 5.02n 0)")}[asserted]
    return "\n".join([
        f"* settle bench: pump with {asserted} asserted", f".include {header}", f".include {netlist}",
        PUMP_FIXTURE.format(ref=falls[0], div=falls[1], inverter=KIT_INV, vcp=vcp),
        ".control", f"tran 1p {PUMP_STOP:.6g} 0 2p", "set wr_singlescale", "set wr_vecnames",
        f"wrdata pump_{asserted}.dat v(up) v(dn) v(vmid) i(vfix)", ".endc", ".end", ""])


def high_spans(time, wave, level):
    """(start, end) of each stretch where the wave is above the level."""
    above = wave > level
    starts = crossings(time, wave, level)
    ends = crossings(time, wave, level, rising=False)
    spans = [(start, ends[ends > start][0]) for start in starts if np.any(ends > start)]
    if above[0] and len(ends):
        spans.insert(0, (time[0], ends[0]))
    return spans


def reset_width(time, up, dn, level, before):
    """Time that up and dn are both high in the first cycle, the PFD reset delay."""
    overlap = 0.0
    for up_start, up_end in high_spans(time, up, level):
        for dn_start, dn_end in high_spans(time, dn, level):
            if up_start < before and dn_start < before:
                overlap = max(overlap, min(up_end, dn_end) - max(up_start, dn_start))
    if overlap <= 0:
        raise SettleError("up and dn were never high together after the common edge")
    return overlap


def window_mean(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise SettleError(f"too few points between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def measure_pump(folder, header, netlist, vdd, vcp):
    found = {}
    for asserted in ("up", "dn"):
        simulate_deck(folder, f"pump_{asserted}", pump_deck(header, netlist, asserted, vcp))
        waves = read_waves(folder / f"pump_{asserted}.dat", ["up", "dn", "vmid", "i(vfix)"])
        time = waves["time"]
        check_end(time, PUMP_STOP, f"the {asserted} run")
        held, other = (waves["up"], waves["dn"]) if asserted == "up" else (waves["dn"], waves["up"])
        inside = (time >= PUMP_WINDOW[0]) & (time <= PUMP_WINDOW[1])
        if held[inside].min() < 0.8 * vdd or other[inside].max() > 0.2 * vdd:
            raise SettleError(f"the PFD did not hold {asserted} alone in the {asserted} run")
        found[asserted] = abs(window_mean(time, waves["i(vfix)"], *PUMP_WINDOW))
        if asserted == "up":
            found["reset_delay"] = reset_width(time, waves["up"], waves["dn"], vdd / 2, 3e-9)
            found["vmid"] = window_mean(time, waves["vmid"], *PUMP_WINDOW)
    return {"icp_up": found["up"], "icp_down": found["dn"], "reset_delay": found["reset_delay"], "vmid": found["vmid"]}


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------
# Transistor bias, PFD, pump and filter close the loop through the
# behavioural ring and divider. The operating point is solved with the filter
# nodes held at the lock point, so the bias and pump start settled. rshunt
# lets the PFD's stacked nodes converge at -40 C.

SETTLE_DECK = """\
* settle bench: settling run at {corner}
.include {header}
.include {netlist}
.include {blocks}/{oscillator_file}
.include {blocks}/divider.sp
.option rshunt=1e9

.model settle_tuning  d_osc cntl_array=[{controls}] freq_array=[{frequencies}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
.model settle_counter d_cosim simulation="ivlng" delay=20p sim_args=["{program}"]
.model settle_probe   dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=10p t_fall=10p

vdd vdd 0 {{vdd}}

* reference through a source resistance and a kit inverter
vreference refsource 0 pulse({{vdd}} 0 {first:.6g} 20p 20p {high:.6g} {period:.6g})
rreference refsource refin 100
xreference 0 vdd refin ref {inverter}

* loop
xbias    vdd ibias_cp ibias_ring vmid 0 0 vdd 0                       fujor_bias
xpfd     ref div 0 up upb dn dnb vdd 0                            fujor_pfd
xpump    up upb dn dnb 0 vmid ibias_cp vcp vdd 0                  fujor_pump
xfilter  vcp vctrl 0                                              fujor_filter
xring    vctrl 0 0 0 0 0 vdd ibias_ring clock vdd 0               {oscillator}
xdivider clock div p0 p1 p2 p3 p4 vdd 0                           settle_divider delay={delay:.6g}
cdivwire div 0 {{0.5f*wirescale}}

* oscillator probe for the lock judge
aprobe [clock] [ck] settle_probe

.ic v(vcp)={vlock:.6f} v(vctrl)={vlock:.6f} v(xfilter.vc1)={vlock:.6f}

.control
tran 1p {stop:.10g} 0 {cap:.6g}
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(ref) v(div) v(up) v(dn) v(ck) v(p0) v(p1) v(p2) v(p3) v(p4) v(vctrl) v(vcp) v(xfilter.vc1)
quit
.endc
.end
"""


def first_reference(frequency, delay, step=STEP):
    """Start of the first reference edge that leaves the first divider edge
    about step late. The divider ends its first cycle on the oscillator's
    FIRST_WORD-th rising edge, which d_osc places half a period in."""
    return (FIRST_WORD - 0.5) / frequency + delay - step


def compile_divider(folder):
    program = folder / "divider.vvp"
    missing = [str(path) for path in SOURCES if not path.is_file()]
    if missing:
        raise SettleError(f"missing source: {', '.join(missing)}")
    done = subprocess.run(["iverilog", "-g2012", "-s", "settle_divider", "-o", str(program), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode:
        raise SettleError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    return program


def settle_deck(corner, header, netlist, program, points, figures, vlock, first, stop, cap, trim=None):
    """The settling deck; trim is (shift in V, lag in s, start in s) of a trim step."""
    if trim is None:
        oscillator_file, oscillator = "oscillator.sp", f"settle_oscillator cin={figures['cin']:.6g}"
    else:
        oscillator_file = "oscillator_trim.sp"
        oscillator = (f"settle_trim_oscillator cin={figures['cin']:.6g} shift={trim[0]:.6g} tau={trim[1]:.6g} "
                      f"start={trim[2]:.10g}")
    return SETTLE_DECK.format(
        oscillator_file=oscillator_file, oscillator=oscillator,
        corner=corner, header=header, netlist=netlist, blocks=BLOCKS, program=program,
        controls=" ".join(f"{v:.6g}" for v, _ in points), frequencies=" ".join(f"{f:.8g}" for _, f in points),
        first=first, high=TREF / 2 - 20e-12, period=TREF, inverter=KIT_INV, cin=figures["cin"],
        delay=figures["divider_delay"], vlock=vlock, stop=stop, cap=cap)


# ----------------------------------------------------------------------------
# Whole transistor loop
# ----------------------------------------------------------------------------
# The loop bench finds its own band, vlock and gain. The pump is measured with
# vcp held at that vlock, and the control input on a band run of that band.

LOOP_ATTEMPTS = 6

def save_responses(path, comparison):
    cycles = len(comparison.errors)
    np.savetxt(path, np.column_stack([comparison.reference[:cycles], comparison.run, comparison.model]),
               header="reference_edge_s run_response_s model_response_s", fmt="%.9e")


def comparison_figures(comparison, figures, parts, kvco, vlock):
    """Figures printed with a comparison against the model: the agreement
    and the block figures and filter that the model ran with."""
    edges = comparison.reference
    return {
        "step_error_pct":       comparison.step_error_pct,
        "step_ps":              comparison.step * 1e12,
        "compared_cycles":      comparison.compared,
        "compared_ns":          (edges[comparison.compared - 1] - edges[0]) * 1e9,
        "model_icp_up_ua":      figures["icp_up"] * 1e6,
        "model_icp_down_ua":    figures["icp_down"] * 1e6,
        "model_reset_delay_ps": figures["reset_delay"] * 1e12,
        "model_cin_ff":         figures["cin"] * 1e15,
        "model_kvco_mhz_per_v": kvco / 1e6,
        "model_vlock_v":        vlock,
        "model_r1_kohm":        parts["r1"] / 1e3,
        "model_c1_pf":          parts["c1"] * 1e12,
        "model_c2_pf":          parts["c2"] * 1e12,
        "model_r3_kohm":        parts["r3"] / 1e3,
        "model_c3_pf":          parts["c3"] * 1e12,
    }


def loop_agreement(place, data, band, kvco, vlock, tau=None):
    """A whole-loop run against the model, from block figures measured at
    the corner, with the figures to print. With tau each response is taken
    from its settled value (agreement)."""
    folder, header, netlist, vdd = place["folder"], place["header"], place["netlist"], place["vdd"]
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SettleError(f"{path} is missing")
    start = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]

    # blocks at the loop's corner and lock point
    figures = measure_pump(folder, header, netlist, vdd, vlock)
    time, clock, waves = band_run(folder, header, netlist, vdd, band)
    figures["cin"] = input_capacitance(time, clock, waves)
    parts = filter_parts(netlist, place["rscale"], place["cscale"])

    # run against model
    comparison = agreement(read_waves(data, ["ref", "div", "ck"]), vdd, figures, parts, kvco, vlock,
                           startup=True, attempts=LOOP_ATTEMPTS, tau=tau)
    save_responses(Path(folder) / "responses.txt", comparison)
    stop = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return {
        **comparison_figures(comparison, figures, parts, kvco, vlock),
        "agreement_cpu_s":      sum(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
                                    for before, after in zip(start, stop)),
    }


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def environment():
    try:
        return {"header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
                "folder": Path(os.environ["SIGNOFF_DIR"]), "corner": os.environ.get("SIGNOFF_CORNER", "?"),
                "vdd": float(os.environ["SIGNOFF_VDD"]), "rscale": float(os.environ["SIGNOFF_RSCALE"]),
                "cscale": float(os.environ["SIGNOFF_CSCALE"])}
    except (KeyError, ValueError) as error:
        raise SettleError("runs under signoff, which sets SIGNOFF_HEADER, _NETLIST, _DIR, _VDD, _RSCALE "
                          f"and _CSCALE ({error})") from None


def block_figures(place):
    """Pump, PFD, ring and divider figures at the corner, from short runs."""
    folder, header, netlist, vdd = place["folder"], place["header"], place["netlist"], place["vdd"]
    for path in (header, netlist):
        if not path.is_file():
            raise SettleError(f"{path} is missing")
    figures = measure_pump(folder, header, netlist, vdd, VMID)
    band, at_vmid, points, delay, cin = measure_ring(folder, header, netlist, vdd, figures["vmid"])
    figures.update(band=band, band_frequency=at_vmid, points=points, divider_delay=delay, cin=cin)
    return figures


def judge(folder, vdd, tau):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "lockjudge.py"), str(folder / "settle.dat"),
                           "--vdd", str(vdd), "--window", str(JUDGED), "--ratio", str(RATIO), "--tau", repr(tau)],
                          capture_output=True, text=True)
    if done.returncode:
        raise SettleError(f"lock judge: {(done.stdout + done.stderr).strip()}")
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise SettleError(f"lock judge printed '{line}'")
        figures[name.strip()] = float(value)
    if "locked" not in figures:
        raise SettleError("the lock judge printed no locked figure")
    return figures


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def plan(figures, parts, kvco, vlock):
    """Time constant of the slow mode and the cycles to run, from the model
    started as the run will be."""
    tau = slow_mode(figures, parts, kvco)
    phase = model_errors(figures, parts, kvco, vlock, STEP, MODEL_CYCLES)[:MODEL_CYCLES] - word_steps(MODEL_CYCLES)
    cycles, tail = run_length(phase, tau)
    return tau, min(cycles, LONGEST), tail


def lock_point(place):
    """Block figures of the corner, the lock point at the target, the filter
    parts and the gain there."""
    place["folder"].mkdir(parents=True, exist_ok=True)
    figures = block_figures(place)
    points = figures["points"]
    vlock = lock_voltage(points, TARGET)
    if not WINDOW[0] <= vlock <= WINDOW[-1]:
        raise SettleError(f"band {figures['band']} locks at {vlock:.4f} V, outside the control window")
    parts = filter_parts(place["netlist"], place["rscale"], place["cscale"])
    return figures, points, vlock, parts, gain(points, vlock)


def measure(place=None, cap=MAX_STEP, cycles=None):
    """Run the settling run at the corner and return its figures. place
    defaults to the corner and folder that signoff sets, and cycles to the
    count that the model needs to settle from the run's start."""
    place = place or environment()
    folder, vdd = place["folder"], place["vdd"]
    figures, points, vlock, parts, kvco = lock_point(place)
    tau, planned, model_tail = plan(figures, parts, kvco, vlock)
    cycles = cycles or planned

    # transistor run, ending half a cycle after its last judged reference edge
    first = first_reference(TARGET, figures["divider_delay"])
    stop = first + (cycles + 0.5) * TREF
    program = compile_divider(folder)
    before = children_cpu()
    log = simulate_deck(folder, "settle", settle_deck(place["corner"], place["header"], place["netlist"], program,
                                                      points, figures, vlock, first, stop, cap))
    deck_cpu = children_cpu() - before
    waves = read_waves(folder / "settle.dat", ["ref", "div", "up", "dn", "ck", "vctrl", "vc1"])
    time = waves["time"]
    check_end(time, stop, "the settling run")
    comparison = agreement(waves, vdd, figures, parts, kvco, vlock, COMPARED, tau=tau)
    reference = comparison.reference

    # filter nodes over the last block against the preset
    last = (reference[-BLOCK - 1], reference[-1])
    vc1 = window_mean(time, waves["vc1"], *last)
    result = {
        "band": figures["band"], "vlock_v": vlock, "kvco_mhz_per_v": kvco / 1e6,
        "icp_up_ua": figures["icp_up"] * 1e6, "icp_down_ua": figures["icp_down"] * 1e6,
        "reset_delay_ps": figures["reset_delay"] * 1e12, "divider_delay_ps": figures["divider_delay"] * 1e12,
        "cin_ff": figures["cin"] * 1e15, "vmid_v": figures["vmid"],
        "tau_ns": tau * 1e9, "run_cycles": cycles, "run_ns": (stop - first) * 1e9, "model_tail_ps": model_tail * 1e12,
        "step_ps": comparison.step * 1e12, "settled_error_ps": float(comparison.errors[-SETTLED:].mean() * 1e12),
        "preset_error_mv": (window_mean(time, waves["vctrl"], reference[-SETTLED], reference[-1]) - vlock) * 1e3,
        "vc1_error_mv": (vc1 - vlock) * 1e3,
        "step_error_pct": comparison.step_error_pct,
        "rollbacks": count_messages(log, ROLLBACK), "time_reversals": count_messages(log, REVERSAL),
        "cpu_run_s": deck_cpu,
    }
    if abs(result["preset_error_mv"]) > PRESET_MV:
        raise SettleError(f"vctrl settled {result['preset_error_mv']:.2f} mV from its preset, "
                          f"more than {PRESET_MV} mV")
    result.update(judge(folder, vdd, tau))
    save_responses(folder / "responses.txt", comparison)
    return result


# ----------------------------------------------------------------------------
# Trim step in lock
# ----------------------------------------------------------------------------
# The run starts at the lock point with no phase step, and after TRIM_LEAD
# cycles the ring's frequency steps through the fixed branch's lag as a trim
# step of one code would move it. The error, less the modulator's steps and
# the mean of the TRIM_BASE cycles before the step, is averaged over BLOCK
# cycles at a time, because the pump leaves a few ps of cycle-to-cycle error
# at K = 128 that the lagged step does not have. Its peak is compared with
# that of the model's response to the same lagged step, averaged alike. The
# run ends TRIM_AFTER cycles after the model's peak, which leaves the judge's
# window past the peak.

TRIM_LEAD  = 60
TRIM_BASE  = 20
TRIM_AFTER = JUDGED + 20


@dataclass(frozen=True)
class TrimStep:
    errors:  np.ndarray
    base:    float
    peak:    float
    cycle:   int


def block_peak(values, block=BLOCK):
    """Peak of the running mean over block cycles, with its sign, and the
    cycle that ends that block."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < block or not np.all(np.isfinite(values)):
        raise SettleError(f"a peak needs {block} or more finite cycles, got {values.shape}")
    means = np.convolve(values, np.ones(block) / block, mode="valid")
    index = int(np.argmax(np.abs(means)))
    return float(means[index]), index + block - 1


def trim_step_peak(reference, divider, lead=TRIM_LEAD, base=TRIM_BASE):
    """Peak of the error after the step at reference edge lead, less the
    modulator's steps and the mean of the base cycles before it."""
    errors = cycle_errors(reference[:-1], divider)
    source = modulus_source()
    phase = errors - modulator_steps([source() for _ in range(len(errors))])
    if not base <= lead or len(phase) < lead + BLOCK:
        raise SettleError(f"the run holds {len(phase)} cycles, too few for a step after cycle {lead}")
    level = float(np.mean(phase[lead - base:lead]))
    peak, index = block_peak(phase[lead:] - level)
    return TrimStep(phase, level, peak, lead + index)


def measured_trim_step(place, band, vlock):
    """Step of one code up from mid-code, as a fraction of the frequency, on
    the ring at band and vlock with hold asserted, and the fixed branch's
    time constant with hold low."""
    tracking = tracking_bench()
    try:
        rows = tracking.trim_run(place["folder"], place["header"], place["netlist"], place["vdd"], band,
                                 (MID_CODE, MID_CODE + 1), (vlock,), "trim_step")
        tau = fixed_branch_tau(Path(place["netlist"]), place["rscale"], place["cscale"])
    except (tracking.TrackingError, ValueError) as error:
        raise SettleError(f"trim step: {error}") from None
    (_, low), (_, high) = rows[MID_CODE][0], rows[MID_CODE + 1][0]
    return high / low - 1, tau


def trim_step(place, fraction=None, tau=None, cap=MAX_STEP):
    """Settling run through one trim step, its peak and the model's. The step
    and its lag are measured at the corner unless given."""
    folder, vdd = place["folder"], place["vdd"]
    figures, points, vlock, parts, kvco = lock_point(place)
    loop = corner_loop(figures, parts, kvco)
    tau_loop = slow_mode(figures, parts, kvco)
    if fraction is None or tau is None:
        measured = measured_trim_step(place, figures["band"], vlock)
        fraction = measured[0] if fraction is None else fraction
        tau = measured[1] if tau is None else tau
    step_hz = fraction * TARGET

    # model peak and run length
    model = trim_step_error(loop, step_hz, tau, int(math.ceil(6 * max(tau, tau_loop) / TREF)))
    model_peak, model_cycle = block_peak(model)
    cycles = TRIM_LEAD + model_cycle + TRIM_AFTER

    # transistor run, the step half a cycle after reference edge TRIM_LEAD
    first = first_reference(TARGET, figures["divider_delay"], 0.0)
    start = first + (TRIM_LEAD + 0.5) * TREF
    stop = first + (cycles + 0.5) * TREF
    program = compile_divider(folder)
    before = children_cpu()
    log = simulate_deck(folder, "settle", settle_deck(place["corner"], place["header"], place["netlist"], program,
                                                      points, figures, vlock, first, stop, cap,
                                                      trim=(step_hz / kvco, tau, start)))
    deck_cpu = children_cpu() - before
    waves = read_waves(folder / "settle.dat", ["ref", "div", "ck"])
    check_end(waves["time"], stop, "the trim step run")
    reference = crossings(waves["time"], waves["ref"], vdd / 2)
    divider = crossings(waves["time"], waves["div"], vdd / 2)
    run = trim_step_peak(reference, divider)
    np.savetxt(folder / "trim_step.txt",
               np.column_stack([reference[:len(run.errors)], run.errors - run.base,
                                np.concatenate((np.zeros(TRIM_LEAD), model[:len(run.errors) - TRIM_LEAD]))]),
               header="reference_edge_s run_error_s model_error_s", fmt="%.9e")
    result = {
        "band": figures["band"], "vlock_v": vlock, "kvco_mhz_per_v": kvco / 1e6,
        "trim_step_pct": fraction * 100, "trim_tau_us": tau * 1e6, "trim_shift_mv": step_hz / kvco * 1e3,
        "tau_ns": tau_loop * 1e9, "run_cycles": cycles,
        "trim_base_ps": run.base * 1e12, "trim_peak_ps": run.peak * 1e12, "trim_peak_cycle": run.cycle,
        "trim_model_peak_ps": model_peak * 1e12, "trim_model_peak_cycle": TRIM_LEAD + model_cycle,
        "trim_peak_error_pct": abs(run.peak - model_peak) / abs(model_peak) * 100,
        "rollbacks": count_messages(log, ROLLBACK), "cpu_run_s": deck_cpu,
    }
    result.update(judge(folder, vdd, tau_loop))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling run of the loop with a behavioural ring and divider.")
    parser.add_argument("--cap", type=float, default=MAX_STEP, help="largest time step, s")
    parser.add_argument("--cycles", type=int, default=None,
                        help="reference cycles to run, in place of the count that the model gives")
    parser.add_argument("--trim-step", action="store_true",
                        help="run one trim step in lock in place of the phase step")
    parser.add_argument("--trim-pct", type=float, default=None,
                        help="size of the trim step in percent of the frequency, in place of the measured one")
    parser.add_argument("--trim-tau", type=float, default=None,
                        help="lag of the trim step in s, in place of the ring's Rfilter*Cfilter")
    options = parser.parse_args(argv)
    try:
        if not options.trim_step:
            figures = measure(environment(), options.cap, options.cycles)
        else:
            fraction = None if options.trim_pct is None else options.trim_pct / 100
            figures = trim_step(environment(), fraction, options.trim_tau, options.cap)
    except SettleError as error:
        sys.exit(f"settle.py: {error}")
    figures["cpu_s"] = sum(usage.ru_utime + usage.ru_stime for usage in
                           (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
