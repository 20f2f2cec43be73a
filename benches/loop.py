#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    whole transistor loop from the corner's own lock point
# ----------------------------------------------------------------------------

import argparse
import fcntl
import os
import re
import resource
import string
import subprocess
import sys
import threading
import time
from contextlib import contextmanager, nullcontext
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import settle  # noqa: E402
import waves as wrdata  # noqa: E402
from lockjudge import MIN_WINDOW as JUDGED  # noqa: E402
from waves import crossings  # noqa: E402

ROOT            = Path(__file__).resolve().parents[1]
TEMPLATES       = ROOT / "benches" / "loop"
DIVIDER         = ROOT / "spice" / "fujor_divider.sp"
PLL             = ROOT / "spice" / "fujor_pll.sp"
JUDGE           = ROOT / "tools" / "lockjudge.py"
COSIM           = ROOT / "build" / "cosim" / "modulator.vvp"

# operating point of the run
REFERENCE_HZ    = 250e6
RATIO           = 14 + 128 / 256
TARGET_HZ       = RATIO * REFERENCE_HZ
BITS            = 5
CODES           = 2 ** BITS

# transient
REFERENCE_S     = 1 / REFERENCE_HZ
PHASE_STEP      = 40e-12

# Run length. The model, started as the run is, gives the cycles after which
# the judge's tail and the remainder of the last block pass with TAIL_SHARE
# of the tail limit, and its settling test with the settling bench's share of
# its limit, and keep passing for HOLD cycles more. The run starts PHASE_STEP from the divider's own edge,
# while the loop settles where the PFD and pump balance, a few ps away at tt
# (note "Loop static offset at the divider output"), so the model is started
# OFFSET_MARGIN further out.
TAIL_SHARE      = 0.5
HOLD            = 10
OFFSET_MARGIN   = 20e-12
LONGEST         = 250

# Step cap by corner. A step of the full cap must not cross a whole output
# edge of the kit inverters that drive the modulus bits: at ff a 4 ps step
# did, and no later step converged (doc/notes/loop-timestep.md).
STEP            = 4e-12
STEPS           = {"ff": 3e-12}

# The cap's own error, printed beside the comparison with the model. The 4 ps
# cap moved the tt response, taken from its settled value, by 2.48 ps (5.61%
# of the 44.1 ps step) against a 2 ps run from its own lock point (record
# "Loop step cap", schematic, pre-layout).
CAP_ERRORS      = {("tt", 4e-12): (2.48e-12, 5.61)}

# band scan and control fit
# The fit's first plateau starts 10 ns after the ring, because the split ring's
# start transient still read 0.7 MHz high 3.5 to 6 ns after its start at tt.
SCAN_CONTROL    = 0.325
SCAN_DWELL      = 1.5e-9
SCAN_SETTLE     = 0.3e-9
FIT_CONTROLS    = (0.30, 0.325, 0.35)
FIT_DWELL       = 2.5e-9
FIT_SETTLE      = 0.5e-9
FIT_SPAN        = 0.025
LEAD_IN         = 1.0e-9
FIT_LEAD_IN     = 10e-9
WINDOW          = (0.2, 0.45)

# The modulator's d_cosim delay must exceed one 10 ps tick of the compiled
# logic plus the largest step, so that its output is never found in the past.
COSIM_DELAY     = 20e-12

# The reference edge comes about 15 ps after tfirst, half its source's fall
# time plus the kit inverter.
REFERENCE_DELAY = 15e-12

# first divider edge, found with the reference held
PROBE_STOP      = 6e-9
PROBE_AFTER     = 2e-9

ROLLBACK        = "XSPICE time is behind vtime"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Simulator slots
# ----------------------------------------------------------------------------
# Runs started side by side, from one process or several, can share a folder of
# slots. Each ngspice run holds a lock on one slot file, and the number of
# slots is read from the file limit before each try, so that it can be changed
# while the runs go on. LOOP_SLOTS names the folder.

