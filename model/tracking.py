# ----------------------------------------------------------------------------
# tracking.py    trim tracking and the phase hits of its steps
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from .loop import Loop, checked, closed_loop_state_space, open_loop, slowest_time_constant
from .noise import HIGH, LOW, jitter_seconds
from .tuning import Tuning

TRIM_CODES = 128
MID_CODE   = 64

# Window detector trip points (lo asserted below, hi asserted above) in V: the
# widest of the detector's nominal copy over tt, ss and ff and their five
# temperature and supply extremes, 0.22999 and 0.41765 V, each moved outwards
# by the largest 3-sigma offset over 16 seeds, 8.158 mV at ss (window bench,
# schematic, pre-layout). The tracking bench and its rows take them from here
# alone.
DETECTOR_OFFSET = 8.158e-3
THRESHOLDS      = (0.22999 - DETECTOR_OFFSET, 0.41765 + DETECTOR_OFFSET)

# Fixed-branch filter time constant with hold low (design value)
FILTER_TAU = 2e-6

# The step rates come from the tracker's own parameters, so that the jitter
# term follows the logic.
TRACKER    = Path(__file__).resolve().parents[1] / "rtl" / "fujor_tracker.sv"
RATE_NAMES = {"fast": "FAST_INTERVAL", "slow": "SLOW_INTERVAL"}

# Step patterns of a train: one way, as while a drift is followed at the top
# rate, and back and forth between two codes. The tracker can give only the
# first at its fast rate, because a reversal needs vctrl to cross from one
# threshold to the other, about 70 steps of vctrl away.
PATTERNS = {"ramp": (1,), "alternate": (1, -1)}
TRACKED  = "ramp"


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def step_intervals(path=TRACKER):
    """{"fast": cycles, "slow": cycles} between steps, from the tracker's parameters."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"tracker source {path} does not exist")
    text = path.read_text()
    found = {}
    for rate, name in RATE_NAMES.items():
        values = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if len(values) != 1 or int(values[0]) < 1:
            raise ValueError(f"{path}: one whole-number parameter {name} is needed, found {values}")
        found[rate] = int(values[0])
    if found["fast"] > found["slow"]:
        raise ValueError(f"{path}: the fast interval ({found['fast']}) is longer than the slow one ({found['slow']})")
    return found


def fixed_branch_tau(netlist, rscale=1.0, cscale=1.0):
    """Rfilter times Cfilter of fujor_ring, scaled to the corner. The diode
    that drives Rfilter is a few tens of kOhm against its megohm, so the
    product is the branch's time constant with hold low."""
    text = Path(netlist).read_text() if isinstance(netlist, Path) else str(netlist)
    body = re.search(r"(?ims)^\.subckt\s+fujor_ring\b(.*?)^\.ends", text)
    if not body:
        raise ValueError("the netlist holds no fujor_ring")
    values = {}
    for name in ("Rfilter", "Cfilter"):
        line = re.findall(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{?([0-9.eE+-]+)(meg|[munpfk])?\*?(rscale|cscale)?\}}?",
                          body[1])
        if len(line) != 1:
            raise ValueError(f"fujor_ring holds {len(line)} lines for {name}, one expected")
        number, unit, scale = line[0]
        factor = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}.get(unit.lower(), 1.0)
        values[name] = float(number) * factor * {"rscale": rscale, "cscale": cscale}.get(scale, 1.0)
    return values["Rfilter"] * values["Cfilter"]


# ----------------------------------------------------------------------------
# Trim table
# ----------------------------------------------------------------------------

