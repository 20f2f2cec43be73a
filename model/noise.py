# ----------------------------------------------------------------------------
# noise.py    closed-loop phase noise and jitter estimate
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from .loop import FREF, Loop, checked, closed_loop, open_loop

BOLTZMANN  = 1.380649e-23
LOW        = 10e3
HIGH       = 100e6
PER_DECADE = 50
SOURCES    = ("ring", "pump", "pfd", "buffer", "filter", "quantization")

# ----------------------------------------------------------------------------
# Ring sensitivity
# ----------------------------------------------------------------------------
# A kick of charge q on stage node k at phase x of the cycle moves the
# output phase by q*h_k(x) rad. With q_max = C_k * swing_k the normalised
# sensitivity is Gamma_k(x) = h_k(x) * q_max,k.

@dataclass(frozen=True)
class Sensitivity:
    phases:      np.ndarray
    h:           np.ndarray
    capacitance: np.ndarray
    swing:       np.ndarray

    @property
    def q_max(self):
        return self.capacitance * self.swing

    @property
    def gamma(self):
        return self.h * self.q_max[:, None]

    @property
    def gamma_rms(self):
        return np.sqrt(np.mean(self.gamma ** 2, axis=1))

    @property
    def gamma_dc(self):
        return np.mean(self.gamma, axis=1)


def _array(name, value, dimensions):
    try:
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must hold numbers") from None
    if value.ndim != dimensions or value.size == 0 or not np.all(np.isfinite(value)):
        raise ValueError(f"{name} must be a {dimensions}-dimensional array of finite numbers")
    return value


def sensitivity(kicks, phases, capacitance, swing):
    """Sensitivity on the phase grid from kicks [(node, phase, h), ...], nodes from 1.

    Each node's kicks are interpolated around the cycle onto the grid."""
    phases = _array("phases", phases, 1)
    capacitance = _array("capacitance", capacitance, 1)
    swing = _array("swing", swing, 1)
    nodes = len(capacitance)
    if len(swing) != nodes or np.any(capacitance <= 0) or np.any(swing <= 0):
        raise ValueError("capacitance and swing need one positive value a node")
    if np.any(phases < 0) or np.any(phases >= 1) or np.any(np.diff(phases) <= 0):
        raise ValueError("phases must rise within one cycle, 0 <= x < 1")
    rows = []
    for node in range(1, nodes + 1):
        points = sorted((float(x), float(h)) for n, x, h in kicks if int(n) == node)
        if len(points) < 4:
            raise ValueError(f"node {node} has {len(points)} kicks, at least 4 needed")
        x, h = np.array(points).T
        if not np.all(np.isfinite(h)) or np.any(np.diff(x) <= 0):
            raise ValueError(f"the kicks of node {node} are not finite or repeat a phase")
        rows.append(np.interp(phases, x, h, period=1.0))
    return Sensitivity(phases, np.array(rows), capacitance, swing)


# ----------------------------------------------------------------------------
# Densities between the simulated frequencies
# ----------------------------------------------------------------------------
# .noise gives each density at a few frequencies, one a decade. Between them
# a density is interpolated in log-log, and beyond them it is carried on at
# the slope of the nearest decade.

def spread(points, values, f):
    """Densities given at points, at the frequencies f; values may have leading axes."""
    points = _array("noise frequencies", points, 1)
    values = np.asarray(values, dtype=float)
    if len(points) < 2 or np.any(np.diff(points) <= 0) or np.any(points <= 0):
        raise ValueError("noise frequencies must rise and be above zero")
    if values.shape[-1] != len(points) or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"densities must be finite, not negative, {len(points)} a source")
    x, fx = np.log10(points), np.log10(np.asarray(f, dtype=float))
    y = np.log10(np.maximum(values, 1e-300))
    index = np.clip(np.searchsorted(x, fx) - 1, 0, len(x) - 2)
    weight = (fx - x[index]) / (x[index + 1] - x[index])
    result = y[..., index] + weight * (y[..., index + 1] - y[..., index])
    return np.where(np.maximum(values[..., index], values[..., index + 1]) > 0, 10 ** result, 0.0)


