# ----------------------------------------------------------------------------
# noise.py    ring sensitivity and device noise at one corner
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import decks  # noqa: E402
import waves  # noqa: E402
from waves import crossings  # noqa: E402

# Appended, not put first, so that benches/model.py never hides the model package.
if str(Path(__file__).resolve().parent) not in sys.path:
    sys.path.append(str(Path(__file__).resolve().parent))

import noise_pfd  # noqa: E402

DECKS = Path(__file__).resolve().with_suffix("")

# operating point of the jitter row
NOISE_L         = 14
NOISE_K         = 3
FREF            = 250e6

# charge kicks
NODES           = 3
KICK_PHASES     = 12
KICK_CHARGE     = 0.125e-15
KICK_RAMP       = 1e-12
KICK_GAP        = 3
SETTLE_EDGES    = 1
LEAD_IN         = 3e-9
PLAN_CYCLES     = 9
PLAN_EDGES      = 7
TAIL_CYCLES     = 4
ISF_STEP        = 2e-12

# device noise, one point a decade
NOISE_LOW       = 1e4
NOISE_HIGH      = 1e8
CAP_FREQUENCY   = 1e9
TRIP_STEP       = 1e-3
BUFFER_EDGE     = 20e-12
BUFFER_STOP     = 1e-9
BUFFER_BAND     = (1e3, 1e12)
OFF_RELEASE     = 0.5e-9
OFF_STOP        = 2e-9

# Kit cells and the bench's own sources are left out of every sum. A device
# counts when its instance path holds one of these blocks.
RING_BLOCKS     = ("xring", "xbias", "xtrim")
PUMP_BLOCKS     = {"pump": ("xpump", "xbias"), "pfd": ("xpfd",)}
BUFFER_BLOCKS   = ("xref",)


class NoiseError(Exception):
    pass


def fill(name, **values):
    return decks.fill(DECKS / name, NoiseError, **values)


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def read_raw(path):
    """{name: array} of a real ASCII raw file with one plot."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    text = path.read_text()
    head, found, values = text.partition("\nValues:\n")
    if not found:
        raise NoiseError(f"{path} is not an ASCII raw file")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t\S+", head)
    if not count or not points or len(names) != int(count[1]):
        raise NoiseError(f"{path}: the variable list is garbled")
    width, rows = len(names), int(points[1])
    numbers = values.split()
    if len(numbers) != rows * (width + 1):
        raise NoiseError(f"{path}: {len(numbers)} numbers, {rows * (width + 1)} expected")
    try:
        table = np.array(numbers, dtype=float).reshape(rows, width + 1)[:, 1:]
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    return {re.sub(r"^v\((.*)\)$", r"\1", name): table[:, index] for index, name in enumerate(names)}


def device_vectors(vectors, blocks):
    """{device: vector name} of the total output noise of every device in the blocks.

    A device's parts (name_1overf, name_id and so on) extend its name by an
    underscore, and instance names may hold underscores too, so a vector is a
    total when no other vector's name is its prefix before an underscore."""
    names = [name[len("onoise_"):] for name in vectors if re.match(r"onoise_[a-z]\.", name)]
    known = set(names)
    totals = {}
    for name in names:
        pieces = name.split("_")
        if any("_".join(pieces[:cut]) in known for cut in range(1, len(pieces))):
            continue
        if any(f".{block}." in f".{name}." for block in blocks):
            totals[name] = f"onoise_{name}"
    return totals


def noise_frequencies(low=NOISE_LOW, high=NOISE_HIGH):
    return [float(f) for f in np.logspace(math.log10(low), math.log10(high), round(math.log10(high / low)) + 1)]


