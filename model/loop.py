# ----------------------------------------------------------------------------
# loop.py    linear charge-pump loop and its filter
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

FREF           = 250e6
GAIN_SPREAD    = (0.71, 1.41)
PASSIVE_SPREAD = (0.8, 1.2)
PADE_ORDER     = 3


def checked(name, value, positive=False, signed=False):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be above zero, got {value}")
    if value < 0 and not signed:
        raise ValueError(f"{name} must not be negative, got {value}")
    return value


# ----------------------------------------------------------------------------
# Filter network
# ----------------------------------------------------------------------------
# R1-C1 in series and C2 from vcp to ground, R3 from vcp to vctrl, C3 at vctrl.
# The ring's control input (cin) sits on vctrl beside C3. It is a gate, so it
# does not follow cscale.

@dataclass(frozen=True)
class Filter:
    r1:  float
    c1:  float
    c2:  float
    r3:  float
    c3:  float
    cin: float = 0.0

    def __post_init__(self):
        for name in ("r1", "c1"):
            object.__setattr__(self, name, checked(name, getattr(self, name), positive=True))
        for name in ("c2", "r3", "c3", "cin"):
            object.__setattr__(self, name, checked(name, getattr(self, name)))

    @property
    def c3_total(self):
        return self.c3 + self.cin

    def scaled(self, rscale=1.0, cscale=1.0):
        rscale = checked("rscale", rscale, positive=True)
        cscale = checked("cscale", cscale, positive=True)
        return replace(self, r1=self.r1 * rscale, r3=self.r3 * rscale,
                       c1=self.c1 * cscale, c2=self.c2 * cscale, c3=self.c3 * cscale)

    def impedance(self, s):
        """Transimpedance from pump current into vcp to the voltage at vctrl."""
        s = np.asarray(s, dtype=complex)
        y1 = 1.0 / (self.r1 + 1.0 / (s * self.c1))
        y3 = s * self.c3_total / (1.0 + s * self.r3 * self.c3_total)
        return 1.0 / (y1 + s * self.c2 + y3) / (1.0 + s * self.r3 * self.c3_total)

    def state_space(self):
        """A and B for the states (v_C1, vcp, vctrl) driven by the pump current."""
        if self.c2 <= 0 or self.r3 <= 0 or self.c3_total <= 0:
            raise ValueError("the time-domain filter needs c2, r3 and c3 above zero")
        g1, g3 = 1.0 / self.r1, 1.0 / self.r3
        c1, c2, c3 = self.c1, self.c2, self.c3_total
        a = np.array([[-g1 / c1,  g1 / c1,         0.0     ],
                      [ g1 / c2, -(g1 + g3) / c2,  g3 / c2 ],
                      [ 0.0,      g3 / c3,        -g3 / c3 ]])
        b = np.array([0.0, 1.0 / c2, 0.0])
        return a, b


# ----------------------------------------------------------------------------
# Loop parameters
# ----------------------------------------------------------------------------
# kvco is in Hz/V and n is the mean divide ratio. The PFD samples once per
# reference period, which the linear loop counts as a delay of tref/2.

@dataclass(frozen=True)
class Loop:
    filter:      Filter
    icp:         float
    kvco:        float
    n:           float
    fref:        float = FREF
    reset_delay: float = 50e-12

    def __post_init__(self):
        if not isinstance(self.filter, Filter):
            raise ValueError(f"filter must be a Filter, got {self.filter!r}")
        for name in ("icp", "kvco", "n", "fref"):
            object.__setattr__(self, name, checked(name, getattr(self, name), positive=True))
        object.__setattr__(self, "reset_delay", checked("reset_delay", self.reset_delay))

    @property
    def tref(self):
        return 1.0 / self.fref

    def scaled(self, gain=1.0, rscale=1.0, cscale=1.0):
        """Loop gain spread is carried by icp, passive spread by the filter."""
        gain = checked("gain", gain, positive=True)
        return replace(self, icp=self.icp * gain, filter=self.filter.scaled(rscale, cscale))


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def open_loop(loop, f, delay=True):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = loop.icp * loop.kvco * loop.filter.impedance(s) / (loop.n * s)
    if delay:
        gain = gain * np.exp(-s * loop.tref / 2)
    return gain


def closed_loop(loop, f, delay=True):
    """Output phase over reference phase, N*G/(1+G)."""
    gain = open_loop(loop, f, delay)
    return loop.n * gain / (1.0 + gain)


def crossover(loop):
    """Open-loop unity-gain frequency fc in Hz."""
    grid = np.logspace(2, math.log10(10 * loop.fref), 600)
    magnitude = np.abs(open_loop(loop, grid, delay=False))
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("open-loop gain does not cross unity between 100 Hz and 10*fref")
    low, high = grid[below[0] - 1], grid[below[0]]
    return brentq(lambda f: math.log(abs(open_loop(loop, f, delay=False))), low, high,
                  xtol=1e-6, rtol=1e-12)