class TrimTable:
    """Ring frequency against trim code and vctrl at one band, kept as the
    ratio to mid-code. Linear between measured codes and between vctrl
    points, and held at the end points outside the vctrl span."""

    def __init__(self, rows):
        if not isinstance(rows, dict) or not rows:
            raise ValueError("the trim table needs rows of at least one code")
        codes = sorted(rows)
        for code in codes:
            if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < TRIM_CODES:
                raise ValueError(f"trim code {code!r} is not a code from 0 to {TRIM_CODES - 1}")
        for needed in (0, MID_CODE, TRIM_CODES - 1):
            if needed not in rows:
                raise ValueError(f"the trim table has no rows for code {needed}")
        table = {}
        for code in codes:
            try:
                pairs = sorted((float(v), float(f)) for v, f in rows[code])
            except (TypeError, ValueError):
                raise ValueError(f"trim code {code}: rows must be (vctrl, frequency) pairs") from None
            if not all(math.isfinite(v) and math.isfinite(f) and f > 0 for v, f in pairs):
                raise ValueError(f"trim code {code}: a point is not a finite positive frequency")
            table[code] = pairs
        levels = [v for v, _ in table[MID_CODE]]
        if len(levels) < 2 or len(set(levels)) != len(levels):
            raise ValueError(f"the trim table needs two or more distinct vctrl points, got {levels}")
        for code, pairs in table.items():
            if [v for v, _ in pairs] != levels:
                raise ValueError(f"trim code {code} is measured at {[v for v, _ in pairs]} V, not at {levels}")
        self.rows = table
        self.codes, self.levels = np.array(codes), np.array(levels)
        self.ratios = np.array([[f / mid for (_, f), (_, mid) in zip(table[code], table[MID_CODE])]
                                for code in codes])
        falling = [(int(low), int(high)) for low, high, a, b in zip(codes, codes[1:], self.ratios, self.ratios[1:])
                   if np.any(b <= a)]
        if falling:
            raise ValueError(f"the ring does not speed up from trim code {falling[0][0]} to {falling[0][1]}")

    def ratio(self, code, vctrl):
        """Frequency at code over that at mid-code, both at vctrl."""
        if not 0 <= code <= TRIM_CODES - 1:
            raise ValueError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
        at_levels = [np.interp(code, self.codes, column) for column in self.ratios.T]
        return float(np.interp(vctrl, self.levels, at_levels))

    def step_pct(self, vctrl, code=MID_CODE):
        """Frequency step of one code up from code, in percent."""
        return (self.ratio(code + 1, vctrl) / self.ratio(code, vctrl) - 1) * 100

    def range_pct(self, vctrl):
        """Frequency at the lowest and highest code against mid-code, in percent."""
        return ((self.ratio(0, vctrl) - 1) * 100, (self.ratio(TRIM_CODES - 1, vctrl) - 1) * 100)


# ----------------------------------------------------------------------------
# Tracking
# ----------------------------------------------------------------------------
# In lock the loop holds the frequency, so a trim code moves vctrl to where
# the band at that code gives it. The trim steps up while vctrl is above the
# upper threshold and down while it is below the lower one, and stops inside
# them or at an end. Stopping at the threshold that was crossed is the worst
# place that the detector's hysteresis allows, since its release point lies
# further inside.

def locked_vctrl(tuning, trim, band, frequency, code, iterations=50):
    """vctrl at which the band at the trim code gives the frequency."""
    vctrl = tuning.vctrl_for(band, frequency)
    for _ in range(iterations):
        following = tuning.vctrl_for(band, frequency / trim.ratio(code, vctrl))
        if abs(following - vctrl) < 1e-9:
            return following
        vctrl = following
    raise ValueError(f"band {band} at trim code {code}: vctrl does not converge for {frequency:.6g} Hz")


@dataclass(frozen=True)
class Tracked:
    code:   int
    vctrl:  float
    steps:  int


def track(tuning, trim, band, frequency, code, thresholds=THRESHOLDS):
    """Code and vctrl where tracking from code stops."""
    if not isinstance(tuning, Tuning) or not isinstance(trim, TrimTable):
        raise ValueError("tracking needs a Tuning and a TrimTable")
    low, high = thresholds
    if not low < high:
        raise ValueError(f"thresholds {thresholds} do not rise")
    vctrl, steps = locked_vctrl(tuning, trim, band, frequency, code), 0
    for _ in range(TRIM_CODES):
        if vctrl > high and code < TRIM_CODES - 1:
            code += 1
        elif vctrl < low and code > 0:
            code -= 1
        else:
            break
        steps += 1
        vctrl = locked_vctrl(tuning, trim, band, frequency, code)
    return Tracked(code, vctrl, steps)