# ----------------------------------------------------------------------------
# Ring phase noise
# ----------------------------------------------------------------------------
# Each device's noise current into node k at phase x has a white and a
# flicker density, w_k(x, f') and v_k(x, f') in A^2/Hz. One device is one
# noise process of each kind, so its sensitivity sums over the nodes it
# reaches:
#
#     g(x, f') = sum_k h_k(x) * sqrt(w_k(x, f'))
#
# and likewise for flicker. With c_n(f') the Fourier coefficients of g over
# the cycle, the phase noise at an offset f from the carrier f0 is, one-sided
# in rad^2/Hz,
#
#     S_phi(f) = (c_0(f)^2 + c_0,v(f)^2 + 2 * sum_n |c_n(n*f0)|^2) / (2*pi*f)^2
#
# where the harmonic terms take both kinds together. Noise near the offset
# (flicker and the bias line) comes in through the mean of g, and noise near
# each harmonic of the carrier through that harmonic of g. For white noise
# the sum is the mean of g^2 over the cycle.

def device_rows(isf, rows, count):
    """White and flicker densities of one device on the (node, phase) grid at count frequencies."""
    white = np.zeros(isf.h.shape + (count,))
    flicker = np.zeros(isf.h.shape + (count,))
    for node, phase, w, v in rows:
        k = int(node) - 1
        match = np.nonzero(np.isclose(isf.phases, float(phase), atol=1e-9))[0]
        if not 0 <= k < len(isf.h) or len(match) != 1:
            raise ValueError(f"noise at node {node}, phase {phase} lies on no point of the grid")
        w, v = np.asarray(w, dtype=float), np.asarray(v, dtype=float)
        if w.shape != (count,) or v.shape != (count,):
            raise ValueError(f"noise at node {node}, phase {phase} needs {count} densities of each kind")
        if not (np.all(np.isfinite(w)) and np.all(np.isfinite(v))) or np.any(w < 0) or np.any(v < 0):
            raise ValueError(f"noise at node {node}, phase {phase} is negative or not finite")
        white[k, match[0]] += w
        flicker[k, match[0]] += v
    return white, flicker


def split_frequencies(points, carrier, count):
    """Indexes of the points below half the carrier, and of each harmonic 1..count."""
    points = _array("noise frequencies", points, 1)
    low = np.nonzero(points < carrier / 2)[0]
    upper = []
    for n in range(1, count + 1):
        match = np.nonzero(np.isclose(points, n * carrier, rtol=1e-6))[0]
        if len(match) != 1:
            raise ValueError(f"the noise frequencies hold no point at harmonic {n} ({n * carrier:.6g} Hz)")
        upper.append(int(match[0]))
    if len(low) < 2:
        raise ValueError("the noise frequencies hold under two points below the carrier")
    return low, upper


