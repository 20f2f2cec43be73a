# ----------------------------------------------------------------------------
# noise_pfd.py    PFD edge timing noise at one corner
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import decks  # noqa: E402
import waves  # noqa: E402
from waves import crossings  # noqa: E402

DECKS = Path(__file__).resolve().parent / "noise"

# edge run, one rising edge of ref and div together each cycle
PERIOD      = 4e-9
FIRST_EDGE  = 1e-9
CYCLES      = 3
EDGE        = 20e-12
GRID_STEP   = 10e-12
GRID_BEFORE = 20e-12
GRID_AFTER  = 200e-12
GRID_FALL   = (20e-12, 60e-12)
STEP_CAP    = 100e-12

# trip sweeps and noise
SWEEP_STEP  = 1e-3
NOISE_BAND  = (1e3, 1e12)
BLOCKS      = ("xpfd",)

PORTS = ("ref", "div", "rst", "up", "upb", "dn", "dnb")

# Each side is one flip-flop. Its edge reaches the pump in two stages: the
# clocked stack (set) or the reset device (reset) moves the inverted output
# against its keeper, and the output inverter (rise, fall) follows. The free
# nodes are those that the stage moves. Every other node of fujor_pfd is
# held at its value in the edge run.
SIDES = {
    "up": {"input": "ref", "inverted": "upb", "output": "up", "stack": "um", "keeper": "uk"},
    "dn": {"input": "div", "inverted": "dnb", "output": "dn", "stack": "dm", "keeper": "dk"},
}

# stage: (swept node, output node, free nodes, output direction)
STAGES = {
    "set":   ("input",    "inverted", ("inverted", "stack", "keeper"), "falling"),
    "rise":  ("inverted", "output",   ("output",),                     "rising"),
    "reset": ("rsb",      "inverted", ("inverted", "stack", "keeper"), "rising"),
    "fall":  ("inverted", "output",   ("output",),                     "falling"),
}


class EdgeError(ValueError):
    pass


def fill(name, **values):
    return decks.fill(DECKS / name, EdgeError, **values)


def node(side, role):
    """Net of a role on one side; rsb and the ports stand for themselves."""
    return SIDES[side].get(role, role)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def pfd_probe(netlist_text):
    """fujor_pfd as fujor_pfd_probe with every internal node as an extra port,
    and the node list in port order."""
    match = re.search(r"(?ms)^\.subckt\s+fujor_pfd\s+([^\n]*)\n(.*?)^\.ends[^\n]*$", netlist_text)
    if not match:
        raise EdgeError("the netlist holds no subcircuit fujor_pfd")
    ports = match[1].split()
    if ports[:len(PORTS)] != list(PORTS) or ports[len(PORTS):] != ["vdd", "vss"]:
        raise EdgeError(f"fujor_pfd has ports {ports}, expected {list(PORTS) + ['vdd', 'vss']}")
    inner = set()
    for line in match[2].splitlines():
        words = line.split()
        if not words or words[0][0] in "*+.":
            continue
        if words[0][0] in "Nn":
            inner.update(words[1:5])
        elif words[0][0] in "CcRr":
            inner.update(words[1:3])
    inner = sorted(inner - set(ports))
    needed = {SIDES[side][role] for side in SIDES for role in ("stack", "keeper")} | {"rsb"}
    if not needed <= set(inner):
        raise EdgeError(f"fujor_pfd lacks the nodes {sorted(needed - set(inner))}")
    text = f".subckt fujor_pfd_probe {match[1].strip()} {' '.join(inner)}\n{match[2]}.ends fujor_pfd_probe\n"
    return text, list(PORTS) + inner


def instance(nodes, nets=None):
    nets = nets or {}
    pins = list(PORTS) + ["vdd", "0"] + nodes[len(PORTS):]
    return f"Xpfd     {' '.join(nets.get(pin, pin) for pin in pins)}  fujor_pfd_probe"


# ----------------------------------------------------------------------------
# Edge run
# ----------------------------------------------------------------------------

def pwl(points):
    pairs = [f"{time:.9g} {value:.6g}" for time, value in points]
    return "pwl(\n+ " + "\n+ ".join("  ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)) + "\n+ )"


def edge_grid(edges):
    """Forced time points around each rising and falling edge.

    The pulsed pump runs stop on a collapsing step when a long step spans an
    edge, so the source carries extra points there."""
    times = []
    for edge in edges:
        times += list(np.arange(edge - GRID_BEFORE, edge + GRID_AFTER, GRID_STEP))
        fall = edge + PERIOD / 2
        times += list(np.arange(fall - GRID_FALL[0], fall + GRID_FALL[1], 2 * GRID_STEP))
    return times


def inverted_clock(edges, vdd, grid=()):
    """Source for a kit inverter whose output rises at each edge."""
    points = [(0.0, vdd)]
    for edge in edges:
        points += [(edge - EDGE / 2, vdd), (edge + EDGE / 2, 0.0),
                   (edge + PERIOD / 2 - EDGE / 2, 0.0), (edge + PERIOD / 2 + EDGE / 2, vdd)]
    times, values = np.array(points).T
    extra = [time for time in grid if np.min(np.abs(times - time)) > EDGE / 4]
    return pwl(sorted(points + [(time, float(np.interp(time, times, values))) for time in extra]))