def harmonics(carrier, count=KICK_PHASES // 2):
    return [float(n * carrier) for n in range(1, count + 1)]


def device_noise(vectors, blocks, expected=None):
    """{device: (white, flicker)} of one noise run, each a list of densities
    in A^2/Hz at the expected frequencies (noise_frequencies() unless given).

    Each device gives its total and its _1overf part as densities in
    V/sqrt(Hz) of a 1 V/A sense, and white is the total less the flicker."""
    frequency = vectors.get("frequency")
    expected = noise_frequencies() if expected is None else expected
    if frequency is None or len(frequency) != len(expected) or not np.allclose(frequency, expected, rtol=1e-6):
        raise NoiseError(f"noise run at {frequency} Hz, {expected} expected")
    found = {}
    for device, name in device_vectors(vectors, blocks).items():
        total = vectors[name] ** 2
        flicker = vectors.get(f"{name}_1overf", np.zeros(len(total))) ** 2
        found[device] = ([float(value) for value in np.maximum(total - flicker, 0.0)],
                         [float(value) for value in flicker])
    if not found:
        raise NoiseError(f"no device of {', '.join(blocks)} in the noise run")
    return found


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_columns(path, count):
    return waves.read_columns(path, count, error=NoiseError)


# ----------------------------------------------------------------------------
# Kicks
# ----------------------------------------------------------------------------
# The kicks go node by node, each node's over KICK_PHASES phases of a cycle,
# one every KICK_GAP cycles from ck edge first on. Their sign alternates, so
# the phase drift that they add up to stays within about one shift and each
# kick lands near its planned phase. The phase shift of a kick is the step
# in the delay of the later ck edges against the unkicked run, and its phase
# is read on the kicked run's own edges.

def kick_plan(phases=KICK_PHASES, nodes=NODES):
    """[(node, phase, sign)] with phase as a fraction of a cycle after a ck
    edge. No phase lies within half a step of the edge, so a drifted kick
    keeps to its own cycle."""
    if phases % 2:
        raise NoiseError(f"{phases} kick phases a node; an even count keeps the signs balanced")
    return [(node, (index + 0.5) / phases, 1 - 2 * (index % 2)) for node in range(1, nodes + 1) for index in range(phases)]


def kick_times(edges, plan, first, gap=KICK_GAP):
    """Time of each kick from the unkicked ck edges."""
    times = []
    for index, (_, phase, _) in enumerate(plan):
        cycle = first + index * gap
        if cycle + 1 >= len(edges):
            raise NoiseError(f"the unkicked run has {len(edges)} ck edges, kick {index} needs {cycle + 2}")
        times.append(edges[cycle] + phase * (edges[cycle + 1] - edges[cycle]))
    return times


def kick_sources(times, plan, charge, ramp=KICK_RAMP):
    """One current source a stage node, each a train of triangles of the given charge and sign."""
    lines = []
    for node in range(1, NODES + 1):
        points = [(0.0, 0.0)]
        for time, (target, _, sign) in zip(times, plan):
            if target == node:
                points += [(time - ramp, 0.0), (time, sign * charge / ramp), (time + ramp, 0.0)]
        pairs = [f"{t:.12g} {i:.6g}" for t, i in points]
        body = "\n+ ".join("  ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))
        lines.append(f"Ikick{node} 0 stage{node} pwl(\n+ {body}\n+ )")
    return "\n".join(lines)


def phase_shifts(reference, kicked, first, count, gap=KICK_GAP, skip=SETTLE_EDGES):
    """Phase shift in rad of each kick from the ck edges of both runs.

    A kick that brings the later edges earlier gives a positive shift. The
    delay is averaged over the edges after the kick has settled and compared
    with its mean over the settled edges before it."""
    reference, kicked = np.asarray(reference, float), np.asarray(kicked, float)
    last = first + count * gap + 1
    if len(reference) <= last or len(kicked) <= last:
        raise NoiseError(f"{len(reference)} and {len(kicked)} ck edges, {last + 1} needed")
    period = float(np.mean(np.diff(reference[first:last + 1])))
    delay = kicked[:last + 1] - reference[:last + 1]
    if np.max(np.abs(np.diff(delay))) > period / 4:
        raise NoiseError("a kick moved the edges by over a quarter period, so they cannot be paired")
    shifts = []
    for index in range(count):
        cycle = first + index * gap
        before = delay[max(cycle - gap + skip + 1, 0):cycle + 1]
        after = delay[cycle + skip + 1:cycle + gap + 1]
        if not len(before) or not len(after):
            raise NoiseError("a kick leaves no settled edge on one side")
        shifts.append(-2 * math.pi * (after.mean() - before.mean()) / period)
    return np.array(shifts), period


def kick_phases(times, edges, first, gap=KICK_GAP):
    """Phase of each kick on the run's own edges, from the edge before it and
    the period before that edge, which the kick cannot have moved."""
    phases = []
    for index, at in enumerate(times):
        cycle = first + index * gap
        if cycle < 1 or cycle >= len(edges) or not edges[cycle] <= at:
            raise NoiseError(f"kick {index} at {at:.4g} s does not follow ck edge {cycle}")
        phases.append(float((at - edges[cycle]) / (edges[cycle] - edges[cycle - 1]) % 1.0))
    return np.array(phases)


def on_grid(plan, phases, values, grid):
    """Per node, values at their phases interpolated around the cycle onto the grid."""
    rows = []
    for node in range(1, NODES + 1):
        chosen = [index for index, (target, _, _) in enumerate(plan) if target == node]
        order = sorted(chosen, key=lambda index: phases[index])
        rows.append(np.interp(grid, [phases[i] for i in order], [values[i] for i in order], period=1.0))
    return np.array(rows)


def linearity_pct(single, double):
    """Largest departure of the doubled kicks' sensitivity from the single ones,
    in percent of the largest single value. Both are per unit charge on the
    same grid."""
    single, double = np.asarray(single, float), np.asarray(double, float)
    if single.shape != double.shape or not single.size:
        raise NoiseError("the two kick runs differ in their kicks")
    scale = np.max(np.abs(single))
    if scale <= 0:
        raise NoiseError("the kicks moved no edge")
    return float(100 * np.max(np.abs(double - single)) / scale)


def node_voltages(time, stages, edges, first, grid):
    """[(phase, [v1, v2, v3])] at each grid phase, in the unkicked cycle before the first kick."""
    start, stop = edges[first - 1], edges[first]
    return [(float(phase), [float(np.interp(start + phase * (stop - start), time, wave)) for wave in stages])
            for phase in grid]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def ring_probe(netlist_text):
    """fujor_ring as fujor_ring_probe, with its three stage nodes as extra ports."""
    match = re.search(r"(?ms)^\.subckt\s+fujor_ring\s+([^\n]*)\n(.*?)^\.ends[^\n]*$", netlist_text)
    if not match:
        raise NoiseError("the netlist holds no subcircuit fujor_ring")
    body = match[2]
    for node in range(1, NODES + 1):
        if not re.search(rf"(?m)^\S+(\s+\S+)*\s+stage{node}(\s|$)", body):
            raise NoiseError(f"fujor_ring has no node stage{node}")
    return f".subckt fujor_ring_probe {match[1].strip()} stage1 stage2 stage3\n{body}.ends fujor_ring_probe\n"


def tie_cells(band, vdd, bits=5):
    return "\n".join(f"Xtie{bit} 0 vdd band{bit} {'TIEHIx1_ASAP7_75t_R' if (band >> bit) & 1 else 'TIELOx1_ASAP7_75t_R'}"
                     for bit in range(bits))


def band_sources(band, vdd, bits=5):
    return "\n".join(f"Vband{bit}   code{bit}  0      {vdd * ((band >> bit) & 1):.6g}\n"
                     f"Rband{bit}   code{bit}  band{bit}  1k" for bit in range(bits))


def isf_deck(header, netlist, probe, vdd, band, vctrl, stop, kicks, data, label):
    return fill("isf.sp", header=header, netlist=netlist, probe=probe, band=band, label=label,
                vctrl=f"{vctrl:.6g}", bands=tie_cells(band, vdd), kicks=kicks or "* none",
                stop=f"{stop:.6g}", step=f"{ISF_STEP:.3g}", data=data)


def ring_noise_deck(header, netlist, probe, vdd, band, vctrl, points, upper, stem):
    """At each point the held stage voltages, a capacitance run and two noise
    runs per stage node, the second at the upper frequencies."""
    lines = []
    for index, (_, voltages) in enumerate(points):
        for node, voltage in enumerate(voltages, 1):
            lines.append(f"alter vheld{node} dc = {voltage:.6g}")
        lines.append("alter vctrl acmag = 0")
        for node in range(1, NODES + 1):
            lines += [f"alter vheld{node} acmag = 1", f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                      f"print i(vhold{node})", f"alter vheld{node} acmag = 0", "destroy all"]
        lines.append("alter vctrl acmag = 1")

        # The spectra are the plot before the integrated one. The second run
        # gives the noise at the harmonics of the carrier, which folds down
        # through the harmonics of the sensitivity.
        for node in range(1, NODES + 1):
            lines += [f"noise v(sense{node}) vctrl dec 1 {NOISE_LOW:g} {NOISE_HIGH:g} 1",
                      "setplot previous", f"write {stem}_{index}_{node}.raw", "destroy all",
                      f"noise v(sense{node}) vctrl lin {len(upper)} {upper[0]:.9g} {upper[-1]:.9g} 1",
                      "setplot previous", f"write {stem}_{index}_{node}_h.raw", "destroy all"]
    return fill("ring_noise.sp", header=header, netlist=netlist, probe=probe, band=band,
                vctrl=f"{vctrl:.6g}", bands=band_sources(band, vdd), points="\n".join(lines))


def pump_state_deck(header, netlist, vdd, vmid, title, analysis, reference=None, divider=None, hold=None,
                    nodeset=""):
    return fill("pump_state.sp", header=header, netlist=netlist, title=title, vmid=f"{vmid:.6g}",
                reference=reference or f"{vdd}", divider=divider or f"{vdd}", hold=hold or f"{vdd}",
                nodeset=nodeset or "* no nodeset", analysis="\n".join(analysis))


def off_deck(header, netlist, vdd, vmid, data):
    """Hold released with no edge, so the PFD idles with both outputs low."""
    hold = f"pwl(0 0 {OFF_RELEASE:.4g} 0 {OFF_RELEASE + BUFFER_EDGE:.4g} {vdd})"
    return pump_state_deck(header, netlist, vdd, vmid, "PFD idle", [
        f"tran 2p {OFF_STOP:.4g} 0 2p", "set filetype=ascii", f"write {data} all"], hold=hold)


def state_noise_deck(header, netlist, vdd, vmid, state, nodeset, data):
    sources = {"up": {"reference": "0"}, "dn": {"divider": "0"}, "off": {}}[state]
    return pump_state_deck(header, netlist, vdd, vmid, f"noise into vcp, PFD {state}", [
        "set filetype=ascii", "op", "print v(up) v(dn)",
        f"noise v(sense) vfix dec 1 {NOISE_LOW:g} {NOISE_HIGH:g} 1", "setplot previous", f"write {data}"],
        nodeset=nodeset, **sources)


def buffer_sweep_deck(header, netlist, vdd, data):
    """A falling input edge, so the output rises as the PFD's reference does."""
    edge = f"pwl(0 {vdd} 0.2n {vdd} {0.2e-9 + BUFFER_EDGE:.4g} 0)"
    return fill("buffer_noise.sp", header=header, netlist=netlist, title="trip point and edge", reference=edge,
                analysis="\n".join([f"tran 1p {BUFFER_STOP:.4g} 0 1p", "set wr_singlescale",
                                    f"wrdata {data}_edge.txt v(ref)",
                                    f"dc vref 0 {vdd} {TRIP_STEP:g}", f"wrdata {data}_dc.txt v(ref)"]))


def buffer_noise_deck(header, netlist, trip, data):
    return fill("buffer_noise.sp", header=header, netlist=netlist, title="noise at its trip point",
                reference=f"dc {trip:.6g} ac 1",
                analysis="\n".join(["set filetype=ascii",
                                    f"noise v(ref) vref dec 10 {BUFFER_BAND[0]:g} {BUFFER_BAND[1]:g} 1",
                                    "setplot previous", f"write {data}"]))


# ----------------------------------------------------------------------------
# Pieces of the measurement
# ----------------------------------------------------------------------------

def printed_all(output, name):
    """Every value that ngspice printed as 'name = value', complex ones as (re, im)."""
    found = []
    for real, imaginary in re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)(?:,\s*([-+0-9.eE]+))?",
                                       output):
        found.append((float(real), float(imaginary or 0.0)))
    return found