def phase_margin(loop, delay=True):
    """Phase margin in degrees at fc."""
    fc = crossover(loop)
    s = 2j * np.pi * fc
    network = np.angle(loop.filter.impedance(s))
    if network > 0:
        network -= 2 * np.pi
    phase = network - np.pi / 2
    if delay:
        phase -= 2 * np.pi * fc * loop.tref / 2
    return 180.0 + math.degrees(phase)


# ----------------------------------------------------------------------------
# Spread of gain and passives
# ----------------------------------------------------------------------------
# R and C move together, as they do at the corners.

def spread_cases(loop, gains=GAIN_SPREAD, passives=PASSIVE_SPREAD, points=9):
    gain_grid = np.geomspace(min(gains), max(gains), points)
    passive_grid = np.linspace(min(passives), max(passives), points)
    cases = []
    for gain in gain_grid:
        for passive in passive_grid:
            corner = loop.scaled(gain=gain, rscale=passive, cscale=passive)
            cases.append((float(gain), float(passive), crossover(corner), phase_margin(corner)))
    return cases


def worst_margin(loop, gains=GAIN_SPREAD, passives=PASSIVE_SPREAD, points=9):
    """(margin, gain, passive scale) of the case with the least margin."""
    cases = spread_cases(loop, gains, passives, points)
    gain, passive, _, margin = min(cases, key=lambda case: case[3])
    return margin, gain, passive


# ----------------------------------------------------------------------------
# Phase step response
# ----------------------------------------------------------------------------
# Phases are in seconds at the reference. The delay is a Pade approximant of
# order PADE_ORDER, which is exact to far beyond fc.

def _pade(delay, order):
    """State space of the Pade approximant of exp(-s*delay)."""
    coefficients = [math.factorial(2 * order - k) * math.factorial(order)
                    / (math.factorial(2 * order) * math.factorial(k) * math.factorial(order - k))
                    for k in range(order + 1)]

    # realise in p = s*delay, then stretch to seconds
    den = np.array(coefficients[::-1]) / coefficients[order]
    num = np.array([c * (-1) ** k for k, c in enumerate(coefficients)][::-1]) / coefficients[order]
    feedthrough = num[0]
    a = np.zeros((order, order))
    a[0, :] = -den[1:]
    a[1:, :-1] = np.eye(order - 1)
    b = np.zeros(order)
    b[0] = 1.0
    c = num[1:] - feedthrough * den[1:]
    return a / delay, b / delay, c, feedthrough


def closed_loop_state_space(loop, delay=True):
    """A and B of the phase loop with the reference phase as input.

    States: v_C1, vcp, vctrl (deviations), divider phase, delay states.
    """
    a_filter, b_filter = loop.filter.state_space()
    order = PADE_ORDER if delay else 0
    if delay:
        a_delay, b_delay, c_delay, d_delay = _pade(loop.tref / 2, order)
    else:
        a_delay, b_delay, c_delay, d_delay = np.zeros((0, 0)), np.zeros(0), np.zeros(0), 1.0
    pump = loop.icp / loop.tref
    vco = loop.kvco * loop.tref / loop.n
    size = 4 + order

    a = np.zeros((size, size))
    b = np.zeros(size)
    a[:3, :3] = a_filter
    a[:3, 3] = -pump * d_delay * b_filter
    a[:3, 4:] = pump * np.outer(b_filter, c_delay)
    b[:3] = pump * d_delay * b_filter
    a[3, 2] = vco
    a[4:, 3] = -b_delay
    a[4:, 4:] = a_delay
    b[4:] = b_delay
    return a, b


def slowest_time_constant(loop, delay=True):
    """Time constant of the closed loop's slowest mode, s. Where that mode is a
    complex pair, this is the time constant of its envelope."""
    a, _ = closed_loop_state_space(loop, delay)
    rates = -np.linalg.eigvals(a).real
    if np.any(rates <= 0):
        raise ValueError(f"the closed loop is not stable (a mode grows at {-rates.min():.3g} /s)")
    return float(1.0 / rates.min())


def step_response(loop, times, delay=True):
    """Divider phase after a unit reference phase step at t = 0."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or np.any(np.diff(times) < 0) or np.any(times < 0):
        raise ValueError("times must be a rising sequence from zero")
    a, b = closed_loop_state_space(loop, delay)
    size = len(b)
    generator = np.zeros((size + 1, size + 1))
    generator[:size, :size] = a
    generator[:size, size] = b

    state = np.zeros(size + 1)
    state[size] = 1.0
    output = np.empty(len(times))
    now = 0.0
    cache = {}
    for index, t in enumerate(times):
        step = t - now
        key = round(step * 1e18)
        if key not in cache:
            cache[key] = expm(generator * step)
        state = cache[key] @ state
        now = t
        output[index] = state[3]
    return output
