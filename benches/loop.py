#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    whole transistor loop from the corner's own lock point
# ----------------------------------------------------------------------------

import fcntl
import os
import re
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
STOP            = 480e-9
PHASE_STEP      = 100e-12

# Step cap by corner. A step of the full cap must not cross a whole output
# edge of the kit inverters that drive the modulus bits: at ff a 4 ps step
# did, and no later step converged (doc/notes/loop-timestep.md).
STEP            = 4e-12
STEPS           = {"ff": 3e-12}

# band scan and control fit
SCAN_CONTROL    = 0.325
SCAN_DWELL      = 1.5e-9
SCAN_SETTLE     = 0.3e-9
FIT_CONTROLS    = (0.30, 0.325, 0.35)
FIT_DWELL       = 2.5e-9
FIT_SETTLE      = 0.5e-9
FIT_SPAN        = 0.025
LEAD_IN         = 1.0e-9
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
    result = {}
    for code in range(CODES):
        start = LEAD_IN + code * SCAN_DWELL
        result[code] = frequency(time, clock, corner.vdd / 2, start + SCAN_SETTLE, start + SCAN_DWELL, least=2)
    return result


def fit_control(corner, code, controls, step=None):
    """Frequency of one band at each control voltage, Hz."""
    step = step or corner.step
    stop = LEAD_IN + len(controls) * FIT_DWELL
    control = (f"vcontrol control_source 0 {pwl(list(controls), FIT_DWELL, LEAD_IN)}\n"
               f"rcontrol control_source vctrl {2.9e3 * corner.rscale:.6g}")
    name = f"fit{code}_{len(corner.logs)}"
    text = render("tuning.sp", name=name, header=corner.header, netlist=corner.netlist, divider=DIVIDER,
                  control=control, bands=band_ties(code), ties=modulus_ties(14), step=f"{step:.4g}",
                  stop=f"{stop:.6g}")
    simulate(corner, name, text, stop)
    time, clock, _ = read_columns(corner.folder / f"{name}.txt", 3)
    return [frequency(time, clock, corner.vdd / 2, LEAD_IN + index * FIT_DWELL + FIT_SETTLE,
                      LEAD_IN + (index + 1) * FIT_DWELL) for index in range(len(controls))]


def solve_control(controls, frequencies, target):
    """Control voltage that gives target on the quadratic through the points."""
    fit = np.polyfit(controls, frequencies, min(2, len(controls) - 1))
    roots = [root.real for root in np.roots(np.polysub(fit, [target])) if abs(root.imag) < 1e-12]
    if not roots:
        raise BenchError(f"no control voltage gives {target / 1e9:.4f} GHz on {controls}")
    middle = float(np.mean(controls))
    return min(roots, key=lambda root: abs(root - middle))


def lock_point(corner, target=TARGET_HZ, step=None):
    """Band code and control voltage that run the loaded ring at target.

    The band is the one that reaches target nearest the middle of the control
    window. The control voltage comes from a quadratic through three points of
    that band, refitted around the answer when it lies outside them."""
    scanned = scan_bands(corner, step)
    code = min(scanned, key=lambda key: abs(scanned[key] - target))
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
# Operating point
# ----------------------------------------------------------------------------

# nodes of fujor_pll preset for the loop deck; ring stages start from the enable edge
PRESET_BLOCKS = ("xbias.", "xpump.")
PRESET_NODES  = ("vmid", "ibias_cp", "ibias_ring", "xring.diode", "xring.control", "xring.degen")


def filter_r1(netlist):
    """R1 of fujor_filter from the corner's netlist, ohms before rscale."""
    text = Path(netlist).read_text()
    block = re.search(r"(?ims)^\.subckt\s+fujor_filter\b.*?^\.ends", text)
    value = block and re.search(r"(?im)^R1\s+vcp\s+vc1\s+\{?([0-9.]+)(k?)", block.group(0))
    if not value:
        raise BenchError(f"no R1 between vcp and vc1 in fujor_filter of {netlist}")
    return float(value.group(1)) * (1e3 if value.group(2).lower() == "k" else 1)