def node_capacitance(output, count):
    """Mean capacitance of each stage node from the imaginary part of its held current."""
    values = []
    for node in range(1, NODES + 1):
        currents = printed_all(output, f"i(vhold{node})")
        if len(currents) != count:
            raise NoiseError(f"i(vhold{node}) printed {len(currents)} times, {count} expected")
        values.append(float(np.mean([abs(im) for _, im in currents]) / (2 * math.pi * CAP_FREQUENCY)))
    return values


def ring_sources(folder, stem, points, upper):
    """Noise of every ring and bias device into each stage node at each phase.

    Returns {device: [(node, phase, white, flicker), ...]} with the densities
    in A^2/Hz at noise_frequencies() and then at the upper frequencies."""
    sources = {}
    for index, (phase, _) in enumerate(points):
        for node in range(1, NODES + 1):
            low = device_noise(read_raw(folder / f"{stem}_{index}_{node}.raw"), RING_BLOCKS)
            high = device_noise(read_raw(folder / f"{stem}_{index}_{node}_h.raw"), RING_BLOCKS, upper)
            for device in low.keys() | high.keys():
                if device not in low or device not in high:
                    raise NoiseError(f"{device} is missing from one of the noise runs")
                white = low[device][0] + high[device][0]
                flicker = low[device][1] + high[device][1]
                sources.setdefault(device, []).append((node, phase, white, flicker))
    return sources


