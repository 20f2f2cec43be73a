# ----------------------------------------------------------------------------
# spur.py    fractional spur runs and line measurement
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from fractions import Fraction

import numpy as np
from scipy.ndimage import median_filter

from .events import ChargeCurve, simulate_pulsed
from .loop import Loop, checked
from .mash import Mash

LOBE          = 3
FLOOR_GAP     = 8
FLOOR_SPAN    = 64
LINE_RATIO_DB = 10.0
LOW_OFFSET    = 10e3
HIGH_OFFSET   = 125e6
SETTLE_CYCLES = 5000
RECORD_CYCLES = 1 << 17
SAMPLES       = 2

# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
# A phase tone of peak beta rad puts two sidebands of beta/2 beside the
# carrier (narrowband FM), so a line is given as 20*log10(beta/2) dBc. With
# a Hann window each bin is scaled so that a tone's power summed over its
# main lobe (+-LOBE bins) is (beta/2)^2, whatever its place between bins.

@dataclass(frozen=True)
class Spectrum:
    frequency: np.ndarray
    power:     np.ndarray
    bin_width: float


def spectrum(phase, rate):
    """One-sided spectrum of a phase sequence in rad, sampled at rate (Hz)."""
    rate = checked("rate", rate, positive=True)
    try:
        phase = np.asarray(phase, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("phase must be a sequence of numbers") from None
    if phase.ndim != 1 or len(phase) < 4 * (FLOOR_GAP + FLOOR_SPAN):
        raise ValueError(f"phase must be one sequence of at least {4 * (FLOOR_GAP + FLOOR_SPAN)} "
                         f"samples, got shape {phase.shape}")
    if not np.all(np.isfinite(phase)):
        raise ValueError("phase holds a value that is not finite")

    # mean and slope out, so a constant offset or a leftover frequency error leaves no line
    count = len(phase)
    index = np.arange(count)
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)

    window = np.hanning(count + 1)[:count]
    transform = np.fft.rfft(phase * window)
    power = np.abs(transform) ** 2 / (count * np.sum(window ** 2))
    return Spectrum(np.fft.rfftfreq(count, 1 / rate), power, rate / count)


# ----------------------------------------------------------------------------
# Lines
# ----------------------------------------------------------------------------
# The local floor of a bin is the median of the bins FLOOR_GAP to
# FLOOR_GAP + FLOOR_SPAN away on both sides, divided by ln 2, which is the mean
# of exponentially spread noise bins. A line is a local maximum whose lobe
# holds at least LINE_RATIO_DB more than the floor over the same bins.

@dataclass(frozen=True)
class Spur:
    offset:   float
    dbc:      float
    floor_db: float
    line:     bool


def _decibels(value):
    return 10 * math.log10(value) if value > 0 else -math.inf


def lines(spec, low=LOW_OFFSET, high=HIGH_OFFSET):
    """Every local maximum between low and high, each with its lobe level and floor."""
    low = checked("low", low, positive=True)
    high = checked("high", high, positive=True)
    if high <= low:
        raise ValueError(f"offset band {low} to {high} Hz is empty")
    power = spec.power
    if spec.frequency[-1] < high - spec.bin_width / 2 or low < LOBE * spec.bin_width:
        raise ValueError(f"spectrum of {spec.bin_width:.4g} Hz bins up to {spec.frequency[-1]:.4g} Hz "
                         f"cannot resolve {low:.4g} to {high:.4g} Hz")

    footprint = np.ones(2 * (FLOOR_GAP + FLOOR_SPAN) + 1, dtype=bool)
    footprint[FLOOR_SPAN:FLOOR_SPAN + 2 * FLOOR_GAP + 1] = False
    floor = median_filter(power, footprint=footprint, mode="mirror") / math.log(2)
    lobe = np.convolve(power, np.ones(2 * LOBE + 1), mode="same")

    padded = np.pad(power, LOBE, constant_values=-1.0)
    neighbours = np.lib.stride_tricks.sliding_window_view(padded, 2 * LOBE + 1)
    peak = power >= neighbours.max(axis=1)
    band = (spec.frequency >= low - spec.bin_width / 2) & (spec.frequency <= high + spec.bin_width / 2)

    found = []
    for k in np.nonzero(peak & band)[0]:
        noise = floor[k] * (2 * LOBE + 1)
        standing = lobe[k] >= noise * 10 ** (LINE_RATIO_DB / 10)
        level = lobe[k] - noise if standing else lobe[k]
        found.append(Spur(float(spec.frequency[k]), _decibels(level), _decibels(noise), bool(standing)))
    return found


def worst_spur(phase, rate, low=LOW_OFFSET, high=HIGH_OFFSET):
    """The strongest line between low and high. With no line standing above its
    floor, the strongest lobe of all is given as a bound, marked line=False."""
    found = lines(spectrum(phase, rate), low, high)
    if not found:
        raise ValueError("no spectrum bin lies in the offset band")
    standing = [spur for spur in found if spur.line]
    return max(standing or found, key=lambda spur: spur.dbc)


def worst_of(spurs):
    """The spur with the highest level; a missing one is refused."""
    spurs = list(spurs)
    if not spurs or any(not isinstance(spur, Spur) for spur in spurs):
        raise ValueError(f"worst_of needs spurs, got {spurs!r}")
    for spur in spurs:
        if math.isnan(spur.dbc):
            raise ValueError(f"spur at {spur.offset} Hz has no level")
    return max(spurs, key=lambda spur: spur.dbc)


# ----------------------------------------------------------------------------
# Spur run
# ----------------------------------------------------------------------------
# The loop starts in lock at the charge curve's zero, runs SETTLE_CYCLES that
# are thrown away, then records the oscillator phase at twice the reference
# rate, so that 125 MHz lies inside the spectrum and not on its edge.

@dataclass(frozen=True)
class SpurRun:
    spur:   Spur
    phase:  np.ndarray
    rate:   float
    lag_ps: tuple


def spur_run(loop, charge, L, K, dither_en=1, vctrl=0.33, settle=SETTLE_CYCLES,
             record=RECORD_CYCLES, low=LOW_OFFSET, high=HIGH_OFFSET):
    if not isinstance(loop, Loop):
        raise ValueError(f"loop must be a Loop, got {loop!r}")
    if not isinstance(charge, ChargeCurve):
        charge = ChargeCurve(charge)
    for name, value in (("settle", settle), ("record", record)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"{name} must be a count of cycles, got {value!r}")
    mash = Mash(L, K, dither_en)
    ratio = Fraction(256 * L + K, 256)
    run = simulate_pulsed(loop, settle + record, mash.step, charge, ratio, vctrl=vctrl,
                          samples_per_cycle=SAMPLES)
    kept = run.output_phase[SAMPLES * settle:SAMPLES * (settle + record)]
    if len(kept) != SAMPLES * record:
        raise RuntimeError(f"spur run gave {len(kept)} samples, {SAMPLES * record} expected")
    rate = SAMPLES * loop.fref
    phase = 2 * math.pi * kept
    lag = run.phase_error[settle:]
    return SpurRun(worst_spur(phase, rate, low, high), phase, rate,
                   (float(lag.min() * 1e12), float(lag.max() * 1e12)))