def end_distance(code):
    return min(code, TRIM_CODES - 1 - code)


# ----------------------------------------------------------------------------
# Trim step in lock
# ----------------------------------------------------------------------------
# A trim step moves the oscillator by step_hz through the fixed branch's
# first-order filter. The loop's state space gains that lag as one state,
# whose output adds to the divider's phase rate. The error is the divider
# edge less the reference edge in seconds at the PFD, so a faster oscillator
# gives a negative error.

def trim_step_error(loop, step_hz, tau, cycles):
    """Error at the PFD at each of cycles reference edges after the step."""
    if not isinstance(loop, Loop):
        raise ValueError(f"loop must be a Loop, got {loop!r}")
    step_hz = checked("step_hz", step_hz, signed=True)
    tau = checked("tau", tau, positive=True)
    cycles = int(checked("cycles", cycles, positive=True))
    a, _ = closed_loop_state_space(loop)
    size = len(a)

    # states: loop, lagged frequency offset, constant input
    generator = np.zeros((size + 2, size + 2))
    generator[:size, :size] = a
    generator[3, size] = loop.tref / loop.n
    generator[size, size] = -1 / tau
    generator[size, size + 1] = step_hz / tau
    advance = expm(generator * loop.tref)
    state = np.zeros(size + 2)
    state[size + 1] = 1.0
    errors = np.empty(cycles)
    for index in range(cycles):
        errors[index] = -state[3]
        state = advance @ state
    return errors


def peak_error(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("the errors must be a non-empty row of finite numbers")
    return float(errors[np.argmax(np.abs(errors))])


def trim_step_peak(loop, step_hz, tau):
    """Peak error of a trim step, over six time constants of the slower of
    the filter and the loop's slowest mode."""
    span = 6 * max(tau, slowest_time_constant(loop))
    return peak_error(trim_step_error(loop, step_hz, tau, int(math.ceil(span / loop.tref))))


# ----------------------------------------------------------------------------
# Step trains
# ----------------------------------------------------------------------------
# A train repeats its pattern of signed steps every interval. Its frequency
# offset, less the mean slope of a one-way train, is periodic, and each line
# reaches the output through the filter's lag and the loop's high pass
# 1/(1 + G). The lines from low to high give the phase variance.

def train_variance(loop, step_hz, tau, interval, pattern, low=LOW, high=HIGH):
    """Output phase variance in rad^2 of a train of steps, from low to high."""
    if not isinstance(loop, Loop):
        raise ValueError(f"loop must be a Loop, got {loop!r}")
    step_hz = checked("step_hz", step_hz, signed=True)
    tau = checked("tau", tau, positive=True)
    interval = checked("interval", interval, positive=True)
    signs = np.asarray(pattern, dtype=float)
    if signs.ndim != 1 or len(signs) == 0 or not np.all(np.abs(signs) == 1):
        raise ValueError(f"a pattern is a row of +1 and -1 steps, got {pattern!r}")
    period = len(signs) * interval
    first, last = int(math.ceil(low * period)), int(math.floor(high * period))
    if last < max(first, 1):
        return 0.0
    lines = np.arange(max(first, 1), last + 1)
    frequency = lines / period
    moments = np.arange(len(signs)) * interval
    derivative = step_hz / period * np.exp(-2j * np.pi * np.outer(frequency, moments)) @ signs
    offset = derivative / (2j * np.pi * frequency)
    phase = 2 * np.pi * offset / (2j * np.pi * frequency)
    transfer = 1 / (1 + 2j * np.pi * frequency * tau) / (1 + open_loop(loop, frequency))
    return float(2 * np.sum(np.abs(phase * transfer) ** 2))
