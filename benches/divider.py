#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# divider.py    divider top rate, margin, power and modulus sequence
# ----------------------------------------------------------------------------

import math
import re
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from bands import nearest_code  # noqa: E402
from ngspice import run_batch  # noqa: E402
from waves import WaveError, crossings, read_columns  # noqa: E402

# modulus sequence, power and top rate. Cell 3 parks for four cycles at 12,
# which covers the shorter parks.
SEQUENCE       = (16, 15, 16, 14, 16, 13, 16, 12, 12, 12, 12, 17, 11, 18, 9, 20)
SEQUENCE_LEAD  = 16
SEQUENCE_GHZ   = 3.6
RING_WORDS     = (14, 16, 14, 16, 9, 20, 13)
POWER_GHZ      = 4.0
POWER_MODULUS  = 16    # tied in power.sp
POWER_CYCLES   = 3
TOP_WORDS      = (8, 31, 8)
TOP_STEP       = 1.02
TOP_FIRST_STEP = 1.04
TOP_TRIALS     = 12

# The top rate search starts at this multiple of the ring frequency, a little
# under the ratio found at the corner, so that it brackets in two trials.
TOP_START      = {"tt": 2.79, "ss": 2.83, "ff": 2.52}
TOP_START_ANY  = 2.5

# timing, in seconds
RING_SETTLE    = 2e-9
RING_WINDOW    = 3e-9
RELEASE        = 0.5e-9
EARLIEST_DELAY = 1e-12
PATH_DELAY     = 15e-12

# Runs that count edges take a 4 ps step cap. The bridge that reads mclk acts
# at the first time point past the crossing, so p moves up to one step later
# than at 2 ps. The ring frequency and the supply charge keep 2 ps.
FINE_STEP      = 2e-12
EDGE_STEP      = 4e-12

# The ring's start from uic at ff left no convergent step after 114 ps at a
# 4 ps cap once the bias was widened (divider-bench-ring-timestep.md).
RING_STEP      = 3e-12

# p may change for this many input periods after mclk rises
WINDOW_PERIODS = 2

# a clean mclk edge goes from vdd/4 to 3*vdd/4 within this time
MCLK_RISE      = 50e-12

# ring as the clock, at the band that a scan of the ring itself puts nearest
# RING_TARGET_GHZ with vctrl at RING_CONTROL, at the run's own conditions
RING_TARGET_GHZ = 3.5
RING_CONTROL    = 0.325
RING_RELEASE    = 1e-9
BANDS           = 32

# A band of the scan is timed from the first to the last rising edge between
# SCAN_SETTLE and SCAN_STOP. The choice needs about 1%, so no drift check.
SCAN_SETTLE     = 1e-9
SCAN_STOP       = 3e-9
SCAN_EDGES      = 4

# The ring run is long enough at RING_LOW_GHZ, and a changing word is held
# to 4.0 GHz, so the ring must stay inside these bounds.
RING_LOW_GHZ   = 3.2
RING_HIGH_GHZ  = 3.8


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def cycle_lengths(clock_edges, out_edges):
    """Input rising edges in each divider cycle, from one rising edge of out to the next."""
    clock_edges = np.asarray(clock_edges)
    return [int(np.count_nonzero((clock_edges > start) & (clock_edges <= stop)))
            for start, stop in zip(out_edges[:-1], out_edges[1:])]


def machine_release(out_edges, release):
    """Time at which the word machine leaves reset: the first rising edge of
    out after the release of its reset input, or never when out stays put."""
    out_edges = np.asarray(out_edges, dtype=float)
    later = out_edges[out_edges > release]
    return float(later[0]) if len(later) else math.inf


def expected_lengths(out_edges, mclk_edges, words, release):
    """The word in force for each cycle that begins at an edge of out.

    words[0] holds from reset, and every rising edge of mclk after release
    loads the next word, which sets the cycle that begins at the next rising
    edge of out. Cycles that begin before the first load are None."""
    loads = np.asarray([edge for edge in mclk_edges if edge > release])
    expected = []
    for start in out_edges[:-1]:
        count = int(np.count_nonzero(loads < start))
        expected.append(words[min(count, len(words) - 1)] if count else None)
    return expected


def sequence_errors(clock_edges, out_edges, mclk_edges, words, release):
    """Cycles of the wrong length, counting every word after the first that
    never got its own cycle."""
    lengths = cycle_lengths(clock_edges, out_edges)
    expected = expected_lengths(out_edges, mclk_edges, words, release)
    checked = [(length, want) for length, want in zip(lengths, expected) if want is not None]
    wrong = sum(1 for length, want in checked if length != want)
    return wrong + max(0, len(words) - 1 - len(checked))