def ring_free(isf, sources, points, f, carrier):
    """Free-running ring phase noise at offsets f, one-sided, rad^2/Hz."""
    if not sources:
        raise ValueError("the ring has no noise sources")
    f = np.asarray(f, dtype=float)
    count = len(isf.phases)
    low, upper = split_frequencies(points, checked("carrier", carrier, positive=True), count // 2)
    points = np.asarray(points, dtype=float)
    rotation = np.exp(-2j * np.pi * np.outer(np.arange(1, count // 2 + 1), isf.phases))
    weight = np.array([2.0] * (count // 2 - 1) + [2.0 if count % 2 else 1.0])
    total = np.zeros(len(f))
    for rows in sources.values():
        white, flicker = device_rows(isf, rows, len(points))
        for density in (white, flicker):
            near = spread(points[low], density[..., low], f)
            total += np.mean(np.sum(isf.h[:, :, None] * np.sqrt(near), axis=0), axis=0) ** 2
        for n, index in enumerate(upper):
            g = np.sum(isf.h * np.sqrt(white[..., index] + flicker[..., index]), axis=0)
            total += weight[n] * abs(np.mean(g * rotation[n])) ** 2
    return total / (2 * np.pi * f) ** 2


# ----------------------------------------------------------------------------
# Reference-side sources
# ----------------------------------------------------------------------------
# The PFD and pump conduct to vcp for a fraction d of each reference period.
# White noise is averaged over the cycle (times d), while flicker switched on
# and off is folded down by the mean of the switching (times d^2). A current
# noise i_n stands for a reference phase of i_n/Icp cycles.

def on_fraction(reset_delay, lag_span, fref=FREF):
    """Fraction of the period for which each current source is on, at the widest lag."""
    reset_delay = checked("reset_delay", reset_delay, positive=True)
    lag_span = checked("lag_span", lag_span)
    fraction = (reset_delay + lag_span) * fref
    if fraction >= 1:
        raise ValueError(f"on-time {reset_delay + lag_span:.3g} s fills the reference period")
    return fraction


def pump_density(states, group, fraction, points, f):
    """Current noise density of one group at vcp, A^2/Hz, averaged over the PFD cycle.

    Both sources are on together for the fraction d. That state is taken as
    the up and dn states added, less the idle state counted twice."""
    try:
        up, dn, off = (np.asarray(states[name][group], dtype=float) for name in ("up", "dn", "off"))
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"pump states lack up, dn or off for {group}") from None
    for state in (up, dn, off):
        if state.shape != (2, len(points)):
            raise ValueError(f"{group} noise needs white and flicker at {len(points)} frequencies a state")
    on = np.maximum(up + dn - off, 0.0)
    white = fraction * on[0] + (1 - fraction) * off[0]
    flicker = fraction ** 2 * on[1] + (1 - fraction) ** 2 * off[1]
    return spread(points, white, f) + spread(points, flicker, f)


def current_to_output(loop, density, f):
    """Output phase noise from a current noise density at vcp, rad^2/Hz."""
    f = np.asarray(f, dtype=float)
    return np.abs(closed_loop(loop, f)) ** 2 * (2 * np.pi) ** 2 * np.asarray(density) / loop.icp ** 2


def buffer_to_output(loop, buffer, points, f):
    """Output phase noise from the reference inverter.

    Its voltage noise at the trip point over the edge slope is a timing error
    sampled once a reference period. The white part is white at 2*sigma^2/fref
    one-sided, and the flicker part keeps its own density."""
    try:
        variance = checked("buffer variance", buffer["variance"])
        slope = checked("edge slope", buffer["slope"], positive=True)
        flicker = spread(points, buffer["flicker"], f)
    except (KeyError, TypeError):
        raise ValueError("the buffer figures lack variance, slope or flicker") from None
    timing = 2 * variance / slope ** 2 / loop.fref + flicker / slope ** 2
    return np.abs(closed_loop(loop, f)) ** 2 * (2 * np.pi * loop.fref) ** 2 * timing


def edge_to_output(loop, edges, points, f):
    """Output phase noise from the timing noise of the PFD edges.

    edges holds the white variance in s^2 and the flicker density in s^2/Hz
    of the difference of the up and dn pulse widths, which the pump turns
    into charge as a reference edge time error would."""
    try:
        variance = checked("PFD edge variance", edges["variance"])
        flicker = spread(points, edges["flicker"], f)
    except (KeyError, TypeError):
        raise ValueError("the PFD edge figures lack variance or flicker") from None
    timing = 2 * variance / loop.fref + flicker
    return np.abs(closed_loop(loop, f)) ** 2 * (2 * np.pi * loop.fref) ** 2 * timing


def filter_density(loop, f, temperature):
    """Open-circuit voltage noise at vctrl from R1 and R3, V^2/Hz."""
    network = loop.filter
    f = np.asarray(f, dtype=float)
    kt4 = 4 * BOLTZMANN * checked("temperature", temperature, positive=True)
    if network.r3 <= 0 or network.c3_total <= 0:
        raise ValueError("the filter noise needs R3 and C3 above zero")
    g1, g3 = 1 / network.r1, 1 / network.r3
    result = np.zeros(len(f))
    for index, s in enumerate(2j * np.pi * f):

        # nodes vc1, vcp, vctrl
        y = np.array([[s * network.c1 + g1, -g1,                       0               ],
                      [-g1,                 s * network.c2 + g1 + g3,  -g3             ],
                      [0,                   -g3,                       s * network.c3_total + g3]])
        z = np.linalg.inv(y)
        r1 = z[2, 1] - z[2, 0]
        r3 = z[2, 2] - z[2, 1]
        result[index] = kt4 * (g1 * abs(r1) ** 2 + g3 * abs(r3) ** 2)
    return result


def vctrl_to_output(loop, density, f):
    """Output phase noise from a voltage noise at vctrl."""
    f = np.asarray(f, dtype=float)
    return np.abs(1 / (1 + open_loop(loop, f))) ** 2 * (2 * np.pi * loop.kvco) ** 2 * density / (2 * np.pi * f) ** 2


# ----------------------------------------------------------------------------
# Modulator
# ----------------------------------------------------------------------------
# The spur run's output phase already holds the modulator's steps through
# the pulsed pump and the closed loop. Its one-sided density comes from a
# Hann periodogram of the record with mean and slope removed.

def periodogram(phase, rate):
    rate = checked("rate", rate, positive=True)
    phase = _array("phase", phase, 1)
    if len(phase) < 64:
        raise ValueError(f"a phase record of {len(phase)} samples is too short")
    index = np.arange(len(phase))
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)
    window = np.hanning(len(phase) + 1)[:len(phase)]
    density = 2 * np.abs(np.fft.rfft(phase * window)) ** 2 / (rate * np.sum(window ** 2))
    return np.fft.rfftfreq(len(phase), 1 / rate), density


def band_power(frequency, density, low=LOW, high=HIGH):
    """Integral of a density over low to high, by bins."""
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2 or frequency[1] - frequency[0] > low / 2 or frequency[-1] < high:
        raise ValueError(f"the record does not resolve {low:g} to {high:g} Hz")
    return float(np.sum(density[inside]) * (frequency[1] - frequency[0]))


def on_grid(frequency, density, grid):
    """Mean of a fine density over the span of each grid point, for plots."""
    edges = np.sqrt(grid[1:] * grid[:-1])
    edges = np.concatenate(([grid[0] ** 2 / edges[0]], edges, [grid[-1] ** 2 / edges[-1]]))
    values = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        values.append(np.mean(density[inside]) if np.any(inside) else np.interp(np.sqrt(low * high), frequency, density))
    return np.array(values)


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def grid(low=LOW, high=HIGH, per_decade=PER_DECADE):
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def integrate(f, density):
    """Integral of a density sampled on a rising grid, trapezoidal in log f."""
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if f.shape != density.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("the density needs a rising grid of the same length")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("the density must be finite and not negative")
    x = np.log(f)
    y = density * f
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def jitter_seconds(variance, carrier):
    """RMS jitter of a carrier from its integrated phase variance in rad^2."""
    return math.sqrt(checked("variance", variance)) / (2 * math.pi * checked("carrier", carrier, positive=True))


def dbc(density):
    """Single-sideband L(f) in dBc/Hz from a one-sided phase density."""
    return 10 * np.log10(np.maximum(np.asarray(density, dtype=float) / 2, 1e-300))


@dataclass(frozen=True)
class Estimate:
    frequency: np.ndarray
    density:   dict
    variance:  dict
    carrier:   float

    @property
    def total(self):
        return sum(self.density.values())

    def jitter(self, source=None):
        variance = sum(self.variance.values()) if source is None else self.variance[source]
        return jitter_seconds(variance, self.carrier)


def estimate(loop, isf, ring_sources, ring_points, pump_states, fraction, buffer, points, temperature,
             quantization, carrier, low=LOW, high=HIGH, tracking=None):
    """Output phase noise of each source and its integral from low to high.

    ring_points and points are the frequencies at which .noise gave the ring
    densities and the others, and quantization is (phase in rad, sample
    rate) of a spur run at the carrier. tracking is the phase variance in
    rad^2 of the trim's steps, which are lines, so their density is left at
    zero and only their variance enters the total."""
    if not isinstance(loop, Loop):
        raise ValueError(f"loop must be a Loop, got {loop!r}")
    if not isinstance(isf, Sensitivity):
        raise ValueError(f"isf must be a Sensitivity, got {isf!r}")
    f = grid(low, high)
    edges = pump_states.get("edges") if isinstance(pump_states, dict) else None
    if edges is None:
        raise ValueError("the pump states hold no PFD edge figures")
    density = {
        "ring": np.abs(1 / (1 + open_loop(loop, f))) ** 2 * ring_free(isf, ring_sources, ring_points, f, carrier),
        "pump": current_to_output(loop, pump_density(pump_states, "pump", fraction, points, f), f),
        "pfd": current_to_output(loop, pump_density(pump_states, "pfd", fraction, points, f), f)
               + edge_to_output(loop, edges, points, f),
        "buffer": buffer_to_output(loop, buffer, points, f),
        "filter": vctrl_to_output(loop, filter_density(loop, f, temperature), f),
    }
    variance = {name: integrate(f, values) for name, values in density.items()}
    fine, spectrum = periodogram(*quantization)
    density["quantization"] = on_grid(fine, spectrum, f)
    variance["quantization"] = band_power(fine, spectrum, low, high)
    if tracking is not None:
        density["tracking"] = np.zeros(len(f))
        variance["tracking"] = checked("tracking variance", tracking)
    return Estimate(f, density, variance, checked("carrier", carrier, positive=True))
