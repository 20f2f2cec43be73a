#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cycles.py    ten locked reference cycles on transistors
# ----------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "tools")]

from model.mash import sequence  # noqa: E402
from bands import nearest_code  # noqa: E402
from waves import crossings, read_named  # noqa: E402
import tracking  # noqa: E402

DECKS   = ROOT / "benches" / "cycles"
DIVIDER = ROOT / "spice" / "fujor_divider.sp"
PLL     = ROOT / "spice" / "fujor_pll.sp"
COSIM   = [ROOT / "benches" / "cosim" / "modulator_cosim.sv", ROOT / "rtl" / "fujor_lfsr.sv",
           ROOT / "rtl" / "fujor_mash.sv"]

# operating point
L              = 15
K              = 255
DITHER_EN      = 1
REFERENCE_HZ   = 250e6
TARGET_HZ      = (L + K / 256) * REFERENCE_HZ
CYCLES         = 10
SHIFT          = 40e-12

# At ff the ring deck stops with a collapsing time step at its first falling
# ck edge under a 4 ps cap and runs under 3 ps, so every deck uses 3 ps.
STEP           = 3e-12

# ring measurement, volts and seconds
WINDOW         = (0.2, 0.45)
SEARCH_CONTROL = 0.325
TUNING         = (0.25, 0.325, 0.40)
REFINE_SPAN    = 0.01
RING_SETTLE    = 0.3e-9
RING_RAMP      = 20e-12
SEARCH_LEAD    = 0.6e-9
SEARCH_MEASURE = 2e-9

# The ring runs about 0.5% fast in its first nanosecond from the operating
# point and settles within about 3 ns at tt and 6 ns at ss. The lock point is
# measured after that, over one cycle of the divider load at modulus 16.
REFINE_LEAD    = 6e-9
REFINE_MEASURE = 4e-9
BITS           = 5

# whole top, seconds
PRE_RUN_STOP   = 4.5e-9
RELEASE        = 0.1e-9
REPLICA_DELAY  = 1e-9
TAIL           = 0.6e-9
SAMPLE_DELAY   = 50e-12
GRID           = 4000

# The spur and power windows leave out the first two reference cycles, in
# which the ring and bias still settle from the operating point.
SPUR_SKIP      = 2
POWER_SKIP     = 2

# ----------------------------------------------------------------------------
# Nodes held during the operating point
# ----------------------------------------------------------------------------
# Everything else (bias, pump, ring bias, kit cells) is solved at the preset
# vcp, so the transistors' internal nodes agree with their terminals.

# ring stages as an enable edge leaves them (stage1 pulled up while en is low)
RING_KICK = {"xpll.xring.stage1": "vdd", "xpll.xring.stage2": "0", "xpll.xring.stage3": "vdd",
             "xpll.xring.restore": "0", "xpll.ck": "vdd"}

# PFD idle after a divider edge has been reset, with div still high
PFD_IDLE = {"xpll.upb": "vdd", "xpll.dnb": "vdd", "xpll.up": "0", "xpll.dn": "0"}
PFD_IDLE.update({f"xpll.xpfd.{node}": "vdd" for node in ("rsb", "ra", "ux", "ua")})
PFD_IDLE.update({f"xpll.xpfd.{node}": "0" for node in ("rsi", "um", "uk", "rb", "dx", "da", "dm", "dk")})

# The divider has no DC operating point. It starts from 0 V, as under uic,
# with its output high so that its first rising edge ends a real cycle.
DIVIDER_START = {"div": "vdd", "mclk": "0"}
DIVIDER_START.update({f"xpll.xdivider.{net}": "0" for net in ("mod1", "mod3", "clock1", "clock2", "clock3", "clock4")})
DIVIDER_START.update({f"xpll.xdivider.xcell{cell}.{node}": "0" for cell in range(4)
                      for node in ("n1", "x1", "head", "ya", "n2a", "n2m", "headm", "ym", "za", "zm", "n2s",
                                   "ys", "zs", "sw", "ws")})

ROLLBACK  = "XSPICE time is behind vtime"
TROUBLE   = re.compile(r"^\s*Error|could not be simulated|aborted|Timestep too small")