def edges_deck(header, netlist, probe, nodes, vdd, vmid, data):
    edges = [FIRST_EDGE + index * PERIOD for index in range(CYCLES)]
    return fill("pfd_edges.sp", header=header, netlist=netlist, probe=probe, pfd=instance(nodes, {"rst": "hold"}),
                reference=inverted_clock(edges, vdd, edge_grid(edges)), divider=inverted_clock(edges, vdd),
                vmid=f"{vmid:.6g}", stop=f"{stop_time():.9g}", step=f"{STEP_CAP:.3g}", data=data,
                nodes=" ".join(f"v({name if name != 'rst' else 'hold'})" for name in nodes))


def stop_time():
    return FIRST_EDGE + CYCLES * PERIOD


def read_edges(path, nodes):
    """{node: wave} and time of the edge run, cut to its last cycle."""
    time, *columns = waves.read_columns(path, len(nodes) + 1, error=EdgeError)
    if time[-1] < stop_time() * (1 - 1e-5):
        raise EdgeError(f"{path} ends at {time[-1]:.4g} s, before {stop_time():.4g} s")
    start = FIRST_EDGE + (CYCLES - 1) * PERIOD - PERIOD / 4
    keep = time >= start
    return time[keep], {name: column[keep] for name, column in zip(nodes, columns)}