def trip_point(vin, vout, vdd):
    """Input at which the inverter output crosses vdd/2, falling."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    below = np.nonzero(vout < vdd / 2)[0]
    if not len(below) or below[0] == 0 or vout[0] < vdd / 2:
        raise NoiseError("the reference inverter never crosses half the supply")
    k = below[0]
    return float(vin[k - 1] + (vdd / 2 - vout[k - 1]) * (vin[k] - vin[k - 1]) / (vout[k] - vout[k - 1]))


def edge_slope(time, wave, vdd):
    """dv/dt at the first rising crossing of vdd/2, from the two samples around it."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    above = wave > vdd / 2
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if not len(index):
        raise NoiseError("the reference inverter output never rises through half the supply")
    k = index[0]
    return float((wave[k + 1] - wave[k]) / (time[k + 1] - time[k]))


def buffer_density(vectors, blocks=BUFFER_BLOCKS):
    """Variance in V^2 of the inverter's own white noise at its output, and its
    flicker density in V^2/Hz at noise_frequencies()."""
    frequency = vectors.get("frequency")
    if frequency is None or len(frequency) < 10:
        raise NoiseError("the buffer noise run holds too few frequencies")
    white, flicker = np.zeros(len(frequency)), np.zeros(len(frequency))
    for name in device_vectors(vectors, blocks).values():
        white += vectors[name] ** 2
        if f"{name}_1overf" in vectors:
            flicker += vectors[f"{name}_1overf"] ** 2
    white -= flicker
    if not np.any(white > 0):
        raise NoiseError("no device of the reference inverter in the noise run")
    variance = float(np.sum(np.diff(frequency) * (white[1:] + white[:-1]) / 2))
    points = np.log10(noise_frequencies())
    if points[0] < np.log10(frequency[0]) or points[-1] > np.log10(frequency[-1]):
        raise NoiseError("the buffer noise run does not span the noise frequencies")
    density = 10 ** np.interp(points, np.log10(frequency), np.log10(np.maximum(flicker, 1e-300)))
    return variance, [float(value) for value in density]


