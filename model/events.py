# ----------------------------------------------------------------------------
# events.py    event-driven phase-domain loop simulation
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from fractions import Fraction

import numpy as np
from scipy.linalg import expm

from .loop import Loop, checked

VMID           = 0.33
NEWTON_LIMIT   = 20
TIME_TOLERANCE = 1e-18

# ----------------------------------------------------------------------------
# Run record
# ----------------------------------------------------------------------------
# phase_error[k] is the k-th divider edge less the k-th reference edge, so a
# late divider gives a positive error and an up pulse. Pairing by index holds
# only while the loop does not slip a cycle.

@dataclass(frozen=True)
class Run:
    ref_times:   np.ndarray
    div_times:   np.ndarray
    phase_error: np.ndarray
    vctrl:       np.ndarray
    moduli:      np.ndarray


def _modulus_source(modulus):
    if callable(modulus):
        return modulus
    if modulus is None:
        raise ValueError("modulus is missing")
    value = checked("modulus", modulus, positive=True)
    if value != int(value):
        raise ValueError(f"a constant modulus must be a whole number, got {value}; "
                         "pass a callable for fractional division")
    return lambda: int(value)


def _next_modulus(source):
    value = source()
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value <= 0:
        raise ValueError(f"modulus source gave {value!r}, not a positive whole number")
    return int(value)


# ----------------------------------------------------------------------------
# Exact propagation
# ----------------------------------------------------------------------------
# State: v_C1, vcp, vctrl, oscillator phase in cycles, and a constant 1 that
# carries the pump current and the free-running frequency. Between events the
# pump current is constant, so exp(M*h) moves the state exactly.

class _Plant:
    def __init__(self, loop, f0, v0):
        a_filter, b_filter = loop.filter.state_space()
        self.kvco = loop.kvco
        self.offset = f0 - loop.kvco * v0
        self.b_filter = b_filter
        self.base = np.zeros((5, 5))
        self.base[:3, :3] = a_filter
        self.base[3, 2] = loop.kvco
        self.base[3, 4] = self.offset

    def generator(self, current):
        generator = self.base.copy()
        generator[:3, 4] = self.b_filter * current
        return generator

    def frequency(self, state):
        return self.kvco * state[2] + self.offset


def _checked(frequency):
    if frequency <= 0:
        raise ValueError(f"oscillator frequency fell to {frequency:.4g} Hz")
    return frequency


def _phase_time(frequency, needed, span, outcome, tolerance):
    """Time within span at which the phase has gained `needed` cycles, by
    Newton steps kept inside a bracket. outcome(h) gives the phase error at h
    and the oscillator frequency there."""
    low, high = 0.0, span
    step = min(max(needed / _checked(frequency), 0.0), span)
    for _ in range(NEWTON_LIMIT):
        error, frequency = outcome(step)
        if error > 0:
            high = step
        else:
            low = step
        update = step - error / _checked(frequency)
        if not low <= update <= high:
            update = (low + high) / 2
        if abs(update - step) < tolerance:
            return update
        step = update
    raise RuntimeError("divider edge time did not converge")


