#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# window.py    window detector thresholds, offset and power
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "tools")]

from model.window import WINDOW  # noqa: E402
import mismatch  # noqa: E402
from ngspice import run_batch  # noqa: E402
from tracking import EXTREMES, TrackingError, extreme_header  # noqa: E402

CELL  = "fujor_window"
SEEDS = range(1, 17)

# Thresholds come from DC sweeps of vctrl with hi and lo held by the bench, so
# that each sweep stays on one side of the hysteresis. The threshold is where
# the comparator's second stage (hi_b, lo_b) crosses vdd/2.
SWEEP  = (0.2, 0.45, 1e-3)
STAGES = {"hi": "hi_b", "lo": "lo_b"}

# operating point, input capacitance and power
REST_VCTRL   = 0.325
AC_FREQUENCY = 1e6

# loads of the bias's pump and ring outputs
CP_LOAD   = "35k"
RING_LOAD = "35k"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def read_rows(path, count):
    """Rows of a wrdata file written with wr_singlescale, each with count numbers."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != count:
            raise BenchError(f"{path}:{number}: {len(row)} columns, {count} expected")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path} holds fewer than two rows")
    return np.array(rows)


def crossing(vctrl, stage, level, rising):
    """vctrl where stage crosses level, once, in the given direction."""
    above = np.asarray(stage) > level
    steps = np.flatnonzero(above[1:] != above[:-1])
    if len(steps) != 1:
        raise BenchError(f"the stage crosses {level:.3f} V {len(steps)} times, once expected")
    index = steps[0]
    if above[index + 1] != rising:
        raise BenchError(f"the stage crosses {level:.3f} V {'falling' if rising else 'rising'} at "
                         f"vctrl = {vctrl[index]:.4f} V, the other way from the design")
    x0, x1, y0, y1 = vctrl[index], vctrl[index + 1], stage[index], stage[index + 1]
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def thresholds(rising_rows, falling_rows, vdd):
    """Thresholds, V: hi as vctrl rises and falls, lo as vctrl rises and falls. The
    columns are vctrl, hi_b and lo_b."""
    for rows in (rising_rows, falling_rows):
        if rows.shape[1] != 3:
            raise BenchError(f"{rows.shape[1]} columns, 3 expected")
    if rising_rows.shape != falling_rows.shape or not np.allclose(rising_rows[:, 0], falling_rows[:, 0]):
        raise BenchError("the two sweeps are on different vctrl points")
    vctrl, level = rising_rows[:, 0], vdd / 2

    # hi_b falls as vctrl rises, lo_b rises
    return {"hi_rise": crossing(vctrl, rising_rows[:, 1], level, False),
            "hi_fall": crossing(vctrl, falling_rows[:, 1], level, False),
            "lo_rise": crossing(vctrl, rising_rows[:, 2], level, True),
            "lo_fall": crossing(vctrl, falling_rows[:, 2], level, True)}


def margin_mv(levels, window=WINDOW):
    """Least distance of any threshold from either end of the window, mV."""
    if not levels:
        raise BenchError("no thresholds to judge")
    return min(min(level - window[0], window[1] - level) for level in levels) * 1e3


def hysteresis_mv(found):
    """Hysteresis of each comparator, mV."""
    return {"hi": (found["hi_rise"] - found["hi_fall"]) * 1e3,
            "lo": (found["lo_rise"] - found["lo_fall"]) * 1e3}


def offset_sigma_mv(nominal, seeded):
    """Worst rms offset of a threshold over the seeds, about the copy without mismatch, mV."""
    if len(seeded) < 2:
        raise BenchError(f"{len(seeded)} seeded copies, at least two needed")
    return max(math.sqrt(sum((found[name] - nominal[name]) ** 2 for found in seeded) / len(seeded))
               for name in nominal) * 1e3


def printed(output, name):
    """Value of a 'name = value' line that ngspice printed."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", output)
    if len(found) != 1:
        raise BenchError(f"ngspice printed {name} {len(found)} times, once expected")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number") from None