def last_nodeset(path):
    """A .nodeset line for every node voltage at the end of an ASCII raw file."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    head, _, values = text.partition("\nValues:\n")
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t(\w+)$", head)
    numbers = values.split()
    width = len(names) + 1
    if not names or len(numbers) < width or len(numbers) % width:
        raise NoiseError(f"{path} is not a whole ASCII raw file")
    lines = []
    for (name, kind), value in zip(names[1:], numbers[-width + 2:]):
        if kind == "voltage" and "#" not in name:
            node = re.sub(r"^v\((.*)\)$", r"\1", name)
            lines.append(f".nodeset v({node})={float(value)}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

KICK_RUNS = (("isf_zero", 0.0), ("isf_single", KICK_CHARGE), ("isf_double", 2 * KICK_CHARGE))


def kick_schedule(folder, plan, vdd):
    """First kicked cycle, kick times and stop time from the plan run's ck edges."""
    time, ck, *_ = read_columns(folder / "isf_plan.txt", 5)
    edges = crossings(time, ck, vdd / 2)
    first = int(np.searchsorted(edges, LEAD_IN))
    if len(edges) - first < PLAN_EDGES or first < 2:
        raise NoiseError(f"the ring gave {len(edges) - first} ck edges after the lead-in, {PLAN_EDGES} needed")

    # The divider load repeats every third cycle, so the period is taken over six.
    period = float(np.mean(np.diff(edges[-7:])))
    later = first + len(plan) * KICK_GAP + TAIL_CYCLES + 2 - len(edges)
    predicted = np.concatenate((edges, edges[-1] + period * np.arange(1, later + 1)))
    times = kick_times(predicted, plan, first)
    return first, times, predicted[first + len(plan) * KICK_GAP] + TAIL_CYCLES * period