def read_operating(path, vlock, r1):
    """Presets from the operating point record: ({node: volts}, offset amps).

    vcp and vctrl sit at vlock. C1 sits below vcp by R1 times the current
    that the idle pump drives into vcp, which is all that flows while no PFD
    pulse is on. That current is the branch current of the source holding
    vcp, positive when the pump drives current into vcp."""
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{path}: {line.strip()!r} is not a number") from None
    if "i(vlock)" not in values:
        raise BenchError(f"{path} holds no current of the vcp source")
    offset = values["i(vlock)"]
    presets = {node: value for node, value in values.items()
               if "#" not in node and (node.startswith(PRESET_BLOCKS) or node in PRESET_NODES)}
    missing = [node for node in PRESET_NODES if node not in presets]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    presets = {f"xpll.{node}": value for node, value in presets.items()}
    presets["vcp"] = vlock
    presets["vctrl"] = vlock
    presets["xpll.xfilter.vc1"] = vlock - offset * r1
    return presets, offset


def operating_point(corner, band, vlock):
    """.ic presets of fujor_pll at the lock point of this corner."""
    bands = "\n".join(f"vband{bit} band{bit} 0 {corner.vdd if band >> bit & 1 else 0}" for bit in range(BITS))
    text = render("operating.sp", name="operating", header=corner.header, netlist=corner.netlist,
                  vlock=f"{vlock:.6f}", bands=bands)
    simulate(corner, "operating", text)
    return read_operating(corner.folder / "operating.txt", vlock, filter_r1(corner.netlist) * corner.rscale)


def ic_lines(presets):
    return "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(presets.items()))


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


def prepare(corner, target=TARGET_HZ, step=None):
    """Lock point, presets and first reference edge of a loop run at this corner."""
    point = lock_point(corner, target, step)
    presets, offset = operating_point(corner, point["band"], point["vctrl"])
    divider = first_divider_edge(corner, point["band"], presets, step)
    return {**point, "presets": presets, "offset": offset, "first_divider": divider,
            "tfirst": divider - PHASE_STEP - REFERENCE_DELAY}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def judge(corner, data):
    done = subprocess.run([sys.executable, str(JUDGE), str(data), "--vdd", f"{corner.vdd}"],
                          capture_output=True, text=True)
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


def main():
    try:
        corner = Corner.from_environment()
        setup = prepare(corner)
        seconds, rollbacks = run_loop(corner, "loop", setup["band"], setup["presets"], setup["tfirst"], STOP)
        figures = judge(corner, corner.folder / "loop.dat")
        waves = read_named(corner.folder / "loop.dat")
        agreement = settle.loop_agreement(settle.environment(), corner.folder / "loop.dat", setup["band"],
                                          setup["kvco"], setup["vctrl"])
    except (BenchError, settle.SettleError) as error:
        sys.exit(f"loop.py: {error}")

    # control voltage over the last 160 ns against the preset
    time = waves["time"]
    last = time >= time[-1] - 160e-9
    settled = float(np.trapezoid(waves["v(vctrl)"][last], time[last]) / (time[last][-1] - time[last][0]))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"band = {setup['band']}")
    print(f"vlock_v = {setup['vctrl']:.5f}")
    print(f"vctrl_end_v = {settled:.5f}")
    print(f"preset_error_mv = {(settled - setup['vctrl']) * 1e3:.3f}")
    print(f"kvco_mhz_per_v = {setup['kvco'] / 1e6:.1f}")
    print(f"offset_current_na = {setup['offset'] * 1e9:.4f}")
    print(f"tfirst_ns = {setup['tfirst'] * 1e9:.4f}")
    print(f"rollbacks = {rollbacks}")
    for name, value in agreement.items():
        print(f"{name} = {value:.6g}")
    print(f"loop_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {corner.cpu + agreement['agreement_cpu_s']:.1f}")


if __name__ == "__main__":
    main()