def frequency_ghz(time, wave, level, start, stop):
    """Mean frequency of the rising edges between start and stop, checked for
    drift between the two halves of the window."""
    edges = crossings(time, wave, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 9:
        raise BenchError(f"only {len(edges)} rising edges between {start:.3g} and {stop:.3g} s")
    half = len(edges) // 2
    first = (half - 1) / (edges[half - 1] - edges[0])
    second = (len(edges) - half - 1) / (edges[-1] - edges[half])
    if abs(first - second) > 0.005 * second:
        raise BenchError(f"frequency still moving ({first / 1e9:.4f} and {second / 1e9:.4f} GHz)")
    return (len(edges) - 1) / (edges[-1] - edges[0]) / 1e9


def power_uw(time, current, out_edges, cycles, vdd):
    """Mean power from a supply over the last whole divider cycles.

    current is the branch current of the supply source, negative when it
    delivers power."""
    if len(out_edges) < cycles + 1:
        raise BenchError(f"{len(out_edges) - 1} whole divider cycles, {cycles} needed")
    start, stop = out_edges[-cycles - 1], out_edges[-1]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise BenchError("the power window holds too few points")
    charge = np.trapezoid(current[inside], time[inside])
    power = -charge / (time[inside][-1] - time[inside][0]) * vdd * 1e6
    if power <= 0:
        raise BenchError(f"the supply takes power in ({power:.3g} uW)")
    return power


def margin_pct(top_ghz, ring_ghz):
    if top_ghz <= 0 or ring_ghz <= 0:
        raise BenchError(f"frequencies must be positive ({top_ghz}, {ring_ghz})")
    return (top_ghz / ring_ghz - 1) * 100


def program_edges(time, waves, mclk_edges, out_edges, level, release):
    """Timing of the p bits against the contract, in seconds: the earliest and
    latest edge of any bit after the mclk rising edge before it, and the least
    time from an edge to the next rising edge of out."""
    loads = np.asarray([edge for edge in mclk_edges if edge > release])
    out_edges = np.asarray(out_edges)
    delays, slacks = [], []
    for wave in waves:
        for rising in (True, False):
            for edge in crossings(time, wave, level, rising):
                before, after = loads[loads < edge], out_edges[out_edges > edge]
                if len(before) and len(after):
                    delays.append(edge - before[-1])
                    slacks.append(after[0] - edge)
    if not delays:
        raise BenchError("no p bit changed between a load and a rising edge of out")
    return min(delays), max(delays), min(slacks)


def excursions(time, wave, level):
    """(start, stop, peak) of every stretch above level that begins inside the
    record, with start and stop interpolated at level. A stretch still above
    level at the end stops at the last point."""
    time, wave = np.asarray(time), np.asarray(wave)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise BenchError("time and wave must be equal rows of two points or more")
    stops = crossings(time, wave, level, rising=False)
    found = []
    for start in crossings(time, wave, level):
        later = stops[stops > start]
        stop = later[0] if len(later) else time[-1]
        inside = (time >= start) & (time <= stop)
        found.append((start, stop, float(wave[inside].max(initial=level))))
    return found


def mclk_runts(time, wave, vdd, out_edges, start, rise=MCLK_RISE):
    """Runts on mclk after start, plus divider cycles without exactly one clean
    rising edge.

    Every excursion above vdd/4 must reach 3*vdd/4 within rise of crossing
    vdd/4, or it counts as a runt. Each cycle of out that begins after start
    must hold exactly one clean edge, and every edge missing or extra counts."""
    if len(out_edges) < 2:
        raise BenchError("fewer than two rising edges of out")
    high = 3 * vdd / 4
    upper = crossings(np.asarray(time), np.asarray(wave), high)
    runts, clean = 0, []
    for begin, end, peak in excursions(time, wave, vdd / 4):
        if begin <= start:
            continue
        reached = upper[(upper > begin) & (upper < end)]
        if len(reached) and reached[0] - begin <= rise:
            clean.append(begin)
        else:
            runts += 1
    clean = np.asarray(clean)
    for first, last in zip(out_edges[:-1], out_edges[1:]):
        if first > start:
            runts += abs(int(np.count_nonzero((clean > first) & (clean <= last))) - 1)
    return runts


def mclk_lead(mclk_edges, out_edges, release):
    """Least time from a rising edge of mclk to the next rising edge of out."""
    loads = np.asarray([edge for edge in mclk_edges if edge > release])
    leads = [start - loads[loads < start][-1] for start in out_edges if np.any(loads < start)]
    if not leads:
        raise BenchError("no rising edge of out follows a rising edge of mclk")
    return min(leads)


# ----------------------------------------------------------------------------
# Top rate search
# ----------------------------------------------------------------------------

def top_rate(passes, start, step=TOP_STEP, first_step=TOP_FIRST_STEP, trials=TOP_TRIALS):
    """Highest passing frequency, to within a ratio of step.

    passes(frequency) runs one trial. The search moves from start by
    first_step, squaring the step after each trial, until it has a passing and
    a failing frequency, then halves the ratio between them in a geometric
    sense."""
    results = {}

    def run(frequency):
        if len(results) >= trials:
            raise BenchError(f"no top rate within {trials} trials")
        results[frequency] = bool(passes(frequency))
        return results[frequency]

    low = high = None
    frequency, factor = start, first_step
    while low is None or high is None:
        if run(frequency):
            low = frequency
            frequency = frequency * factor
        else:
            high = frequency
            frequency = frequency / factor
        factor = factor ** 2
    while high / low > step:
        middle = math.sqrt(low * high)
        if run(middle):
            low = middle
        else:
            high = middle
    return low, results


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# The circuits are decks in benches/divider. Each run's own deck includes the
# models and cells, sets what the run computes and then includes one of them.

DECKS     = Path(__file__).resolve().with_suffix("")
TIE_HIGH  = "TIEHIx1_ASAP7_75t_R"
TIE_LOW   = "TIELOx1_ASAP7_75t_R"


def band_choice(measure, target=RING_TARGET_GHZ, bands=BANDS):
    """Band code whose frequency is nearest target, and every frequency measured.

    measure(code) gives the ring frequency in GHz. Code 0 is the fastest. A
    binary search finds the slowest code at or above target, and the nearer
    of it and the next slower code in ratio is taken. Beyond the ring's range
    the end code is taken, and the caller judges its frequency."""
    found = {}

    def at(code):
        if code not in found:
            value = float(measure(code))
            if not math.isfinite(value) or value <= 0:
                raise BenchError(f"band code {code} gives a ring frequency of {value} GHz")
            found[code] = value
        return found[code]

    return nearest_code(at, bands, target), found


def scan_ghz(time, wave, level, start=SCAN_SETTLE, stop=SCAN_STOP, least=SCAN_EDGES):
    """Mean frequency of the rising edges between start and stop, in GHz."""
    edges = crossings(time, wave, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < least:
        raise BenchError(f"only {len(edges)} rising edges between {start:.3g} and {stop:.3g} s, {least} needed")
    return (len(edges) - 1) / (edges[-1] - edges[0]) / 1e9


def band_ties(code):
    return [f"xband{bit} 0 vdd band{bit} {TIE_HIGH if (code >> bit) & 1 else TIE_LOW}" for bit in range(5)]


def clock_values(ghz):
    period = 1 / (ghz * 1e9)
    return {"clock_high": f"{period / 2 - 20e-12:.6g}", "clock_period": f"{period:.6g}"}


def program_values(release, late, early):
    return {"release": f"{release:.4g}", "release_end": f"{release + 10e-12:.4g}",
            "late_delay": f"{late:.4g}", "early_delay": f"{early:.4g}"}


def state_table(words):
    """d_state table: state k drives words[k] on p0 to p4 and steps on each clock."""
    lines = ["* one state a word, stepped by mclk"]
    for index, word in enumerate(words):
        bits = " ".join(f"{(word >> bit) & 1}s" for bit in range(5))
        following = min(index + 1, len(words) - 1)
        lines += [f"{index} {bits} 0 -> {following}", f"{index} {bits} 1 -> {following}"]
    return "\n".join(lines) + "\n"


def run_deck(includes, name, deck, stop, step, values=None, lines=(), words=None):
    """The deck of one run. Every run starts from 0 V, because the divider chain
    has no DC operating point."""
    text = [f"* divider bench: {name}", includes]
    if words:
        text.append("* words " + " ".join(map(str, words)))
    if values:
        text.append(".param " + " ".join(f"{key}={value}" for key, value in values.items()))
    text += list(lines)
    text += [".control", f"set stop = {stop:.5g}", f"set maxstep = {step * 1e12:.3g}p", f"set data = {name}.txt",
             ".endc", f".include {DECKS / deck}", ".end", ""]
    return "\n".join(text)


def words_deck(includes, folder, name, ghz, words, late, early, stop):
    (folder / "words.states").write_text(state_table(words))
    values = {**clock_values(ghz), **program_values(RELEASE, late, early)}
    return run_deck(includes, name, "words.sp", stop, EDGE_STEP, values, words=words)


def power_deck(includes, name, ghz, stop):
    return run_deck(includes, name, "power.sp", stop, FINE_STEP, clock_values(ghz))


def fixed_preset(folder, includes):
    """.ic line that starts the ring's fixed branch and its filter at their
    operating point, found by fixed.sp."""
    text = "\n".join(["* divider bench: fixed branch", includes, f".include {DECKS / 'fixed.sp'}", ".end", ""])
    output, seconds = run_batch(folder, "fixed", text, BenchError)
    found = re.findall(r"^fixed_gate\s+(\S+)\s*$", output, re.M)
    try:
        gate = float(found[-1])
    except (IndexError, ValueError):
        raise BenchError("fixed.sp gave no fixed_gate voltage") from None
    return f".ic v(vdd)={{vdd}} v(xring.fixed_gate)={gate:.6g} v(ibias_ring)={gate:.6g}", seconds


def ring_deck(includes, name, stop, preset=""):
    """The fastest band, band 0 with vctrl pulled to vdd through R3."""
    lines = band_ties(0) + ["rcontrol vdd vctrl {2.9k*rscale}", preset]
    return run_deck(includes, name, "ring.sp", stop, FINE_STEP, lines=lines)


def scan_deck(includes, name, code, stop, preset=""):
    """One band with vctrl held at RING_CONTROL through R3."""
    lines = band_ties(code) + [f"vcontrol control_source 0 {RING_CONTROL}",
                               "rcontrol control_source vctrl {2.9k*rscale}", preset]
    return run_deck(includes, name, "ring.sp", stop, FINE_STEP, lines=lines)


def ring_words_deck(includes, folder, name, code, words, stop, preset=""):
    (folder / "words.states").write_text(state_table(words))
    values = program_values(RING_RELEASE, EARLIEST_DELAY, EARLIEST_DELAY)
    return run_deck(includes, name, "ring_words.sp", stop, RING_STEP, values, band_ties(code) + [preset], words)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(folder, name, text):
    """Run one deck and add its CPU seconds to cpu.txt; returns them."""
    seconds = run_batch(folder, name, text, BenchError)[1]
    with open(folder / "cpu.txt", "a") as stream:
        stream.write(f"{name:24s} {seconds:8.1f}\n")
    return seconds


def run_words(folder, includes, vdd, name, ghz, words, late, early):
    """One dynamic run, long enough for every word after two lead-in cycles."""
    period = 1 / (ghz * 1e9)
    stop = float(f"{RELEASE + (2 * words[0] + sum(words[1:]) + 4) * period:.5g}")
    seconds = simulate(folder, name, words_deck(includes, folder, name, ghz, words, late, early, stop))
    columns = read_columns(folder / f"{name}.txt", 9)
    time, clock, out, mclk = columns[:4]
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} ends at {time[-1]:.4g} s, before {stop:.4g} s")
    edges = [crossings(time, wave, vdd / 2) for wave in (clock, out, mclk)]
    return edges, columns, seconds


def main():
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        sys.exit(f"divider.py: runs under signoff, which sets SIGNOFF_HEADER, _NETLIST, _DIR, _VDD and _CORNER ({error})")
    chain = Path(__file__).resolve().parents[1] / "spice" / "fujor_divider.sp"
    includes = f".include {header}\n.include {netlist}\n.include {chain}"
    cpu = 0.0
    try:
        # fastest ring frequency
        stop = RING_SETTLE + RING_WINDOW
        preset, seconds = fixed_preset(folder, includes)
        cpu += seconds
        cpu += simulate(folder, "ring", ring_deck(includes, "ring", stop, preset))
        time, ck = read_columns(folder / "ring.txt", 2)
        ring_ghz = frequency_ghz(time, ck, vdd / 2, RING_SETTLE, stop)

        # top rate, moduli 8 and 31 in turn
        def passes(ghz):
            nonlocal cpu
            name = f"top_{ghz:.4f}".replace(".", "p")
            (clock, out, mclk), _, seconds = run_words(folder, includes, vdd, name, ghz, TOP_WORDS,
                                                       EARLIEST_DELAY, EARLIEST_DELAY)
            cpu += seconds
            return sequence_errors(clock, out, mclk, TOP_WORDS, machine_release(out, RELEASE)) == 0

        top_ghz, trials = top_rate(passes, TOP_START.get(corner, TOP_START_ANY) * ring_ghz)

        # power at 4.0 GHz, modulus 16, over the last two cycles
        period = 1 / (POWER_GHZ * 1e9)
        stop = (POWER_CYCLES * POWER_MODULUS + 4) * period
        cpu += simulate(folder, "power", power_deck(includes, "power", POWER_GHZ, stop))
        time, clock, out, current = read_columns(folder / "power.txt", 4)
        out_edges = crossings(time, out, vdd / 2)
        lengths = cycle_lengths(crossings(time, clock, vdd / 2), out_edges)
        if lengths[-2:] != [POWER_MODULUS] * 2:
            raise BenchError(f"the power run divides by {lengths}, not {POWER_MODULUS}")
        power = power_uw(time, current, out_edges, 2, vdd)

        # modulus sequence, p0 to p3 at the late end of the window and p4 at the early end
        period = 1 / (SEQUENCE_GHZ * 1e9)
        words = (SEQUENCE_LEAD, *SEQUENCE)
        late = WINDOW_PERIODS * period - PATH_DELAY
        (clock, out, mclk), columns, seconds = run_words(folder, includes, vdd, "sequence", SEQUENCE_GHZ,
                                                         words, late, EARLIEST_DELAY)
        cpu += seconds
        released = machine_release(out, RELEASE)
        errors = sequence_errors(clock, out, mclk, words, released)
        runts = mclk_runts(columns[0], columns[3], vdd, out, RELEASE)
        earliest, latest, slack = program_edges(columns[0], columns[4:], mclk, out, vdd / 2, released)
        lead = mclk_lead(mclk, out, released)

        # band for the ring-clocked sequence
        def band_ghz(code):
            nonlocal cpu
            name = f"band{code:02d}"
            cpu += simulate(folder, name, scan_deck(includes, name, code, SCAN_STOP, preset))
            time, ck = read_columns(folder / f"{name}.txt", 2)
            if time[-1] < SCAN_STOP * (1 - 1e-6):
                raise BenchError(f"{name} ends at {time[-1]:.4g} s, before {SCAN_STOP:.4g} s")
            return scan_ghz(time, ck, vdd / 2)

        code, scanned = band_choice(band_ghz)

        # modulus sequence with the ring as the clock
        words = (SEQUENCE_LEAD, *RING_WORDS)
        stop = float(f"{RING_RELEASE + (2 * words[0] + sum(words[1:]) + 4) / (RING_LOW_GHZ * 1e9):.5g}")
        cpu += simulate(folder, "ring_sequence", ring_words_deck(includes, folder, "ring_sequence", code, words, stop, preset))
        time, clock_wave, out_wave, mclk_wave = read_columns(folder / "ring_sequence.txt", 4)
        if time[-1] < stop * (1 - 1e-6):
            raise BenchError(f"ring_sequence ends at {time[-1]:.4g} s, before {stop:.4g} s")
        sequence_ghz = frequency_ghz(time, clock_wave, vdd / 2, RING_RELEASE, stop)
        if not RING_LOW_GHZ <= sequence_ghz <= RING_HIGH_GHZ:
            raise BenchError(f"band code {code} runs the ring at {sequence_ghz:.3f} GHz, "
                             f"outside {RING_LOW_GHZ} to {RING_HIGH_GHZ} GHz")
        clock, out, mclk = (crossings(time, wave, vdd / 2) for wave in (clock_wave, out_wave, mclk_wave))
        ring_errors = sequence_errors(clock, out, mclk, words, machine_release(out, RING_RELEASE))
        ring_runts = mclk_runts(time, mclk_wave, vdd, out, RING_RELEASE)
    except (BenchError, WaveError) as error:
        sys.exit(f"divider.py: {error}")

    print(f"top_ghz = {top_ghz:.4f}")
    print(f"ring_ghz = {ring_ghz:.4f}")
    print(f"margin_pct = {margin_pct(top_ghz, ring_ghz):.3f}")
    print(f"power_uw = {power:.3f}")
    print(f"sequence_errors = {errors + runts + ring_errors + ring_runts}")
    print(f"mclk_runts = {runts + ring_runts}")
    print(f"ring_sequence_errors = {ring_errors}")
    print(f"ring_sequence_ghz = {sequence_ghz:.4f}")
    print(f"ring_band = {code}")
    print(f"ring_band_scan_ghz = {scanned[code]:.4f}")
    print(f"band_trials = {len(scanned)}")
    print(f"p_earliest_ps = {earliest * 1e12:.1f}")
    print(f"p_latest_ps = {latest * 1e12:.1f}")
    print(f"p_slack_ps = {slack * 1e12:.1f}")
    print(f"mclk_lead_ps = {lead * 1e12:.1f}")
    print(f"top_trials = {len(trials)}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