def kick_figures(folder, plan, first, times, stop, vdd):
    """Sensitivity of every kick from the three kick runs, with the bias points."""
    edges = {}
    for name, _ in KICK_RUNS:
        time, ck, *stages = read_columns(folder / f"{name}.txt", 5)
        if time[-1] < stop * (1 - 1e-5):
            raise NoiseError(f"{name} ends at {time[-1]:.4g} s, before {stop:.4g} s")
        edges[name] = crossings(time, ck, vdd / 2)
        if name == "isf_zero":
            reference = (time, stages)

    # sensitivity per unit charge on the planned phases
    grid = np.array(sorted({phase for _, phase, _ in plan}))
    signs = np.array([sign for _, _, sign in plan])
    sensitivity, largest = {}, 0.0
    for name, charge in KICK_RUNS[1:]:
        shifts, period = phase_shifts(edges["isf_zero"], edges[name], first, len(plan))
        phases = kick_phases(times, edges[name], first)
        sensitivity[name] = on_grid(plan, phases, shifts / (signs * charge), grid)
        largest = max(largest, float(np.max(np.abs(shifts))))
        if name == "isf_single":
            kicks = [[node, float(phase), float(shift / (sign * charge))]
                     for (node, _, sign), phase, shift in zip(plan, phases, shifts)]

    time, stages = reference
    return {
        "kick_charge": KICK_CHARGE,
        "period": period,
        "kicks": kicks,
        "shift_max_rad": largest,
        "linearity_pct": linearity_pct(sensitivity["isf_single"], sensitivity["isf_double"]),
        "rms_ratio": float(np.sqrt(np.mean(sensitivity["isf_double"] ** 2) / np.mean(sensitivity["isf_single"] ** 2))),
        "swing": [float(np.ptp(wave[time > LEAD_IN])) for wave in stages],
    }, node_voltages(time, stages, edges["isf_zero"], first, grid)


def ring_isf(pool, simulate, folder, header, netlist, probe, vdd, band, vctrl, frequency):
    """Phase shift per unit charge of every kick, and the bias points."""
    plan = kick_plan()

    # A short run places the kicks on the settled ring's ck edges.
    stop = LEAD_IN + PLAN_CYCLES / frequency
    simulate(folder, "isf_plan", isf_deck(header, netlist, probe, vdd, band, vctrl, stop, "", "isf_plan.txt",
                                         "placing the kicks"))
    first, times, stop = kick_schedule(folder, plan, vdd)

    # The unkicked run carries sources of zero charge, so all three runs break
    # their steps at the same times.
    jobs = [pool.submit(simulate, folder, name, isf_deck(header, netlist, probe, vdd, band, vctrl, stop,
                                                         kick_sources(times, plan, charge), f"{name}.txt",
                                                         f"kick charge {charge * 1e15:g} fC"))
            for name, charge in KICK_RUNS]
    for job in jobs:
        job.result()
    return kick_figures(folder, plan, first, times, stop, vdd)