def _edge_time(plant, generator, state, target, span):
    """Time after which the oscillator phase reaches target, within span."""
    def outcome(step):
        moved = expm(generator * step) @ state
        return moved[3] - target, plant.frequency(moved)
    return _phase_time(plant.frequency(state), target - state[3], span, outcome, TIME_TOLERANCE)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate(loop, cycles, modulus, phase_error=0.0, vctrl=VMID, v0=VMID, f0=None,
             up_current=None, down_current=None):
    """Run the loop for a count of reference cycles.

    The first reference edge is at tref and the first divider edge follows it
    by phase_error. Every capacitor starts at vctrl. f0 is the oscillator
    frequency at v0 and defaults to n*fref.
    """
    if not isinstance(loop, Loop):
        raise ValueError(f"loop must be a Loop, got {loop!r}")
    cycles = checked("cycles", cycles, positive=True)
    if cycles != int(cycles):
        raise ValueError(f"cycles must be a whole number, got {cycles}")
    cycles = int(cycles)
    phase_error = checked("phase_error", phase_error, signed=True)
    vctrl = checked("vctrl", vctrl, signed=True)
    v0 = checked("v0", v0, signed=True)
    f0 = loop.n * loop.fref if f0 is None else checked("f0", f0, positive=True)
    up_current = loop.icp if up_current is None else checked("up_current", up_current)
    down_current = loop.icp if down_current is None else checked("down_current", down_current)
    source = _modulus_source(modulus)

    tref = loop.tref
    if tref + phase_error <= 0:
        raise ValueError("phase_error puts the first divider edge before the start")
    plant = _Plant(loop, f0, v0)

    # start in steady state with the first divider edge placed by phase_error
    modulus_now = _next_modulus(source)
    state = np.array([vctrl, vctrl, vctrl, 0.0, 1.0])
    frequency = plant.frequency(state)
    if frequency <= 0:
        raise ValueError(f"initial vctrl gives an oscillator frequency of {frequency:.4g} Hz")
    state[3] = modulus_now - frequency * (tref + phase_error)

    ref_times, div_times, vctrl_samples, moduli = [], [], [], [modulus_now]
    up = down = False
    reset_at = math.inf
    now = 0.0
    end = (cycles + 0.5) * tref

    for _ in range(20 * cycles + 100):
        if now >= end:
            break
        next_ref = (len(ref_times) + 1) * tref
        fixed = min(next_ref, reset_at, end)
        current = up_current * up - down_current * down
        generator = plant.generator(current)
        moved = expm(generator * (fixed - now)) @ state

        # divider edge first
        if moved[3] >= modulus_now:
            step = _edge_time(plant, generator, state, modulus_now, fixed - now)
            state = expm(generator * step) @ state
            now += step
            div_times.append(now)
            state[3] -= modulus_now
            modulus_now = _next_modulus(source)
            moduli.append(modulus_now)
            if not down:
                down = True
                if up:
                    reset_at = now + loop.reset_delay
            continue

        state = moved
        now = fixed
        if now == reset_at:
            up = down = False
            reset_at = math.inf
        if now == next_ref:
            ref_times.append(now)
            vctrl_samples.append(state[2])
            if not up:
                up = True
                if down:
                    reset_at = now + loop.reset_delay
    else:
        raise RuntimeError("event count exceeded before the run ended")

    ref = np.array(ref_times)
    div = np.array(div_times)
    pairs = min(len(ref), len(div))
    return Run(ref, div, div[:pairs] - ref[:pairs], np.array(vctrl_samples),
               np.array(moduli[:len(div)]))


def phase_step(loop, modulus, step=100e-12, duration=1e-6):
    """Phase error at each reference edge after a reference step at lock.

    The step is taken at t = 0 and the first reference edge follows at tref,
    so the times line up with step_response of the linear loop.
    """
    if not isinstance(loop, Loop):
        raise ValueError(f"loop must be a Loop, got {loop!r}")
    step = checked("step", step, signed=True)
    duration = checked("duration", duration, positive=True)
    cycles = max(1, round(duration * loop.fref))
    run = simulate(loop, cycles, modulus, phase_error=step)
    return run.ref_times, run.phase_error


# ----------------------------------------------------------------------------
# Pulsed charge curve
# ----------------------------------------------------------------------------
# The pump's net charge per reference cycle against lag (divider edge less
# reference edge), as the pulsed PFD and pump deliver it, in place of constant
# currents. The modulator alone swings the lag over nearly the whole measured
# span, so the end segments are carried on for up to EXTEND beyond it. A lag
# past that means the loop is not locked, and the run is refused.

EXTEND = 0.2e-9


class ChargeCurve:
    def __init__(self, points):
        try:
            pairs = sorted((float(lag), float(charge)) for lag, charge in points)
        except (TypeError, ValueError):
            raise ValueError("charge curve rows must be (lag_s, charge_c) pairs") from None
        if len(pairs) < 2:
            raise ValueError(f"charge curve has {len(pairs)} point(s), at least two are needed")
        for lag, charge in pairs:
            if not (math.isfinite(lag) and math.isfinite(charge)):
                raise ValueError(f"charge curve holds a value that is not finite ({lag}, {charge})")
        lags = [lag for lag, _ in pairs]
        if any(high - low < 1e-15 for low, high in zip(lags, lags[1:])):
            raise ValueError("charge curve gives one lag twice")
        self.lags = np.array(lags)
        self.charges = np.array([charge for _, charge in pairs])
        if not (self.charges[0] < 0 < self.charges[-1]):
            raise ValueError("charge curve must run from net down charge at the earliest lag "
                             "to net up charge at the latest")

    def __call__(self, lag):
        lags, charges = self.lags, self.charges
        if lags[0] <= lag <= lags[-1]:
            return float(np.interp(lag, lags, charges))
        if not lags[0] - EXTEND <= lag <= lags[-1] + EXTEND:
            raise ValueError(f"lag {lag * 1e12:.1f} ps is beyond the charge curve "
                             f"({lags[0] * 1e12:.0f} to {lags[-1] * 1e12:.0f} ps) by more than "
                             f"{EXTEND * 1e12:.0f} ps; the loop is not locked")
        end = 0 if lag < lags[0] else -2
        slope = (charges[end + 1] - charges[end]) / (lags[end + 1] - lags[end])
        return float(charges[end] + slope * (lag - lags[end]))

    def zero_lag(self):
        """Lag at which the net charge is zero, the loop's static offset."""
        index = int(np.nonzero(self.charges >= 0)[0][0])
        low, high = index - 1, index
        share = -self.charges[low] / (self.charges[high] - self.charges[low])
        return float(self.lags[low] + share * (self.lags[high] - self.lags[low]))

    def gain(self, span=100e-12):
        """Mean slope dQ/dlag over +-span about the zero, in A."""
        centre = self.zero_lag()
        low = max(centre - span, self.lags[0])
        high = min(centre + span, self.lags[-1])
        return (self(high) - self(low)) / (high - low)


