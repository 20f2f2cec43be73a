# ----------------------------------------------------------------------------
# corner.py    loop figures at one corner from block figures
# ----------------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .events import ChargeCurve
from .loop import FREF, Filter, Loop, checked, crossover, phase_margin
from .spur import spur_run, worst_of
from .tuning import Tuning
from .window import WINDOW, chosen_band, window_margin

BAND_LOW  = 3.2e9
BAND_HIGH = 4.0e9
PM_STEP   = 0.005
SPUR_L    = 14
SPUR_K    = (3, 128)
NOMINAL   = (14, 128)

SCALARS = ("icp_up", "icp_down", "reset_delay", "divider_delay", "vmid", "cin")

# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    tuning:        Tuning
    charge:        ChargeCurve
    icp_up:        float
    icp_down:      float
    reset_delay:   float
    divider_delay: float
    vmid:          float
    cin:           float

    @property
    def icp(self):
        return (self.icp_up + self.icp_down) / 2


def check_figures(figures):
    """Figures from the block measurement, each present and sane."""
    if not isinstance(figures, dict):
        raise ValueError(f"block figures must be a dict, got {type(figures).__name__}")
    missing = [key for key in ("tuning", "charge_curve", *SCALARS) if key not in figures]
    if missing:
        raise ValueError(f"block figures lack {', '.join(missing)}")
    values = {key: checked(key, figures[key], positive=key != "divider_delay") for key in SCALARS}
    tuning = figures["tuning"]
    if not isinstance(tuning, Tuning):
        tuning = Tuning(tuning)
    charge = figures["charge_curve"]
    if not isinstance(charge, ChargeCurve):
        charge = ChargeCurve(charge)
    return Figures(tuning, charge, **values)


def read_figures(path):
    """Block figures from a TOML case file, its tuning from the named table beside it."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"block figures file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    table = data.pop("tuning_table", None)
    if table is None:
        raise ValueError(f"{path} names no tuning_table")
    data["tuning"] = Tuning.read(path.parent / table)
    return check_figures(data)


# ----------------------------------------------------------------------------
# Filter from the netlist
# ----------------------------------------------------------------------------
# The netlist carries each part as {value*rscale} or {value*cscale}, and the
# wire loads as {value*wirescale}. The nominal parts are read here and the
# corner's scales applied by Filter.scaled. The wire loads on vcp and vctrl
# are added to C2 and to the ring input; they follow neither scale.

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the value '{text}'")
    return float(match[1]) * _SUFFIX.get(match[2], 1.0)


def filter_from_netlist(text, cell="fujor_filter", wirescale=1.0):
    body = re.search(rf"(?ms)^\.subckt\s+{cell}\s+(.*?)^\.ends", text)
    if not body:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    lines = body[1].splitlines()
    ports = lines[0].split()
    if len(ports) < 3:
        raise ValueError(f"{cell} has ports {ports}, expected vcp vctrl vss")
    vcp, vctrl, ground = ports[:3]
    parts, wires = {}, {vcp: 0.0, vctrl: 0.0}
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].upper()
        match = re.fullmatch(r"\{([^*}]+)\*(rscale|cscale|wirescale)\}", words[3]) if len(words) > 3 else None
        if not match:
            raise ValueError(f"{cell}: cannot read '{line.strip()}'")
        value = _number(match[1])
        if match[2] == "wirescale":
            for node in words[1:3]:
                if node in wires:
                    wires[node] += value * wirescale
            continue
        parts[name] = (value, words[1], words[2], match[2])
    expected = {"R1": "rscale", "C1": "cscale", "C2": "cscale", "R3": "rscale", "C3": "cscale"}
    for name, scale in expected.items():
        if name not in parts:
            raise ValueError(f"{cell} has no {name}")
        if parts[name][3] != scale:
            raise ValueError(f"{cell}: {name} follows {parts[name][3]}, not {scale}")
    if parts["C2"][1:3] != (vcp, ground) or parts["R3"][1:3] != (vcp, vctrl):
        raise ValueError(f"{cell}: C2 or R3 is not where the loop model expects it")
    return Filter(parts["R1"][0], parts["C1"][0], parts["C2"][0] + wires[vcp], parts["R3"][0],
                  parts["C3"][0]), wires[vctrl]


def corner_filter(nominal, wire_cin, figures, rscale, cscale):
    """The corner's filter with the ring input and the vctrl wire load on C3."""
    scaled = nominal.scaled(rscale, cscale)
    return Filter(scaled.r1, scaled.c1, scaled.c2, scaled.r3, scaled.c3, figures.cin + wire_cin)