COLUMNS = ("v(ref)", "v(div)", "v(xpll.up)", "v(xpll.dn)", "v(xpll.ck)", "v(p0)", "v(p1)", "v(p2)",
           "v(p3)", "v(p4)", "v(vcp)", "v(vctrl)", "v(xpll.xfilter.vc1)", "i(vpll)", "i(vbits)", "v(mclk)")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_waves(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    by the names in its first line."""
    return read_named(path, names, error=BenchError)


def pulse_widths(time, wave, level, start, stop):
    """Widths of the high pulses that begin inside [start, stop) and end in the record."""
    rises, falls = crossings(time, wave, level), crossings(time, wave, level, rising=False)
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if not len(later):
            raise BenchError(f"a pulse starting at {rise * 1e9:.3f} ns has not ended by the end of the run")
        widths.append(later[0] - rise)
    return np.array(widths)


def frequency_hz(edges, start, stop):
    """Mean frequency of the rising edges inside [start, stop]."""
    edges = np.asarray(edges)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise BenchError(f"only {len(inside)} clock edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def window_mean(time, wave, start, stop):
    """Time average of wave over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    grid = np.linspace(start, stop, max(2, int((stop - start) / 0.5e-12)))
    return float(np.trapezoid(np.interp(grid, time, wave), grid) / (stop - start))


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def pair_edge(reference_edge, divider_edges, period):
    """Index of the single divider edge within half a period of a reference edge."""
    near = np.nonzero(np.abs(np.asarray(divider_edges) - reference_edge) < period / 2)[0]
    if len(near) != 1:
        raise BenchError(f"{len(near)} divider edges within half a period of the reference edge at "
                         f"{reference_edge * 1e9:.3f} ns")
    return int(near[0])


def word_at(time, bits, level, moment):
    """Modulus on p4..p0 at one moment. A bit between 20% and 80% of the swing is an error."""
    word = 0
    for bit, wave in enumerate(bits):
        value = float(np.interp(moment, time, wave))
        if 0.2 * 2 * level < value < 0.8 * 2 * level:
            raise BenchError(f"p{bit} is at {value:.3f} V, mid-swing, at {moment * 1e9:.3f} ns")
        word |= int(value > level) << bit
    return word


def divider_cycles(clock_edges, divider_edges, words):
    """(oscillator edges counted, word) for each cycle between successive divider edges.

    words[k] is the modulus that applied to the cycle starting at divider_edges[k]."""
    clock_edges = np.asarray(clock_edges)
    if len(words) < len(divider_edges) - 1:
        raise BenchError("fewer words than divider cycles")
    return [(int(np.count_nonzero((clock_edges > start) & (clock_edges <= stop))), words[index])
            for index, (start, stop) in enumerate(zip(divider_edges[:-1], divider_edges[1:]))]


def loop_phase(errors, counts, ratio=L + K / 256, period=1 / REFERENCE_HZ):
    """Phase errors at successive reference edges less the modulator's steps.
    The k-th divider edge comes sum(counts[:k]) oscillator periods after the
    first, where a loop at lock needs k * ratio."""
    errors, counts = np.asarray(errors, dtype=float), np.asarray(counts, dtype=float)
    if len(counts) != len(errors) - 1 or not np.all(np.isfinite(errors)):
        raise BenchError(f"{len(errors)} finite errors need {len(errors) - 1} cycle counts, got {len(counts)}")
    steps = np.concatenate(([0.0], np.cumsum(counts))) - np.arange(len(errors)) * ratio
    return errors - steps * period / ratio


def half_drift(values):
    """Mean of the second half of the values less that of the first half."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or len(values) % 2 or not np.all(np.isfinite(values)):
        raise BenchError(f"a drift needs an even count of finite values, got {values}")
    half = len(values) // 2
    return float(values[half:].mean() - values[:half].mean())


def count_errors(cycles):
    """Cycles whose oscillator count differs from the word that applied."""
    return sum(1 for counted, word in cycles if counted != word)


def find_in_sequence(words, expected):
    """Offset at which words appear in expected, or None."""
    words, expected = list(words), list(expected)
    for offset in range(len(expected) - len(words) + 1):
        if expected[offset:offset + len(words)] == words:
            return offset
    return None


def sign_errors(locked, late, early):
    """Runs whose correction has the wrong sign, 0 to 2.

    Each argument is (net up pulse width in s, mean vcp at the end in V) of one
    run. A late divider must give more net up charge and a higher vcp than the
    locked run, an early one less and lower. A tie counts as wrong."""
    wrong = 0
    if not (late[0] > locked[0] and late[1] > locked[1]):
        wrong += 1
    if not (early[0] < locked[0] and early[1] < locked[1]):
        wrong += 1
    return wrong


def tone_amplitude(time, wave, start, stop, periods, grid=GRID):
    """Peak amplitude of the component at periods / (stop - start) in [start, stop).

    A straight drift, taken from the means of the first and last periods, is
    removed first. Whole periods of any harmonic leave those means equal."""
    if periods < 2 or not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"need two whole periods or more inside the run, not {periods} from "
                         f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    count = periods * grid
    moments = start + (stop - start) * np.arange(count) / count
    values = np.interp(moments, time, wave)
    means = values.reshape(periods, grid).mean(axis=1)
    period = (stop - start) / periods
    values = values - (means[-1] - means[0]) / ((periods - 1) * period) * (moments - start)
    tone = 2 / count * np.sum(values * np.exp(-2j * np.pi * periods * np.arange(count) / count))
    return float(abs(tone))


def spur_dbc(amplitude_v, kvco_hz_per_v, modulation_hz=REFERENCE_HZ):
    """Sideband of a narrow FM of peak deviation Kvco * A at the modulation rate."""
    deviation = kvco_hz_per_v * amplitude_v
    if deviation <= 0:
        raise BenchError(f"no ripple to judge (deviation {deviation:.3g} Hz)")
    return 20 * math.log10(deviation / (2 * modulation_hz))


def power_mw(time, currents, vdd, start, stop):
    """Mean power from supply sources over [start, stop], each current negative when delivering."""
    power = -sum(window_mean(time, current, start, stop) for current in currents) * vdd * 1e3
    if power <= 0:
        raise BenchError(f"the supplies take power in ({power:.3g} mW)")
    return power


# ----------------------------------------------------------------------------
# Ring tuning
# ----------------------------------------------------------------------------

def ring_schedule(controls, lead, measure):
    """PWL points of the control source, the window measured on each plateau, and the end."""
    points, windows, time = [(0.0, controls[0])], [], lead
    for index, control in enumerate(controls):
        if index:
            points += [(time, controls[index - 1]), (time + RING_RAMP, control)]
            time += RING_SETTLE
        windows.append((time, time + measure))
        time += measure
    return points, windows, time


def band_search(measure, target=TARGET_HZ):
    """Band code for the target, as the sequencer's search picks it.

    measure(code) gives the frequency at the middle of the control window.
    Code 0 is the fastest. The search finds the slowest code at or above the
    target and keeps it or the next slower one, whichever is nearer."""
    found = {}

    def at(code):
        if code not in found:
            found[code] = measure(code)
        return found[code]

    code = nearest_code(at, 2 ** BITS, target)
    if code == 0 and at(0) < target:
        raise BenchError(f"the fastest band reaches {at(0) / 1e9:.4f} GHz, below {target / 1e9:.4f} GHz")
    return code, found


def solve_control(controls, frequencies, target=TARGET_HZ):
    """Control voltage that gives target on a quadratic through three points."""
    curve = np.polynomial.Polynomial.fit(controls, frequencies, 2)
    roots = [root.real for root in (curve - target).roots() if abs(root.imag) < 1e-9]
    roots = [root for root in roots if WINDOW[0] <= root <= WINDOW[1]]
    if not roots:
        raise BenchError(f"no control voltage in {WINDOW[0]} to {WINDOW[1]} V gives {target / 1e9:.4f} GHz "
                         f"(measured {', '.join(f'{f / 1e9:.4f}' for f in frequencies)} GHz)")
    return min(roots, key=lambda root: abs(root - controls[len(controls) // 2]))


def fit_line(controls, frequencies, target=TARGET_HZ):
    """(control for target, gain in Hz/V) from a straight line through the points."""
    slope, offset = np.polyfit(controls, frequencies, 1)
    if slope <= 0:
        raise BenchError(f"the ring slows as vctrl rises ({slope / 1e6:.1f} MHz/V)")
    return (target - offset) / slope, slope


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def deck(template, **fields):
    return Template((DECKS / template).read_text()).substitute(**fields)


def band_ties(code):
    """Band code from the rails through 1 kOhm. Kit tie cells are left out,
    because the operating point with TIEHIx1_ASAP7_75t_R failed at ss."""
    return "".join(f"rband{bit} {'vdd' if code >> bit & 1 else '0'} band{bit} 1k\n" for bit in range(BITS))


def held_nodes(control):
    """Nodes held by .ic while the operating point is found."""
    held = {"vcp": control, "vctrl": control, "xpll.xfilter.vc1": control}
    for group in (PFD_IDLE, RING_KICK, DIVIDER_START):
        held.update(group)
    return held


def simulate(folder, name, text):
    """Run one deck. Returns (CPU seconds, roll-back messages)."""
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = done.stdout + done.stderr
    log.write_text(output)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    try:
        return seconds, check_log(output, done.returncode)
    except BenchError as error:
        raise BenchError(f"ngspice failed on {name}.sp: {error}{stopped_at(folder / f'{name}.txt')}") from None


def check_log(output, code=0):
    """Roll-back messages in an ngspice log. A stopped run or an error line
    raises, because an aborted ngspice run can still exit with 0."""
    trouble = [line.strip() for line in output.splitlines() if TROUBLE.search(line)]
    if code or trouble:
        raise BenchError((trouble or [f"exit code {code}"])[0])
    return output.count(ROLLBACK)


def stopped_at(path):
    try:
        rows = [line for line in Path(path).read_text().splitlines()[1:] if line.strip()]
        return f" (waveform ends at {float(rows[-1].split()[0]) * 1e9:.3f} ns)"
    except (OSError, IndexError, ValueError):
        return ""


def check_end(waves, stop, name):
    if waves["time"][-1] < stop - 1e-12:
        raise BenchError(f"{name} ends at {waves['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")


def ic_lines(presets):
    lines = []
    for node, value in presets.items():
        text = f"{value:.6g}" if isinstance(value, float) else f"{{{value}}}"
        lines.append(f".ic v({node})={text}")
    return "\n".join(lines)


def build_cosim(folder):
    """The modulator at L = 15, K = 255, compiled into the run folder with its model card."""
    simulation = folder / "modulator.vvp"
    command = ["iverilog", "-g2012", "-P", f"modulator_cosim.L={L}", "-P", f"modulator_cosim.K={K}",
               "-P", f"modulator_cosim.DITHER_EN={DITHER_EN}", "-s", "modulator_cosim",
               "-o", str(simulation), *map(str, COSIM)]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"iverilog: {error}") from None
    if done.returncode or not simulation.is_file():
        raise BenchError(f"iverilog failed: {(done.stderr or done.stdout).strip()}")
    card = folder / "modulator_model.sp"
    card.write_text("* modulator_model.sp: written by benches/cycles.py\n"
                    f'.model cycles_mash d_cosim simulation="ivlng" delay=2p sim_args=["{simulation.resolve()}"]\n')
    return card


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.vdd = folder, vdd
        self.includes = {"header": header, "netlist": netlist, "divider": DIVIDER, "pll": PLL}
        self.cpu, self.rollbacks = {}, {}
        self.code, self.model, self.fixed = None, None, None

    def run(self, name, text):
        self.cpu[name], self.rollbacks[name] = simulate(self.folder, name, text)

    # The operating point failed at ff with the ring's filter node left free,
    # so the filter node and the fixed diode are held at their level from an
    # operating point of bias, trim and ring at mid-code.
    def fixed_branch(self, prefix=""):
        if self.fixed is None:
            netlist, header = self.includes["netlist"], self.includes["header"]
            try:
                node = tracking.filter_node(netlist)
                self.run("fixed_op", tracking.op_deck(header, netlist, self.vdd, (tracking.MID_CODE,)))
            except tracking.TrackingError as error:
                raise BenchError(f"fixed branch: {error}") from None
            found = re.findall(rf"(?im)^\s*v\(ibias_{tracking.MID_CODE}\)\s*=\s*(\S+)",
                               (self.folder / "fixed_op.log").read_text())
            try:
                self.fixed = (node, float(found[-1]))
            except (IndexError, ValueError):
                raise BenchError("the fixed branch's operating point printed no level") from None
        node, level = self.fixed
        return {f"{prefix}xring.{node}": level, f"{prefix}ibias_ring": level}

    # ring ---------------------------------------------------------------

    def ring(self, name, code, controls, lead, measure):
        points, windows, stop = ring_schedule(controls, lead, measure)
        steps = " ".join(f"{time:.6g} {control:.6g}" for time, control in points)
        held = {node.removeprefix("xpll."): value for node, value in {**RING_KICK, **DIVIDER_START}.items()}
        held.update(self.fixed_branch())
        self.run(name, deck("ring.sp", code=code, bands=band_ties(code), steps=steps, name=name, presets=ic_lines(held),
                            step=f"{STEP:.3g}", stop=f"{stop:.6g}", **self.includes))
        waves = read_waves(self.folder / f"{name}.txt", ["v(ck)"])
        check_end(waves, stop, name)
        edges = crossings(waves["time"], waves["v(ck)"], self.vdd / 2)
        return [frequency_hz(edges, start, end) for start, end in windows]

    def tune(self):
        def measure(code):
            return self.ring(f"search_{code}", code, [SEARCH_CONTROL], SEARCH_LEAD, SEARCH_MEASURE)[0]

        code, _ = band_search(measure)
        guess = solve_control(TUNING, self.ring("tuning", code, list(TUNING), SEARCH_LEAD, SEARCH_MEASURE))
        controls = [guess - REFINE_SPAN, guess + REFINE_SPAN]
        control, kvco = fit_line(controls, self.ring("refine", code, controls, REFINE_LEAD, REFINE_MEASURE))
        if abs(control - guess) > 1.5 * REFINE_SPAN:
            raise BenchError(f"the lock point {control:.4f} V lies outside the refined span around {guess:.4f} V")
        if not WINDOW[0] <= control <= WINDOW[1]:
            raise BenchError(f"the lock point {control:.4f} V lies outside the control window")
        self.code = code
        return control, kvco

    # whole top -----------------------------------------------------------

    def top(self, name, tfirst, stop, presets, replica=""):
        self.run(name, deck("top.sp", name=name, tfirst=f"{tfirst:.6g}", stop=f"{stop:.6g}", step=f"{STEP:.3g}",
                            release=f"{RELEASE:.6g}", released=f"{RELEASE + 20e-12:.6g}",
                            model=self.model, bands=band_ties(self.code),
                            presets=ic_lines({**presets, **self.fixed_branch("xpll.")}),
                            replica=replica, extra="v(replica)" if replica else "", **self.includes))
        waves = read_waves(self.folder / f"{name}.txt", list(COLUMNS) + (["v(replica)"] if replica else []))
        check_end(waves, stop, name)
        return waves

    def first_divider_edge(self, presets):
        """First divider edge and the delay of the reference inverter, from a run without reference."""
        replica = "\n".join([
            f"vreplica replica_source 0 pulse({{vdd}} 0 {REPLICA_DELAY:.6g} 20p 20p {{2n-20p}} 4n)",
            "rreplica replica_source replica_in 100",
            "xreplica 0 vdd replica_in replica INVx2_ASAP7_75t_R",
            "rreplica_div replica_div 0 1k",
            "xreplica_pfd replica replica_div replica_div replica_up replica_upb replica_dn replica_dnb vdd 0",
            "+ fujor_pfd",
            ""])
        waves = self.top("pre_run", 1e-6, PRE_RUN_STOP, presets, replica)
        time, level = waves["time"], self.vdd / 2
        divider = crossings(time, waves["v(div)"], level)
        loads = crossings(time, waves["v(mclk)"], level)
        if not len(divider):
            raise BenchError(f"no divider edge within {PRE_RUN_STOP * 1e9:.1f} ns of the start")
        if not np.any((loads > RELEASE) & (loads < divider[0])):
            raise BenchError(f"no mclk edge between the release of reset and the first divider edge at "
                             f"{divider[0] * 1e9:.3f} ns, so its cycle holds the reset word")
        delays = crossings(time, waves["v(replica)"], level) - REPLICA_DELAY
        delays = delays[delays > 0]
        if not len(delays):
            raise BenchError("the replica of the reference inverter gave no edge")
        return float(divider[0]), float(delays[0])

    def analyse(self, waves, tfirst):
        """Figures of one run over the ten reference cycles from its first reference edge."""
        time, level, period = waves["time"], self.vdd / 2, 1 / REFERENCE_HZ
        reference = crossings(time, waves["v(ref)"], level)
        reference = reference[reference > tfirst - period / 4]
        divider = crossings(time, waves["v(div)"], level)
        clock = crossings(time, waves["v(xpll.ck)"], level)
        if len(reference) < CYCLES + 1:
            raise BenchError(f"{len(reference)} reference edges, {CYCLES + 1} needed")
        reference = reference[:CYCLES + 1]
        first = pair_edge(reference[0], divider, period)
        if len(divider) < first + CYCLES + 1:
            raise BenchError(f"{len(divider) - first - 1} divider cycles after the first reference edge, "
                             f"{CYCLES} needed")
        bits = [waves[f"v(p{bit})"] for bit in range(BITS)]
        counted = divider[first:first + CYCLES + 1]
        words = [word_at(time, bits, level, edge + SAMPLE_DELAY) for edge in counted[:-1]]
        cycles = divider_cycles(clock, counted, words)
        phase = loop_phase(counted - reference, [count for count, _ in cycles])
        vctrl = [window_mean(time, waves["v(vctrl)"], begin, end) for begin, end in zip(reference[:-1], reference[1:])]
        start, stop = reference[0] - period / 2, reference[-1] - period / 2
        net = (pulse_widths(time, waves["v(xpll.up)"], level, start, stop).sum()
               - pulse_widths(time, waves["v(xpll.dn)"], level, start, stop).sum())
        return {
            "reference": reference, "clock": clock, "words": words,
            "cycles": cycles,
            "initial_error": divider[first] - reference[0],
            "error_drift": half_drift(phase[:CYCLES]),
            "vctrl_drift": half_drift(vctrl),
            "net_up": net,
            "vcp_end": window_mean(time, waves["v(vcp)"], reference[-2], reference[-1]),
        }


def main():
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"cycles.py: runs under signoff, which sets SIGNOFF_HEADER, _NETLIST, _DIR and _VDD ({error})")

    bench = Bench(folder, header, netlist, vdd)
    try:
        # lock point from the ring with its loads
        control, kvco = bench.tune()
        bench.model = build_cosim(folder)
        presets = held_nodes(control)

        # first reference edge on the first divider edge
        edge, delay = bench.first_divider_edge(presets)
        tfirst = round(edge - delay, 13)
        stop = round(tfirst + SHIFT + CYCLES / REFERENCE_HZ + TAIL, 12)

        # locked, divider late (reference early) and divider early
        runs = {}
        for name, shift in (("locked", 0.0), ("late", -SHIFT), ("early", SHIFT)):
            waves = bench.top(name, tfirst + shift, stop, presets)
            runs[name] = (waves, bench.analyse(waves, tfirst + shift))
        waves, locked = runs["locked"]

        # modulus words against the Python copy of the modulator
        expected = sequence(L, K, DITHER_EN, len(locked["words"]) + 8)
        if find_in_sequence(locked["words"], expected) is None:
            raise BenchError(f"the co-simulated words {locked['words']} are not a run of the modulator's sequence at "
                             f"L = {L}, K = {K}")

        errors = count_errors(locked["cycles"])
        signs = sign_errors(*((runs[name][1]["net_up"], runs[name][1]["vcp_end"])
                              for name in ("locked", "late", "early")))

        # reference ripple of vctrl and power over whole reference cycles
        reference, time = locked["reference"], waves["time"]
        amplitude = tone_amplitude(time, waves["v(vctrl)"], reference[SPUR_SKIP], reference[-1], CYCLES - SPUR_SKIP)
        spur = spur_dbc(amplitude, kvco)
        power = power_mw(time, [waves["i(vpll)"], waves["i(vbits)"]], vdd, reference[POWER_SKIP], reference[-1])
        ring_hz = frequency_hz(locked["clock"], reference[0], reference[-1])
    except BenchError as error:
        sys.exit(f"cycles.py: {error}")

    print(f"count_errors = {errors}")
    print(f"sign_errors = {signs}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"power_mw = {power:.4f}")
    print(f"band_code = {bench.code}")
    print(f"vlock_v = {control:.5f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"ripple_uv = {amplitude * 1e6:.2f}")
    print(f"ring_error_mhz = {(ring_hz - TARGET_HZ) / 1e6:.3f}")
    print(f"tfirst_ns = {tfirst * 1e9:.4f}")
    print(f"error_drift_ps = {locked['error_drift'] * 1e12:.2f}")
    print(f"vctrl_drift_mv = {locked['vctrl_drift'] * 1e3:.4f}")
    for name in ("locked", "late", "early"):
        figures = runs[name][1]
        print(f"initial_error_{name}_ps = {figures['initial_error'] * 1e12:.2f}")
        print(f"net_up_{name}_ps = {figures['net_up'] * 1e12:.2f}")
        print(f"vcp_change_{name}_mv = {(figures['vcp_end'] - control) * 1e3:.4f}")
    for name in ("pre_run", "locked", "late", "early"):
        print(f"rollbacks_{name} = {bench.rollbacks[name]}")
    print(f"rollbacks = {sum(bench.rollbacks.values())}")
    ring = sum(seconds for name, seconds in bench.cpu.items() if name not in ("pre_run", "locked", "late", "early"))
    print(f"cpu_ring_s = {ring:.1f}")
    for name in ("pre_run", "locked", "late", "early"):
        print(f"cpu_{name}_s = {bench.cpu[name]:.1f}")
    print(f"cpu_s = {sum(bench.cpu.values()):.1f}")


if __name__ == "__main__":
    main()
