#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py    fujor_trim step, range and monotonicity at one corner
# ----------------------------------------------------------------------------
# The DAC current is measured at every code by operating points with the ring
# as its load. The ring's frequency is measured by short transients at the
# codes in RING_CODES, and every other code's frequency is interpolated from
# its measured fixed-branch current on a fit of frequency against that current.

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from decks import fill  # noqa: E402
from ngspice import run_batch  # noqa: E402
from waves import crossings, read_paired  # noqa: E402

DECKS      = ROOT / "benches" / "trim"
CODES      = 128
MIDDLE     = 64
BITS       = 7

# ring runs
RING_CODES = (0, 32, 63, 64, 65, 96, 127)
BAND       = 16
VCTRL      = 0.325
SUPPLIES   = (0.665, 0.735)
STOP       = 6e-9
SETTLE     = 1.5e-9
STEP       = 1e-12
FIT_ORDER  = 2


class TrimError(Exception):
    pass


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

POINT = re.compile(r"^trim_point\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def dac_points(output, count=CODES):
    """(trim current, fixed-branch current) arrays by code from the DAC run's
    trim_point lines. Every code must appear exactly once."""
    rows = {}
    for code, trim, fixed in POINT.findall(output):
        try:
            index, values = int(float(code)), (float(trim), float(fixed))
        except ValueError:
            raise TrimError(f"unreadable DAC point: {code} {trim} {fixed}") from None
        if index in rows or not 0 <= index < count:
            raise TrimError(f"DAC point for code {index} repeated or out of range")
        rows[index] = values
    missing = [code for code in range(count) if code not in rows]
    if missing:
        raise TrimError(f"no DAC point for codes {missing[:8]}{' ...' if len(missing) > 8 else ''}")
    table = np.array([rows[code] for code in range(count)])
    return table[:, 0], table[:, 1]


def control_current(output):
    """Current of the ring's control input from the DAC run, A."""
    found = re.findall(r"^control_current\s+(\S+)\s*$", output, re.M)
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise TrimError("the DAC run gave no control current") from None


def frequency(time, wave, level, settle=SETTLE, least=4):
    """Mean frequency of the rising crossings of wave after settle, Hz."""
    rises = crossings(time, wave, level)
    rises = rises[rises >= settle]
    if len(rises) < least:
        raise TrimError(f"{len(rises)} rising edges after {settle * 1e9:g} ns, {least} needed")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def fitted(currents, frequencies, order=FIT_ORDER):
    """Polynomial of frequency against fixed-branch current through the measured points."""
    currents, frequencies = np.asarray(currents, float), np.asarray(frequencies, float)
    if len(currents) <= order or len(np.unique(currents)) <= order:
        raise TrimError(f"{len(currents)} ring points cannot fit order {order}")
    if not np.all(np.isfinite(currents)) or not np.all(np.isfinite(frequencies)):
        raise TrimError("ring points hold a value that is not finite")
    scale = np.mean(currents)
    return np.poly1d(np.polyfit(currents / scale, frequencies, order)), scale


def code_frequencies(fixed, ring_currents, ring_frequencies):
    """Frequency at every code from its fixed-branch current on the fit."""
    curve, scale = fitted(ring_currents, ring_frequencies)
    return curve(np.asarray(fixed, float) / scale)


def steps_pct(frequencies):
    """Step from each code to the next, % of the lower code's frequency."""
    frequencies = np.asarray(frequencies, float)
    if len(frequencies) < 2:
        raise TrimError("fewer than two codes")
    return 100 * np.diff(frequencies) / frequencies[:-1]


def reversals(values):
    """Codes whose successor does not rise above them."""
    return int(np.count_nonzero(np.diff(np.asarray(values, float)) <= 0))


def range_pct(frequencies, middle=MIDDLE):
    """Reach below and above the middle code, each % of its frequency."""
    frequencies = np.asarray(frequencies, float)
    centre = frequencies[middle]
    return 100 * (centre - frequencies[0]) / centre, 100 * (frequencies[-1] - centre) / centre


def figures(trim, fixed, ring_codes, ring_frequencies):
    """The bench's figures from the DAC table and the ring runs."""
    if len(ring_codes) != len(ring_frequencies):
        raise TrimError("ring codes and frequencies differ in number")
    codes = list(ring_codes)
    ring_currents = [fixed[code] for code in codes]
    every = code_frequencies(fixed, ring_currents, ring_frequencies)
    steps = steps_pct(every)
    below, above = range_pct(every)
    values = {
        "step_mid_pct": steps[MIDDLE],
        "step_min_pct": float(steps.min()),
        "step_max_pct": float(steps.max()),
        "step_min_code": int(np.argmin(steps)),
        "step_max_code": int(np.argmax(steps)),
        "nonmonotonic_codes": max(reversals(trim), reversals(fixed), reversals(every)),
        "range_pct": min(below, above),
        "range_below_pct": below,
        "range_above_pct": above,
        "trim_mid_ua": trim[MIDDLE] * 1e6,
        "trim_lsb_na": (trim[MIDDLE] - trim[MIDDLE - 1]) * 1e9,
        "fixed_mid_ua": fixed[MIDDLE] * 1e6,
    }
    if MIDDLE - 1 in codes and MIDDLE + 1 in codes:
        measured = dict(zip(codes, ring_frequencies))
        values["step_mid_measured_pct"] = 100 * (measured[MIDDLE + 1] - measured[MIDDLE - 1]) / 2 / measured[MIDDLE]
    return values


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def band_lines(code):
    return "\n".join(f"Vband{bit} band{bit}_in 0 {{vdd*{(code >> bit) & 1}}}\nRband{bit} band{bit}_in band{bit} 1k"
                     for bit in range(5))


def code_lines(code, supply):
    return [f"alter vbit{bit} dc = {supply * ((code >> bit) & 1):g}" for bit in range(BITS)]


def ring_runs(vdd):
    """(name, code, supply) of every ring transient, and their control lines."""
    runs = [(f"code{code}", code, vdd) for code in RING_CODES]
    runs += [(f"supply{index}", MIDDLE, supply) for index, supply in enumerate(SUPPLIES)]
    lines = []
    for name, code, supply in runs:
        lines += [f"alter vdd dc = {supply:g}", *code_lines(code, supply),
                  f"tran {STEP:g} {STOP:g} 0 {STEP:g}", f"wrdata {name}.txt v(ck)"]
    return runs, "\n".join(lines)


def main():
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("trim.py: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        # DAC current at every code
        text = fill(DECKS / "dac.sp", error=TrimError, header=header, netlist=netlist)
        output, dac_seconds = run_batch(folder, "dac", text, error=TrimError)
        trim, fixed = dac_points(output)
        control = control_current(output)

        # ring frequency at the measured codes and supplies
        runs, lines = ring_runs(vdd)
        text = fill(DECKS / "ring.sp", error=TrimError, header=header, netlist=netlist, band=BAND,
                    bands=band_lines(BAND), vctrl=f"{VCTRL:g}", runs=lines)
        _, ring_seconds = run_batch(folder, "ring", text, error=TrimError)
        measured = {}
        for name, _, supply in runs:
            time, wave = read_paired(folder / f"{name}.txt", 1, error=TrimError, merged=True)
            measured[name] = frequency(time, wave, supply / 2)

        values = figures(trim, fixed, RING_CODES, [measured[f"code{code}"] for code in RING_CODES])
    except TrimError as error:
        sys.exit(f"trim.py: {error}")

    centre = measured[f"code{MIDDLE}"]
    values["f_mid_ghz"] = centre / 1e9
    values["supply_move_pct"] = 100 * (measured["supply1"] - measured["supply0"]) / centre
    values["fixed_share_pct"] = 100 * fixed[MIDDLE] / (fixed[MIDDLE] + control)
    values["cpu_s"] = dac_seconds + ring_seconds
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for code in RING_CODES:
        print(f"f_code{code}_ghz = {measured[f'code{code}'] / 1e9:.6g}")
    if not math.isfinite(values["step_min_pct"]):
        sys.exit("trim.py: the step is not finite")


if __name__ == "__main__":
    main()