def crossing(time, wave, level, direction):
    """Time and slope of the first crossing of level in the given direction."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    found = crossings(time, wave, level, rising=direction == "rising")
    if not len(found):
        raise EdgeError(f"no {direction} crossing of {level:.4g} V")
    k = int(np.searchsorted(time, found[0]))
    slope = (wave[k] - wave[k - 1]) / (time[k] - time[k - 1])
    if (slope > 0) != (direction == "rising"):
        raise EdgeError(f"the {direction} crossing at {found[0]:.4g} s has slope {slope:.3g} V/s")
    return float(found[0]), float(slope)


def held_values(time, voltages, at):
    return {name: float(np.interp(at, time, wave)) for name, wave in voltages.items()}


# ----------------------------------------------------------------------------
# Held stage decks
# ----------------------------------------------------------------------------

def held_sources(values, free, swept):
    lines = []
    for name, value in values.items():
        if name in free:
            continue
        if name == swept:
            lines.append(f"{'Vsweep':<14} {name:<6} 0  dc {value:.6g} ac 1")
        else:
            lines.append(f"{'Vheld_' + name:<14} {name:<6} 0  dc {value:.6g}")
    return "\n".join(lines)


def stage_deck(header, netlist, probe, nodes, vmid, title, values, free, swept, analysis):
    return fill("pfd_trip.sp", header=header, netlist=netlist, probe=probe, pfd=instance(nodes), title=title,
                vmid=f"{vmid:.6g}", held=held_sources(values, free, swept), analysis="\n".join(analysis))


def sweep_analysis(output, vdd, data):
    return [f"dc Vsweep 0 {vdd:.6g} {SWEEP_STEP:g}", "set wr_singlescale", f"wrdata {data} v({output})"]


def noise_analysis(output, data):
    return ["op", f"print v({output})",
            f"noise v({output}) Vsweep dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1",
            "setplot previous", f"write {data}"]


def trip(sweep, output, level):
    """Swept voltage at which the stage output crosses level, in whichever
    direction the sweep moves it."""
    sweep, output = np.asarray(sweep, float), np.asarray(output, float)
    if len(sweep) < 3 or np.any(np.diff(sweep) <= 0):
        raise EdgeError("the trip sweep is not a rising sweep")
    moving = "falling" if output[-1] < output[0] else "rising"
    found = crossings(sweep, output, level, rising=moving == "rising")
    if len(found) != 1:
        raise EdgeError(f"the stage output crosses {level:.4g} V {len(found)} times in its sweep, once expected")
    return float(found[0])


# ----------------------------------------------------------------------------
# Timing noise
# ----------------------------------------------------------------------------
# Trip-point method. The voltage noise of a stage output at its switching
# point, divided by the slope of that output in the edge run, is the timing
# noise that the stage adds. Charge kicks as on the ring would each need a
# reference cycle of their own, since a kick on either flip-flop moves the
# shared reset, and that costs far more than the bench may spend.
#
# White parts of the stages add in power. Flicker is slow against the pulse,
# so the stages of one side are added in amplitude, which bounds it from above.

def stage_timing(variance, flicker, slope):
    """White timing variance in s^2 and flicker timing density in s^2/Hz of one stage."""
    slope = abs(float(slope))
    if not np.isfinite(slope) or slope <= 0:
        raise EdgeError(f"edge slope of {slope} V/s")
    flicker = np.asarray(flicker, float)
    if variance < 0 or not np.isfinite(variance) or np.any(flicker < 0) or not np.all(np.isfinite(flicker)):
        raise EdgeError("stage noise is negative or not finite")
    return variance / slope ** 2, flicker / slope ** 2


def pulse_timing(stages):
    """Timing noise of the pulse-width difference up less dn.

    stages is {(side, stage): (white variance in s^2, flicker in s^2/Hz)}
    and must hold every stage of both sides."""
    missing = [(side, stage) for side in SIDES for stage in STAGES if (side, stage) not in stages]
    if missing:
        raise EdgeError(f"stages {missing} were not measured")
    variance, flicker = 0.0, 0.0
    for side in SIDES:
        amplitude = 0.0
        for stage in STAGES:
            white, slow = stages[(side, stage)]
            variance += white
            amplitude = amplitude + np.sqrt(np.asarray(slow, float))
        flicker = flicker + amplitude ** 2
    return float(variance), [float(value) for value in np.atleast_1d(flicker)]


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def stage_point(time, voltages, side, stage, vdd, trips):
    """Instant, level and slope of a stage output crossing in the edge run."""
    _, output, _, direction = STAGES[stage]
    net = node(side, output)
    level = vdd / 2 if output == "output" else trips[(side, "rise" if stage == "set" else "fall")]
    wave = voltages[net]
    start = 0
    if stage in ("reset", "fall"):
        earlier, _ = crossing(time, wave, level, STAGES["set" if stage == "reset" else "rise"][3])
        start = int(np.searchsorted(time, earlier))
    at, slope = crossing(time[start:], wave[start:], level, direction)
    return at, level, slope


def measure(pool, simulate, folder, header, netlist, vdd, vmid, read_raw, density):
    """Timing noise of the PFD edges into the pump at zero lag.

    read_raw and density are the noise bench's raw reader and its
    trip-point integral (white variance in V^2, flicker in V^2/Hz)."""
    folder = Path(folder)
    probe_text, nodes = pfd_probe(Path(netlist).read_text())
    probe = folder / "fujor_pfd_probe.spice"
    probe.write_text(probe_text)

    simulate(folder, "pfd_edges", edges_deck(header, netlist, probe, nodes, vdd, vmid, "pfd_edges.txt"))
    time, voltages = read_edges(folder / "pfd_edges.txt", nodes)

    # output inverters first, since their trips are the levels of the inverted outputs
    trips, points = {}, {}
    for group in (("rise", "fall"), ("set", "reset")):
        jobs = {}
        for side in SIDES:
            for stage in group:
                at, level, slope = stage_point(time, voltages, side, stage, vdd, trips)
                swept, output, free, _ = STAGES[stage]
                values = held_values(time, voltages, at)
                name = f"pfd_{side}_{stage}"
                points[(side, stage)] = {"time": at, "level": level, "slope": slope, "values": values}
                jobs[(side, stage)] = pool.submit(
                    simulate, folder, f"{name}_sweep",
                    stage_deck(header, netlist, probe, nodes, vmid, f"{side} {stage} sweep", values,
                               [node(side, role) for role in free], node(side, swept),
                               sweep_analysis(node(side, output), vdd, f"{name}_sweep.txt")))
        for (side, stage), job in jobs.items():
            job.result()
            sweep, wave = waves.read_columns(folder / f"pfd_{side}_{stage}_sweep.txt", 2, error=EdgeError)
            trips[(side, stage)] = trip(sweep, wave, points[(side, stage)]["level"])

    jobs = {}
    for (side, stage), point in points.items():
        swept, output, free, _ = STAGES[stage]
        values = dict(point["values"], **{node(side, swept): trips[(side, stage)]})
        name = f"pfd_{side}_{stage}"
        jobs[(side, stage)] = pool.submit(
            simulate, folder, f"{name}_noise",
            stage_deck(header, netlist, probe, nodes, vmid, f"{side} {stage} noise", values,
                       [node(side, role) for role in free], node(side, swept),
                       noise_analysis(node(side, output), f"{name}_noise.raw")))
    timing, stages = {}, []
    for (side, stage), job in jobs.items():
        output = job.result()
        point = points[(side, stage)]
        net = node(side, STAGES[stage][1])
        held = re.findall(rf"(?m)^\s*v\({net}\)\s*=\s*([-+0-9.eE]+)", output)
        if len(held) != 1 or abs(float(held[0]) - point["level"]) > 0.05 * vdd:
            raise EdgeError(f"the {side} {stage} operating point is not at its trip ({held} V, "
                            f"{point['level']:.4g} V expected)")
        variance, flicker = density(read_raw(folder / f"pfd_{side}_{stage}_noise.raw"), BLOCKS)
        timing[(side, stage)] = stage_timing(variance, flicker, point["slope"])
        stages.append({"side": side, "stage": stage, "time": point["time"], "level": point["level"],
                       "trip": trips[(side, stage)], "slope": point["slope"], "variance": variance,
                       "jitter": float(np.sqrt(timing[(side, stage)][0]))})
    variance, flicker = pulse_timing(timing)
    return {"variance": variance, "flicker": flicker, "stages": stages}