def capacitance_ff(current_imaginary, frequency=AC_FREQUENCY):
    """Capacitance from the imaginary part of the current into a 1 V AC source's node, fF."""
    value = current_imaginary / (2 * math.pi * frequency) * 1e15
    if value <= 0:
        raise BenchError(f"the input current leads by no quarter cycle ({current_imaginary:g} A)")
    return value


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def seeded_cell(text, seed, vtsigma):
    """fujor_window renamed fujor_window_seedN, every device with a delvtrand drawn from seed."""
    try:
        return mismatch.seeded(text, CELL, seed, vtsigma, rename=f"{CELL}_seed{seed}")
    except mismatch.MismatchError as error:
        raise BenchError(str(error)) from None


def sweep_deck(header, netlist, seeds_file, cell, vdd, rising, falling):
    """One copy swept with hi low and lo high, then with hi high and lo low."""
    lines = ["* window bench: thresholds with the outputs held", f".include {header}", f".include {netlist}"]
    if seeds_file:
        lines.append(f".include {seeds_file}")
    lines += [".option rshunt=1e9", "vdd vdd 0 {vdd}", "vwindow vdd_window 0 {vdd}",
              f"vctrl vctrl 0 {SWEEP[0]}", "vhi hi 0 0", f"vlo lo 0 {vdd:g}",
              "xbias vdd cp ring vmid 0 window vdd 0 fujor_bias",
              f"rcp vdd cp {CP_LOAD}", f"rring vdd ring {RING_LOAD}",
              f"xwindow vctrl window hi lo vdd_window 0 {cell}"]
    probes = f"v(xwindow.{STAGES['hi']}) v(xwindow.{STAGES['lo']})"
    sweep = f"dc vctrl {SWEEP[0]} {SWEEP[1] + SWEEP[2] / 2} {SWEEP[2]}"
    lines += [".control", "set wr_singlescale", sweep, f"wrdata {rising} {probes}",
              f"alter vhi dc={vdd:g}", "alter vlo dc=0", sweep, f"wrdata {falling} {probes}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def rest_deck(header, netlist, vdd):
    """Operating point at REST_VCTRL, then the input admittance. hi and lo carry no flip-flop
    load, because a kit flip-flop's latch left this operating point unsolved and no
    figure here depends on the load."""
    return "\n".join([
        "* window bench: power and input capacitance", f".include {header}", f".include {netlist}",
        ".option rshunt=1e9", "vdd vdd 0 {vdd}", "vwindow vdd_window 0 {vdd}",
        f"vctrl vctrl 0 dc {REST_VCTRL} ac 1",
        f"xbias vdd cp ring vmid 0 window_out vdd 0 fujor_bias",
        f"rcp vdd cp {CP_LOAD}", f"rring vdd ring {RING_LOAD}",
        "vsense window_out window 0",
        "xwindow vctrl window hi lo vdd_window 0 fujor_window",
        ".nodeset v(hi)=0 v(lo)=0 v(xwindow.hi_b)={vdd} v(xwindow.lo_b)={vdd}",
        ".control", "op",
        "let window_ua = -i(vwindow) * 1e6", "let ibias_ua = i(vsense) * 1e6",
        "let leak_pa = -i(vctrl) * 1e12", "let hi_v = v(hi)", "let lo_v = v(lo)",
        "print window_ua ibias_ua leak_pa hi_v lo_v",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        "let input_imag = -imag(vctrl#branch)", "print input_imag",
        ".endc", ".end", ""])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def condition(folder, header, netlist, vdd, seeds_file, cells):
    """Thresholds of every copy at one condition, one run a copy."""
    folder.mkdir(parents=True, exist_ok=True)
    found = []
    for cell in cells:
        rising, falling = f"{cell}_rising.txt", f"{cell}_falling.txt"
        run_batch(folder, cell, sweep_deck(header, netlist, seeds_file, cell, vdd, rising, falling), BenchError)
        found.append(thresholds(read_rows(folder / rising, 3), read_rows(folder / falling, 3), vdd))
    return found


def rest(folder, header, netlist, vdd):
    output, _ = run_batch(folder, "rest", rest_deck(header, netlist, vdd), BenchError)
    values = {name: printed(output, name) for name in ("window_ua", "ibias_ua", "leak_pa", "hi_v", "lo_v",
                                                        "input_imag")}
    if values["hi_v"] > vdd / 2 or values["lo_v"] > vdd / 2:
        raise BenchError(f"hi or lo is asserted at vctrl = {REST_VCTRL} V (hi {values['hi_v']:.3f} V, "
                         f"lo {values['lo_v']:.3f} V)")
    values["cap_ff"] = capacitance_ff(values["input_imag"])
    return values


def main():
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd, vtsigma = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VTSIGMA"])
    except (KeyError, ValueError) as error:
        sys.exit(f"window.py: runs under signoff, which sets SIGNOFF_HEADER, _NETLIST, _DIR, _VDD and _VTSIGMA "
                 f"({error})")
    try:
        # seeded copies
        text = netlist.read_text()
        seeds_file = folder / "cells_seeds.spice"
        seeds_file.write_text("\n\n".join(seeded_cell(text, seed, vtsigma) for seed in SEEDS) + "\n")
        cells = [CELL] + [f"{CELL}_seed{seed}" for seed in SEEDS]

        # the corner, then its temperature and supply extremes
        conditions = [("corner", None, vdd)] + [(name, temperature, supply) for name, temperature, supply in EXTREMES]
        results, rests = {}, {}
        for name, temperature, supply in conditions:
            here = folder / name
            here.mkdir(parents=True, exist_ok=True)
            used = header
            if temperature is not None:
                used = here / "header.spice"
                used.write_text(extreme_header(header.read_text(), temperature, supply))
            results[name] = condition(here, used, netlist, supply, seeds_file, cells)
            rests[name] = (supply, rest(here, used, netlist, supply))
    except (BenchError, TrackingError, OSError) as error:
        sys.exit(f"window.py: {error}")

    # figures
    corner = results["corner"][0]
    everything = [level for copies in results.values() for found in copies for level in found.values()]
    worst_margin = margin_mv(everything)
    hysteresis = {name: min(hysteresis_mv(copies[0])[name] for copies in results.values()) for name in STAGES}
    sigma = {name: offset_sigma_mv(copies[0], copies[1:]) for name, copies in results.items()}
    worst_sigma = max(sigma.values())
    for name, level in corner.items():
        print(f"{name}_v = {level:.5f}")
    print(f"margin_mv = {worst_margin:.3f}")
    for name, copies in results.items():
        levels = [level for found in copies for level in found.values()]
        print(f"margin_{name}_mv = {margin_mv(levels):.3f}")
        print(f"hi_rise_{name}_v = {copies[0]['hi_rise']:.5f}")
        print(f"lo_fall_{name}_v = {copies[0]['lo_fall']:.5f}")
    print(f"hysteresis_mv = {min(hysteresis.values()):.3f}")
    print(f"hysteresis_hi_mv = {hysteresis['hi']:.3f}")
    print(f"hysteresis_lo_mv = {hysteresis['lo']:.3f}")
    print(f"offset_3sigma_mv = {3 * worst_sigma:.3f}")
    print(f"offset_3sigma_corner_mv = {3 * sigma['corner']:.3f}")
    largest = max(abs(found[name] - copies[0][name]) for copies in results.values() for found in copies[1:]
                  for name in found)
    print(f"offset_max_mv = {largest * 1e3:.3f}")
    power = {name: supply * (values["window_ua"] + values["ibias_ua"]) for name, (supply, values) in rests.items()}
    values = rests["corner"][1]
    print(f"power_uw = {max(power.values()):.3f}")
    for name, watts in power.items():
        print(f"power_{name}_uw = {watts:.3f}")
    print(f"ibias_ua = {values['ibias_ua']:.3f}")
    print(f"supply_ua = {values['window_ua']:.3f}")
    print(f"vctrl_cap_ff = {values['cap_ff']:.3f}")
    print(f"vctrl_leak_pa = {max(values['leak_pa'] for _, values in rests.values()):.3f}")


if __name__ == "__main__":
    main()