# ----------------------------------------------------------------------------
# Linear loop figures
# ----------------------------------------------------------------------------
# The divider delay adds to the PFD sampling delay of tref/2 in the margin.

@dataclass(frozen=True)
class Point:
    band:      int
    vctrl:     float
    frequency: float
    kvco:      float
    fc:        float
    margin:    float


def loop_at(figures, network, band, vctrl, kvco=None, fref=FREF):
    frequency = figures.tuning.frequency(band, vctrl)
    kvco = figures.tuning.slope(band, vctrl) if kvco is None else kvco
    return Loop(network, figures.icp, kvco, frequency / fref, fref, figures.reset_delay), frequency, kvco


def point(figures, network, band, vctrl, side=1, fref=FREF):
    kvco = figures.tuning.slope(band, vctrl, side)
    loop, frequency, kvco = loop_at(figures, network, band, vctrl, kvco, fref)
    fc = crossover(loop)
    margin = phase_margin(loop) - 360 * fc * figures.divider_delay
    return Point(band, vctrl, frequency, kvco, fc, margin)


def _grid(tuning, band, window):
    """vctrl points of one band: a fine grid, both sides of each table point, and
    the voltages where the band reaches the ends of the output range."""
    count = round((window[1] - window[0]) / PM_STEP)
    points = {(window[0] + i * (window[1] - window[0]) / count, 1) for i in range(count + 1)}
    for v in tuning.breakpoints(band):
        if window[0] <= v <= window[1]:
            points |= {(v, -1), (v, 1)}
    for edge in (BAND_LOW, BAND_HIGH):
        v = tuning.vctrl_for(band, edge)
        if window[0] <= v <= window[1]:
            points.add((v, 1))
    return sorted(points)


def bands_in_use(tuning, window=WINDOW):
    used = []
    for band in sorted(tuning.points):
        low, high = tuning.frequency(band, window[0]), tuning.frequency(band, window[1])
        if high >= BAND_LOW and low <= BAND_HIGH:
            used.append(band)
    return used


def worst_phase_margin(figures, network, window=WINDOW, fref=FREF):
    """Least margin over every band and vctrl in the window that gives 3.2 to 4.0 GHz."""
    worst = None
    for band in bands_in_use(figures.tuning, window):
        for vctrl, side in _grid(figures.tuning, band, window):
            frequency = figures.tuning.frequency(band, vctrl)
            if not BAND_LOW * (1 - 1e-9) <= frequency <= BAND_HIGH * (1 + 1e-9):
                continue
            found = point(figures, network, band, vctrl, side, fref)
            if worst is None or found.margin < worst.margin:
                worst = found
    if worst is None:
        raise ValueError("no band reaches 3.2 to 4.0 GHz inside the control window")
    return worst


def nominal_point(figures, network, L=NOMINAL[0], K=NOMINAL[1], fref=FREF):
    """Band and settled vctrl that the search gives for L + K/256, with fc and margin."""
    band = chosen_band(figures.tuning, L, K, figures.vmid, fref)
    vctrl = figures.tuning.vctrl_for(band, (L + K / 256) * fref)
    return point(figures, network, band, vctrl, 1, fref)


# ----------------------------------------------------------------------------
# Spurs
# ----------------------------------------------------------------------------

def spur_runs(figures, network, L=SPUR_L, ks=SPUR_K, dither_en=1, fref=FREF, **settings):
    """{K: SpurRun} at the band and vctrl that the search gives for each K."""
    runs = {}
    for K in ks:
        here = nominal_point(figures, network, L, K, fref)
        loop, _, _ = loop_at(figures, network, here.band, here.vctrl, here.kvco, fref)
        runs[K] = spur_run(loop, figures.charge, L, K, dither_en, vctrl=here.vctrl, **settings)
    return runs


def worst_spur_of(runs):
    return worst_of(run.spur for run in runs.values())


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

def worst_window(figures, fref=FREF, step=1):
    return window_margin(figures.tuning, figures.vmid, fref, step)