def slot_gate(folder, default, poll=5.0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def limit():
        try:
            return max(0, int((folder / "limit").read_text().split()[0]))
        except (OSError, ValueError, IndexError):
            return default

    @contextmanager
    def gate():
        while True:
            for index in range(limit()):
                stream = open(folder / f"slot{index}", "a")
                try:
                    fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    stream.close()
                    continue
                try:
                    yield
                finally:
                    fcntl.flock(stream, fcntl.LOCK_UN)
                    stream.close()
                return
            time.sleep(poll)

    return gate


# ----------------------------------------------------------------------------
# Corner and runs
# ----------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    vdd: float
    rscale: float
    header: Path
    netlist: Path
    folder: Path
    cscale: float = 1.0
    step: float = STEP
    cpu: float = 0.0
    logs: dict = field(default_factory=dict)
    lock: threading.Lock = field(default_factory=threading.Lock)
    gate: object = nullcontext

    @classmethod
    def from_environment(cls):
        try:
            corner = cls(name=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                         rscale=float(os.environ.get("SIGNOFF_RSCALE", "1")),
                         cscale=float(os.environ.get("SIGNOFF_CSCALE", "1")),
                         header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                         folder=Path(os.environ["SIGNOFF_DIR"]))
            corner.step = STEPS.get(corner.name, STEP)
        except (KeyError, ValueError) as error:
            raise BenchError("runs under signoff, which sets SIGNOFF_CORNER, _VDD, _HEADER, _NETLIST "
                             f"and _DIR ({error})") from None
        if os.environ.get("LOOP_SLOTS"):
            corner.gate = slot_gate(os.environ["LOOP_SLOTS"], 1)
        return corner


def render(template, **values):
    text = (TEMPLATES / template).read_text()
    try:
        return string.Template(text).substitute({key: str(value) for key, value in values.items()})
    except KeyError as error:
        raise BenchError(f"{template}: no value for {error}") from None


def simulate(corner, name, text, stop=None, data=None):
    """Run one deck in the corner's folder and return its CPU seconds. A run
    that stops early fails even when ngspice exits 0, so the last time of its
    data file is checked."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    log = corner.folder / f"{name}.log"
    with corner.gate(), open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    seconds = usage.ru_utime + usage.ru_stime
    with corner.lock:
        corner.cpu += seconds
    output = log.read_text(errors="replace")
    corner.logs[name] = output
    code = os.waitstatus_to_exitcode(status)
    trouble = [line.strip() for line in output.splitlines()
               if re.search(r"^\s*Error|could not be simulated|aborted|Timestep too small", line)]
    if code or trouble:
        raise BenchError(f"ngspice failed on {deck.name}: {(trouble or [f'exit code {code}'])[0]}")
    if stop is not None:
        last = last_time(corner.folder / (data or f"{name}.txt"))
        if last < stop * (1 - 1e-6):
            raise BenchError(f"{deck.name} ends at {last * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return seconds


def last_time(path):
    try:
        with open(path, "rb") as stream:
            stream.seek(max(0, path.stat().st_size - 4096))
            lines = stream.read().decode(errors="replace").strip().splitlines()
        return float(lines[-1].split()[0])
    except (OSError, IndexError, ValueError):
        raise BenchError(f"{path} holds no readable last row") from None


def read_columns(path, count):
    """Columns of a wrdata file written with wr_singlescale, count numbers a row."""
    return wrdata.read_columns(path, count, error=BenchError)


def frequency(time, wave, level, start, stop, least=3):
    """Mean frequency of the rising edges between start and stop, Hz."""
    edges = crossings(time, wave, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < least:
        raise BenchError(f"{len(edges)} rising edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# ----------------------------------------------------------------------------
# Lock point
# ----------------------------------------------------------------------------

def band_ties(code):
    """Band pins band0..band4 from kit tie cells."""
    return "\n".join(f"xband{bit} 0 vdd band{bit} {'TIEHIx1' if code >> bit & 1 else 'TIELOx1'}_ASAP7_75t_R"
                     for bit in range(BITS))


def modulus_ties(word):
    return "\n".join(f"xword{bit} 0 vdd p{bit} {'TIEHIx1' if word >> bit & 1 else 'TIELOx1'}_ASAP7_75t_R"
                     for bit in range(BITS))


def pwl(levels, dwell, start, edge=20e-12):
    """PWL text that holds levels[k] from start + k*dwell, with the first level before start."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        moment = start + index * dwell
        points += [(moment, levels[index - 1]), (moment + edge, level)]
    return "pwl(" + " ".join(f"{moment:.6g} {level:.6g}" for moment, level in points) + ")"


def scan_bands(corner, step=None):
    """Ring frequency of every band code at SCAN_CONTROL, Hz, with the loop's loads."""
    step = step or corner.step
    stop = LEAD_IN + CODES * SCAN_DWELL
    control = f"vcontrol control_source 0 {SCAN_CONTROL}\nrcontrol control_source vctrl {2.9e3 * corner.rscale:.6g}"
    bands = "\n".join(f"vband{bit} band{bit}_source 0 "
                      + pwl([corner.vdd * (code >> bit & 1) for code in range(CODES)], SCAN_DWELL, LEAD_IN)
                      + f"\nrband{bit} band{bit}_source band{bit} 1k" for bit in range(BITS))
    text = render("tuning.sp", name="scan", header=corner.header, netlist=corner.netlist, divider=DIVIDER,
                  control=control, bands=bands, ties=modulus_ties(14), step=f"{step:.4g}", stop=f"{stop:.6g}")
    simulate(corner, "scan", text, stop)
    time, clock, _ = read_columns(corner.folder / "scan.txt", 3)
    return scan_frequencies(time, clock, corner.vdd / 2)


def scan_frequencies(time, clock, level):
    """Frequency of each band's dwell, Hz. A dwell that holds one rising edge
    has a period over half the measured span, so it gives that bound, marked
    negative (band 31 at ss runs at 1.58 GHz, one or two edges in 1.2 ns). A
    dwell with no edge means a stopped ring."""
    result, span = {}, SCAN_DWELL - SCAN_SETTLE
    edges = crossings(time, clock, level)
    for code in range(CODES):
        start = LEAD_IN + code * SCAN_DWELL
        inside = edges[(edges >= start + SCAN_SETTLE) & (edges <= start + SCAN_DWELL)]
        if len(inside) >= 2:
            result[code] = (len(inside) - 1) / (inside[-1] - inside[0])
        elif len(inside) == 1:
            result[code] = -2 / span
        else:
            raise BenchError(f"{len(inside)} rising edges between {(start + SCAN_SETTLE) * 1e9:.3f} and "
                             f"{(start + SCAN_DWELL) * 1e9:.3f} ns")
    return result


def fit_control(corner, code, controls, step=None):
    """Frequency of one band at each control voltage, Hz."""
    step = step or corner.step
    stop = FIT_LEAD_IN + len(controls) * FIT_DWELL
    control = (f"vcontrol control_source 0 {pwl(list(controls), FIT_DWELL, FIT_LEAD_IN)}\n"
               f"rcontrol control_source vctrl {2.9e3 * corner.rscale:.6g}")
    name = f"fit{code}_{len(corner.logs)}"
    text = render("tuning.sp", name=name, header=corner.header, netlist=corner.netlist, divider=DIVIDER,
                  control=control, bands=band_ties(code), ties=modulus_ties(14), step=f"{step:.4g}",
                  stop=f"{stop:.6g}")
    simulate(corner, name, text, stop)
    time, clock, _ = read_columns(corner.folder / f"{name}.txt", 3)
    return [frequency(time, clock, corner.vdd / 2, FIT_LEAD_IN + index * FIT_DWELL + FIT_SETTLE,
                      FIT_LEAD_IN + (index + 1) * FIT_DWELL) for index in range(len(controls))]


def solve_control(controls, frequencies, target):
    """Control voltage that gives target on the quadratic through the points."""
    fit = np.polyfit(controls, frequencies, min(2, len(controls) - 1))
    roots = [root.real for root in np.roots(np.polysub(fit, [target])) if abs(root.imag) < 1e-12]
    if not roots:
        raise BenchError(f"no control voltage gives {target / 1e9:.4f} GHz on {controls}")
    middle = float(np.mean(controls))
    return min(roots, key=lambda root: abs(root - middle))


def nearest_band(scanned, target):
    """Band code whose scanned frequency lies nearest target. A band given
    only as a bound (negative) must lie farther from target than the band
    chosen, whatever its frequency under the bound."""
    measured = {code: value for code, value in scanned.items() if value > 0}
    if not measured:
        raise BenchError("no band of the scan was measured")
    code = min(measured, key=lambda key: abs(measured[key] - target))
    bounds = [-value for value in scanned.values() if value < 0]
    if bounds and abs(measured[code] - target) > target - max(bounds):
        raise BenchError(f"a band too slow for the scan may lie nearer {target / 1e9:.4f} GHz than band {code:05b}")
    return code


def lock_point(corner, target=TARGET_HZ, step=None):
    """Band code and control voltage that run the loaded ring at target.

    The band is the one that reaches target nearest the middle of the control
    window. The control voltage comes from a quadratic through three points of
    that band, refitted around the answer when it lies outside them."""
    scanned = scan_bands(corner, step)
    code = nearest_band(scanned, target)
    controls = list(FIT_CONTROLS)
    measured = fit_control(corner, code, controls, step)
    control = solve_control(controls, measured, target)
    if not controls[0] <= control <= controls[-1]:
        controls = [control - FIT_SPAN, control, control + FIT_SPAN]
        measured = fit_control(corner, code, controls, step)
        control = solve_control(controls, measured, target)
    if not WINDOW[0] <= control <= WINDOW[1]:
        raise BenchError(f"band {code:05b} needs vctrl {control:.4f} V for {target / 1e9:.4f} GHz, "
                         f"outside {WINDOW[0]} to {WINDOW[1]} V")
    gain = float(np.polyval(np.polyder(np.polyfit(controls, measured, 2)), control))
    return {"band": code, "vctrl": control, "kvco": gain, "scan": scanned}


# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------
# The deck finds its operating point with these nodes held and releases them
# at the start of the transient, so the bias and pump start at the preset vcp.

# ring stages as an enable edge leaves them (stage1 pulled up while en is low)
RING_KICK     = {"xpll.xring.stage1": "vdd", "xpll.xring.stage2": "0", "xpll.xring.stage3": "vdd",
                 "xpll.xring.restore": "0", "xpll.ck": "vdd"}

# PFD idle after a divider edge has been reset, with div still high
PFD_IDLE      = {"xpll.upb": "vdd", "xpll.dnb": "vdd", "xpll.up": "0", "xpll.dn": "0",
                 **{f"xpll.xpfd.{node}": "vdd" for node in ("rsb", "ra", "ux", "ua")},
                 **{f"xpll.xpfd.{node}": "0" for node in ("rsi", "um", "uk", "rb", "dx", "da", "dm", "dk")}}

# The divider has no DC operating point. It starts from 0 V with its output
# high, so that its first rising edge ends a whole cycle.
DIVIDER_START = {"div": "vdd", "mclk": "0",
                 **{f"xpll.xdivider.{net}": "0" for net in ("mod1", "mod3", "clock1", "clock2", "clock3", "clock4")},
                 **{f"xpll.xdivider.xcell{cell}.{node}": "0" for cell in range(4)
                    for node in ("n1", "x1", "head", "ya", "n2a", "n2m", "headm", "ym", "za", "zm", "n2s",
                                 "ys", "zs", "sw", "ws")}}


def filter_r1(netlist):
    """R1 of fujor_filter from the corner's netlist, ohms before rscale."""
    text = Path(netlist).read_text()
    block = re.search(r"(?ims)^\.subckt\s+fujor_filter\b.*?^\.ends", text)
    value = block and re.search(r"(?im)^R1\s+vcp\s+vc1\s+\{?([0-9.]+)(k?)", block.group(0))
    if not value:
        raise BenchError(f"no R1 between vcp and vc1 in fujor_filter of {netlist}")
    return float(value.group(1)) * (1e3 if value.group(2).lower() == "k" else 1)


def idle_current(path):
    """Current that the idle pump drives into vcp, A, from the branch current
    of the source that holds vcp in the operating point record."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(r"(?im)^\s*i\(vlock\)\s*=\s*(\S+)\s*$", text)
    if not match:
        raise BenchError(f"{path} holds no current of the vcp source")
    try:
        return float(match.group(1))
    except ValueError:
        raise BenchError(f"{path}: {match.group(0).strip()!r} is not a number") from None


def held_nodes(vlock, offset, r1):
    """Nodes held while the loop deck finds its operating point. vcp and vctrl
    sit at vlock, and C1 below vcp by R1 times the idle pump current, which is
    all that flows while no PFD pulse is on."""
    held = {"vcp": vlock, "vctrl": vlock, "xpll.xfilter.vc1": vlock - offset * r1}
    for group in (RING_KICK, PFD_IDLE, DIVIDER_START):
        held.update(group)
    return held


def operating_point(corner, band, vlock):
    """Held nodes of fujor_pll at the lock point of this corner, and the idle pump current."""
    bands = "\n".join(f"vband{bit} band{bit} 0 {corner.vdd if band >> bit & 1 else 0}" for bit in range(BITS))
    text = render("operating.sp", name="operating", header=corner.header, netlist=corner.netlist,
                  vlock=f"{vlock:.6f}", bands=bands)
    simulate(corner, "operating", text)
    offset = idle_current(corner.folder / "operating.txt")
    return held_nodes(vlock, offset, filter_r1(corner.netlist) * corner.rscale), offset


def ic_lines(presets):
    """.ic cards, volts for a number and a parameter expression for a name."""
    return "\n".join(f".ic v({node})={value:.6f}" if isinstance(value, float) else f".ic v({node})={{{value}}}"
                     for node, value in sorted(presets.items()))


# ----------------------------------------------------------------------------
# Loop deck
# ----------------------------------------------------------------------------

def cosim_model(corner):
    """The modulator netlist with its d_cosim card, written once per folder.
    Runs started side by side read it, so it is replaced only by a rename."""
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing: run make cosim")
    path = corner.folder / "modulator.sp"
    text = render("modulator.sp", delay=f"{COSIM_DELAY:.4g}", simulation=COSIM)
    with corner.lock:
        if not path.is_file() or path.read_text() != text:
            scratch = path.with_suffix(".new")
            scratch.write_text(text)
            scratch.replace(path)
    return path


def loop_deck(corner, name, band, presets, tfirst, tstop, step=None):
    step = step or corner.step
    return render("loop.sp", name=name, header=corner.header, netlist=corner.netlist, pll=PLL,
                  modulator=cosim_model(corner), bands=band_ties(band), presets=ic_lines(presets),
                  tfirst=f"{tfirst:.6g}", tstop=f"{tstop:.6g}", step=f"{step:.4g}")


def run_loop(corner, name, band, presets, tfirst, tstop, step=None):
    """One loop run; returns its CPU seconds and the roll-back count of its log."""
    seconds = simulate(corner, name, loop_deck(corner, name, band, presets, tfirst, tstop, step), tstop,
                       data=f"{name}.dat")
    return seconds, corner.logs[name].count(ROLLBACK)


def read_named(path):
    """Columns of a wrdata file with a header line, by name."""
    return wrdata.read_named(path, error=BenchError)


def first_divider_edge(corner, band, presets, step=None):
    """Time of the first rising edge of div after PROBE_AFTER, with no reference edge."""
    run_loop(corner, "probe", band, presets, 1e-6, PROBE_STOP, step)
    waves = read_named(corner.folder / "probe.dat")
    edges = crossings(waves["time"], waves["v(div)"], corner.vdd / 2)
    edges = edges[edges > PROBE_AFTER]
    if not len(edges):
        raise BenchError(f"no divider edge between {PROBE_AFTER * 1e9:g} and {PROBE_STOP * 1e9:g} ns")
    return float(edges[0])


def prepare(corner, target=TARGET_HZ, step=None, phase_step=PHASE_STEP):
    """Lock point, presets and first reference edge of a loop run at this corner."""
    point = lock_point(corner, target, step)
    presets, offset = operating_point(corner, point["band"], point["vctrl"])
    divider = first_divider_edge(corner, point["band"], presets, step)
    return {**point, "presets": presets, "offset": offset, "first_divider": divider,
            "tfirst": divider - phase_step - REFERENCE_DELAY}


# ----------------------------------------------------------------------------
# Model at the lock point
# ----------------------------------------------------------------------------
# The pump is measured with vcp held at vlock and the control input on a band
# run of the band in use, as the settling bench does, and the filter comes
# from the corner's netlist.

def block_figures(corner, band, vlock):
    """Pump, PFD and control input figures and filter parts at the lock point."""
    try:
        figures = settle.measure_pump(corner.folder, corner.header, corner.netlist, corner.vdd, vlock)
        time, clock, waves = settle.band_run(corner.folder, corner.header, corner.netlist, corner.vdd, band)
        figures["cin"] = settle.input_capacitance(time, clock, waves)
        parts = settle.filter_parts(corner.netlist, corner.rscale, corner.cscale)
    except settle.SettleError as error:
        raise BenchError(f"block figures at the lock point: {error}") from None
    return figures, parts


def run_length(phase, tau, window=JUDGED, hold=HOLD):
    """Fewest reference cycles after which a run whose phase error, less the
    modulator's steps, follows phase passes the judge's tail and settling
    tests within their shares of the limits, and keeps passing them for hold
    more cycles (settle.run_length, at this bench's TAIL_SHARE). Returns the
    cycles and the fitted tail there."""
    try:
        return settle.run_length(phase, tau, window, hold, tail_share=TAIL_SHARE)
    except settle.SettleError as error:
        raise BenchError(str(error)) from None


def plan(figures, parts, kvco, vlock, phase_step=PHASE_STEP):
    """Slow-mode time constant, reference cycles to run and the model's
    fitted tail at their end. A start that the model cannot settle within
    LONGEST cycles still runs LONGEST, and the judge decides."""
    try:
        tau = settle.slow_mode(figures, parts, kvco)
        start = abs(phase_step) + OFFSET_MARGIN
        cycles = settle.MODEL_CYCLES
        phase = settle.model_errors(figures, parts, kvco, vlock, start, cycles)[:cycles] - settle.word_steps(cycles)
    except settle.SettleError as error:
        raise BenchError(f"run length from the model: {error}") from None
    needed, tail = run_length(phase, tau)
    return tau, min(needed, LONGEST), tail


# ----------------------------------------------------------------------------
# Judgement and comparison
# ----------------------------------------------------------------------------

def judge(corner, data, tau):
    done = subprocess.run([sys.executable, str(JUDGE), str(data), "--vdd", f"{corner.vdd}", "--ratio", repr(RATIO),
                           "--tau", repr(tau)], capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"lock judge failed: {done.stderr.strip() or done.stdout.strip()}")
    figures = {}
    for line in done.stdout.strip().splitlines():
        name, _, value = line.partition(" = ")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"lock judge printed {line!r}") from None
    if "locked" not in figures:
        raise BenchError("lock judge printed no locked figure")
    return figures


def pfd_delays(waves, vdd, cycles):
    """Mean delays of the last cycles, s: ref to up, div to dn, and up to dn.
    Each reference edge is paired with the divider edge nearest it, and each
    input edge with the first rise of its PFD output after it. The pump
    balances on the up-to-dn time, so the divider's own lag settles away from
    the pump's static offset by the difference of the two input delays."""
    time, level = waves["time"], vdd / 2
    reference = crossings(time, waves["v(ref)"], level)
    divider = crossings(time, waves["v(div)"], level)
    up = crossings(time, waves["v(xpll.up)"], level)
    dn = crossings(time, waves["v(xpll.dn)"], level)
    if len(reference) < cycles + 1 or not len(divider):
        raise BenchError(f"{len(reference)} reference edges, {cycles + 1} needed for the PFD delays")
    period = float(np.median(np.diff(reference)))
    rows = []
    for edge in reference[-cycles - 1:-1]:
        near = divider[np.abs(divider - edge) < period / 2]
        if len(near) != 1:
            raise BenchError(f"the reference edge at {edge * 1e9:.3f} ns has {len(near)} divider edges within "
                             "half a period")
        rise_up, rise_dn = up[up > edge], dn[dn > near[0]]
        if not len(rise_up) or not len(rise_dn):
            raise BenchError(f"no PFD pulse follows the edges at {edge * 1e9:.3f} ns")
        rows.append((rise_up[0] - edge, rise_dn[0] - near[0], rise_dn[0] - rise_up[0]))
    return tuple(float(value) for value in np.mean(rows, axis=0))


def comparison(corner, data, figures, parts, band, kvco, vlock, tau):
    """The run's step response against the model's, each from its settled value."""
    try:
        found = settle.agreement(settle.read_waves(data, ["ref", "div", "ck"]), corner.vdd, figures, parts, kvco,
                                 vlock, startup=True, attempts=settle.LOOP_ATTEMPTS, tau=tau)
        settle.save_responses(corner.folder / "responses.txt", found)
    except settle.SettleError as error:
        raise BenchError(f"comparison with the model: {error}") from None
    return settle.comparison_figures(found, figures, parts, kvco, vlock)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def own_cpu():
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole transistor loop from a phase step at the lock point.")
    parser.add_argument("--step", type=float, default=PHASE_STEP, help="phase step at the start, s")
    parser.add_argument("--cap", type=float, default=None, help="largest time step, s (the corner's cap by default)")
    parser.add_argument("--cycles", type=int, default=None,
                        help="reference cycles to run, in place of the count that the model gives")
    options = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        if options.cap:
            corner.step = options.cap
        setup = prepare(corner, phase_step=options.step)
        figures, parts = block_figures(corner, setup["band"], setup["vctrl"])
        tau, planned, model_tail = plan(figures, parts, setup["kvco"], setup["vctrl"], options.step)
        cycles = options.cycles or planned
        stop = setup["tfirst"] + (cycles + 0.5) * REFERENCE_S
        seconds, rollbacks = run_loop(corner, "loop", setup["band"], setup["presets"], setup["tfirst"], stop)
        data = corner.folder / "loop.dat"
        judged = judge(corner, data, tau)
        waves = read_named(data)
        up_delay, dn_delay, pfd_lag = pfd_delays(waves, corner.vdd, int(judged["judged_cycles"]))
        agreement = comparison(corner, data, figures, parts, setup["band"], setup["kvco"], setup["vctrl"], tau)
    except BenchError as error:
        sys.exit(f"loop.py: {error}")

    # control voltage over the judged window against the preset
    time = waves["time"]
    last = time >= time[-1] - judged["judged_cycles"] * REFERENCE_S
    settled = float(np.trapezoid(waves["v(vctrl)"][last], time[last]) / (time[last][-1] - time[last][0]))

    for name, value in judged.items():
        print(f"{name} = {value:.6g}")
    print(f"run_cycles = {cycles}")
    print(f"run_ns = {(stop - setup['tfirst']) * 1e9:.1f}")
    print(f"model_tail_ps = {model_tail * 1e12:.3f}")
    print(f"up_delay_ps = {up_delay * 1e12:.2f}")
    print(f"dn_delay_ps = {dn_delay * 1e12:.2f}")
    print(f"pfd_lag_ps = {pfd_lag * 1e12:.2f}")
    print(f"band = {setup['band']}")
    print(f"vlock_v = {setup['vctrl']:.5f}")
    print(f"vctrl_end_v = {settled:.5f}")
    print(f"preset_error_mv = {(settled - setup['vctrl']) * 1e3:.3f}")
    print(f"kvco_mhz_per_v = {setup['kvco'] / 1e6:.1f}")
    print(f"offset_current_na = {setup['offset'] * 1e9:.4f}")
    print(f"tfirst_ns = {setup['tfirst'] * 1e9:.4f}")
    print(f"step_cap_ps = {corner.step * 1e12:.3g}")
    print(f"rollbacks = {rollbacks}")
    for name, value in agreement.items():
        print(f"{name} = {value:.6g}")
    cap_error = CAP_ERRORS.get((corner.name, corner.step))
    if cap_error:
        print(f"step_cap_error_ps = {cap_error[0] * 1e12:.3g}")
        print(f"step_cap_error_pct = {cap_error[1]:.3g}")
    print(f"loop_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {own_cpu():.1f}")


if __name__ == "__main__":
    main()