# ----------------------------------------------------------------------------
# Modal propagation
# ----------------------------------------------------------------------------
# The filter matrix has real eigenvalues, one of them zero (no DC path to
# ground), so each mode and the oscillator phase, its integral, move in
# closed form. This runs the long spur records far faster than expm.

def _first_integral(rate, h):
    x = rate * h
    if abs(x) < 1e-4:
        return h * (1 + x / 2 + x * x / 6)
    return math.expm1(x) / rate


def _second_integral(rate, h):
    x = rate * h
    if abs(x) < 1e-3:
        return h * h / 2 * (1 + x / 3 + x * x / 12 + x ** 3 / 60)
    return (math.expm1(x) / rate - h) / rate


class _Modes:
    def __init__(self, loop, f0, v0):
        a, b = loop.filter.state_space()
        rates, vectors = np.linalg.eig(a)
        if np.max(np.abs(rates.imag)) > 1e-6 * np.max(np.abs(rates.real)):
            raise ValueError("filter matrix has complex modes")
        rates, vectors = rates.real, vectors.real
        rates[np.argmin(np.abs(rates))] = 0.0
        self.rates = [float(rate) for rate in rates]
        self.inverse = np.linalg.inv(vectors)
        self.inject = [float(value) for value in self.inverse @ b]
        self.output = [float(value) for value in vectors[2]]
        self.kvco = loop.kvco
        self.offset = f0 - loop.kvco * v0

    def to_modes(self, state):
        return [float(value) for value in self.inverse @ np.asarray(state, dtype=float)]

    def vctrl(self, modes):
        return sum(c * z for c, z in zip(self.output, modes))

    def frequency(self, modes):
        return self.offset + self.kvco * self.vctrl(modes)

    def advance(self, modes, current, h):
        """Modes after h at a constant current, and the phase gained in cycles."""
        moved, phase = [], self.offset * h
        for rate, z, w, c in zip(self.rates, modes, self.inject, self.output):
            first = _first_integral(rate, h)
            moved.append(z * math.exp(rate * h) + w * current * first)
            phase += self.kvco * c * (z * first + w * current * _second_integral(rate, h))
        return moved, phase

    def time_to(self, modes, current, needed, span):
        """Time within span after which the phase has gained `needed` cycles."""
        def outcome(h):
            moved, gained = self.advance(modes, current, h)
            return gained - needed, self.frequency(moved)
        return _phase_time(self.frequency(modes), needed, span, outcome, TIME_TOLERANCE * 10)


# ----------------------------------------------------------------------------
# Pulsed simulation
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class PulsedRun:
    ref_times:    np.ndarray
    div_times:    np.ndarray
    phase_error:  np.ndarray
    vctrl:        np.ndarray
    moduli:       np.ndarray
    sample_times: np.ndarray
    output_phase: np.ndarray