def ring_noise(simulate, folder, header, netlist, probe, vdd, band, vctrl, points, carrier):
    upper = harmonics(carrier)
    output = simulate(folder, "ring_noise", ring_noise_deck(header, netlist, probe, vdd, band, vctrl, points, upper,
                                                            "ring_noise"))
    sources = ring_sources(folder, "ring_noise", points, upper)
    return {
        "capacitance": node_capacitance(output, len(points)),
        "frequencies": noise_frequencies() + upper,
        "sources": {device: [list(row) for row in rows] for device, rows in sources.items()},
    }


def pump_noise(pool, simulate, folder, header, netlist, vdd, vmid, nodesets):
    """White and flicker of the pump and bias, and of the PFD, into vcp in each PFD state."""
    simulate(folder, "noise_off_state", off_deck(header, netlist, vdd, vmid, "noise_off_state.raw"))
    nodesets = dict(nodesets, off=last_nodeset(folder / "noise_off_state.raw"))
    jobs = {state: pool.submit(simulate, folder, f"noise_{state}",
                               state_noise_deck(header, netlist, vdd, vmid, state, nodesets[state],
                                                f"noise_{state}.raw"))
            for state in ("up", "dn", "off")}
    states = {}
    for state, job in jobs.items():
        output = job.result()
        up, dn = (printed_all(output, name) for name in ("v(up)", "v(dn)"))
        if len(up) != 1 or len(dn) != 1:
            raise NoiseError(f"the {state} noise run printed no PFD state")
        expected = {"up": (1, 0), "dn": (0, 1), "off": (0, 0)}[state]
        if (up[0][0] > vdd / 2, dn[0][0] > vdd / 2) != tuple(map(bool, expected)):
            raise NoiseError(f"the {state} noise run lost its PFD state (up {up[0][0]:.3f} V, dn {dn[0][0]:.3f} V)")
        vectors = read_raw(folder / f"noise_{state}.raw")
        states[state] = {}
        for group, blocks in PUMP_BLOCKS.items():
            found = device_noise(vectors, blocks).values()
            states[state][group] = [[float(sum(values)) for values in zip(*(white for white, _ in found))],
                                    [float(sum(values)) for values in zip(*(flicker for _, flicker in found))]]
    return states


def buffer_noise(simulate, folder, header, netlist, vdd):
    simulate(folder, "buffer_sweep", buffer_sweep_deck(header, netlist, vdd, "buffer"))
    vin, vout = read_columns(folder / "buffer_dc.txt", 2)
    trip = trip_point(vin, vout, vdd)
    time, wave = read_columns(folder / "buffer_edge.txt", 2)
    slope = edge_slope(time, wave, vdd)
    simulate(folder, "buffer_noise", buffer_noise_deck(header, netlist, trip, "buffer_noise.raw"))
    variance, flicker = buffer_density(read_raw(folder / "buffer_noise.raw"))
    return {"trip": trip, "slope": slope, "variance": variance, "flicker": flicker}


def measure(pool, simulate, folder, header, netlist, vdd, vmid, band, vctrl, frequency, nodesets):
    """Noise figures of the ring at band and vctrl, and of the pump, PFD and reference inverter."""
    folder = Path(folder)
    probe = folder / "fujor_ring_probe.spice"
    probe.write_text(ring_probe(Path(netlist).read_text()))
    pump = pump_noise(pool, simulate, folder, header, netlist, vdd, vmid, nodesets)
    pump["edges"] = noise_pfd.measure(pool, simulate, folder, header, netlist, vdd, vmid, read_raw, buffer_density)
    isf, points = ring_isf(pool, simulate, folder, header, netlist, probe, vdd, band, vctrl, frequency)
    ring = ring_noise(simulate, folder, header, netlist, probe, vdd, band, vctrl, points, 1 / isf["period"])
    buffer = buffer_noise(simulate, folder, header, netlist, vdd)
    return {
        "frequencies": noise_frequencies(),
        "band": band,
        "vctrl": vctrl,
        "frequency": 1 / isf["period"],
        "isf": isf,
        "ring": ring,
        "pump": pump,
        "buffer": buffer,
    }
