# ----------------------------------------------------------------------------
# events.py    event-driven phase-domain loop simulation
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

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


def _edge_time(plant, generator, state, target, span):
    """Time after which the oscillator phase reaches target, within span."""
    frequency = plant.frequency(state)
    if frequency <= 0:
        raise ValueError(f"oscillator frequency fell to {frequency:.4g} Hz")
    low, high = 0.0, span
    step = min(max((target - state[3]) / frequency, 0.0), span)
    for _ in range(NEWTON_LIMIT):
        moved = expm(generator * step) @ state
        error = moved[3] - target
        if error > 0:
            high = step
        else:
            low = step
        frequency = plant.frequency(moved)
        if frequency <= 0:
            raise ValueError(f"oscillator frequency fell to {frequency:.4g} Hz")
        update = step - error / frequency
        if not low <= update <= high:
            update = (low + high) / 2
        if abs(update - step) < TIME_TOLERANCE:
            return update
        step = update
    raise RuntimeError("divider edge time did not converge")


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