def simulate_pulsed(loop, cycles, modulus, charge, ratio, phase_error=None, vctrl=VMID,
                    v0=None, f0=None, samples_per_cycle=2):
    """Run the loop with the pump's net charge per cycle taken from a charge curve.

    Once both edges of a reference cycle have come, the charge for their lag
    flows as a constant current over the PFD reset delay from the later edge
    (a zero delay gives an impulse). ratio is the mean divide ratio, given as
    a Fraction for exact carrier phase. output_phase is the oscillator phase
    less the carrier's, in cycles, sampled samples_per_cycle times per
    reference period from the first reference edge. The run starts in lock:
    every capacitor at vctrl, the oscillator at ratio*fref there (f0 at v0
    when given), and the first divider edge placed by phase_error (by default
    the charge curve's zero).
    """
    if not isinstance(loop, Loop):
        raise ValueError(f"loop must be a Loop, got {loop!r}")
    if not isinstance(charge, ChargeCurve):
        raise ValueError(f"charge must be a ChargeCurve, got {charge!r}")
    cycles = checked("cycles", cycles, positive=True)
    if cycles != int(cycles):
        raise ValueError(f"cycles must be a whole number, got {cycles}")
    cycles = int(cycles)
    if isinstance(samples_per_cycle, bool) or samples_per_cycle not in (1, 2, 4):
        raise ValueError(f"samples_per_cycle must be 1, 2 or 4, got {samples_per_cycle!r}")
    if not isinstance(ratio, Fraction):
        ratio = Fraction(checked("ratio", ratio, positive=True))
    vctrl = checked("vctrl", vctrl, signed=True)
    v0 = vctrl if v0 is None else checked("v0", v0, signed=True)
    f0 = float(ratio) * loop.fref if f0 is None else checked("f0", f0, positive=True)
    phase_error = charge.zero_lag() if phase_error is None else checked("phase_error", phase_error,
                                                                        signed=True)
    source = _modulus_source(modulus)

    tref = loop.tref
    width = loop.reset_delay
    step = tref / samples_per_cycle
    if tref + phase_error <= 0:
        raise ValueError("phase_error puts the first divider edge before the start")
    if width >= tref / 4:
        raise ValueError(f"reset delay {width:.3g} s is too long for one reference period")
    plant = _Modes(loop, f0, v0)

    modes = plant.to_modes([vctrl, vctrl, vctrl])
    modulus_now = _next_modulus(source)
    frequency = plant.frequency(modes)
    if frequency <= 0:
        raise ValueError(f"initial vctrl gives an oscillator frequency of {frequency:.4g} Hz")
    theta = modulus_now - frequency * (tref + phase_error)

    ref_times, div_times, vctrl_samples, moduli, lags = [], [], [], [modulus_now], []
    sample_times, output = [], []
    completed = 0
    current = 0.0
    pulse_end = math.inf
    impulse = width == 0
    now = 0.0
    sample_index = samples_per_cycle
    next_sample = tref
    last_sample = samples_per_cycle * (cycles + 1) - 1

    def start_pulse(lag):
        nonlocal current, pulse_end, modes
        if current != 0.0:
            raise RuntimeError("a new pump pulse started while the last one was still on")
        lags.append(lag)
        charge_now = charge(lag)
        if impulse:
            modes = [z + w * charge_now for z, w in zip(modes, plant.inject)]
        else:
            current = charge_now / width
            pulse_end = now + width

    while sample_index <= last_sample:
        fixed = min(next_sample, pulse_end)
        h = fixed - now
        moved, gained = plant.advance(modes, current, h)
        if theta + gained >= modulus_now:
            h = plant.time_to(modes, current, modulus_now - theta, h)
            modes, _ = plant.advance(modes, current, h)
            now += h
            theta = 0.0
            completed += modulus_now
            div_times.append(now)
            modulus_now = _next_modulus(source)
            moduli.append(modulus_now)
            if len(ref_times) >= len(div_times):
                start_pulse(now - ref_times[len(div_times) - 1])
            continue

        modes = moved
        theta += gained
        now = fixed
        if fixed == pulse_end:
            current = 0.0
            pulse_end = math.inf
        if fixed == next_sample:
            carrier = ratio * sample_index / samples_per_cycle
            sample_times.append(now)
            output.append(float(completed - carrier) + theta)
            if sample_index % samples_per_cycle == 0:
                ref_times.append(now)
                vctrl_samples.append(plant.vctrl(modes))
                if len(div_times) >= len(ref_times):
                    start_pulse(div_times[len(ref_times) - 1] - now)
            sample_index += 1
            next_sample = sample_index * step

    ref = np.array(ref_times)
    div = np.array(div_times)
    pairs = min(len(ref), len(div))
    return PulsedRun(ref, div, div[:pairs] - ref[:pairs], np.array(vctrl_samples),
                     np.array(moduli[:len(div)]), np.array(sample_times), np.array(output))
