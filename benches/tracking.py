#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tracking.py    control window after a temperature and supply drift
# ----------------------------------------------------------------------------

import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from fractions import Fraction
from itertools import permutations
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import blocks  # noqa: E402
from model.loop import FREF  # noqa: E402
from model.tuning import BANDS, Tuning  # noqa: E402
from model.window import WINDOW, ratios, searched_bands  # noqa: E402

# Temperature and supply extremes of the specification (name, degC, V). The
# ring runs slowest near 25 C rather than at 125 C, so room temperature at the
# low supply is taken as an extreme too.
EXTREMES = (("cold_high", -40, 0.735),
            ("hot_low",   125, 0.665),
            ("cold_low",  -40, 0.665),
            ("hot_high",  125, 0.735),
            ("room_low",   25, 0.665))

PARALLEL = 2


class TrackingError(Exception):
    pass


@dataclass(frozen=True)
class Extreme:
    name:        str
    temperature: float
    vdd:         float
    tuning:      Tuning
    vmid:        float


@dataclass(frozen=True)
class Drift:
    search:    Extreme
    settle:    Extreme
    ratio:     Fraction
    band:      int
    vlock:     float
    vctrl:     float
    margin_mv: float
    move_pct:  float


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
# One file an extreme: a 'vmid V' line and 'band vctrl_v frequency_hz' rows.

def write_extreme(path, tuning, vmid, temperature, vdd):
    lines = [f"# ring tuning at {temperature:g} C and {vdd:g} V, measured by benches/tracking.py",
             f"vmid {vmid:.6f}",
             "# band  vctrl_v  frequency_hz"]
    for band, rows in sorted(tuning.items()):
        lines += [f"{band:4d}  {vctrl:.4f}  {frequency:.6e}" for vctrl, frequency in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_extreme(path, name="", temperature=math.nan, vdd=math.nan):
    path = Path(path)
    if not path.is_file():
        raise TrackingError(f"tuning table {path} does not exist")
    table, vmid = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if words[0] == "vmid" and len(words) == 2:
                vmid.append(float(words[1]))
            elif len(words) == 3:
                table.setdefault(int(words[0]), []).append((float(words[1]), float(words[2])))
            else:
                raise ValueError
        except ValueError:
            raise TrackingError(f"{path}:{number}: expected 'vmid V' or 'band vctrl_v frequency_hz', "
                                f"got '{line.strip()}'") from None
    if len(vmid) != 1 or not math.isfinite(vmid[0]) or not 0 < vmid[0] < 1:
        raise TrackingError(f"{path}: one vmid between 0 and 1 V is needed, found {vmid}")
    try:
        tuning = Tuning(table)
    except ValueError as error:
        raise TrackingError(f"{path}: {error}") from None
    return Extreme(name or path.stem, temperature, vdd, tuning, vmid[0])


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------

def drifts(search, settle, targets, window=WINDOW, fref=FREF):
    """Every point at which the loop settles at the settle extreme, for each
    band that the search at the search extreme can end on."""
    found = []
    for L, K in targets:
        ratio = Fraction(256 * L + K, 256)
        frequency = float(ratio) * fref
        for band in searched_bands(search.tuning, L, K, search.vmid, fref):
            vlock = search.tuning.vctrl_for(band, frequency)
            vctrl = settle.tuning.vctrl_for(band, frequency)
            margin = min(vctrl - window[0], window[1] - vctrl) * 1e3
            move = (settle.tuning.frequency(band, vlock) / frequency - 1) * 100
            found.append(Drift(search, settle, ratio, band, vlock, vctrl, margin, move))
    return found


def worst_drifts(extremes, targets, window=WINDOW, fref=FREF):
    """The least margin of every ordered pair of extremes, keyed by the pair's names."""
    if len(extremes) < 2:
        raise TrackingError(f"{len(extremes)} extreme(s), two or more needed")
    names = [extreme.name for extreme in extremes]
    if len(set(names)) != len(names):
        raise TrackingError(f"extremes are named twice: {names}")
    targets = list(targets)
    if not targets:
        raise TrackingError("no targets")
    worst = {}
    for search, settle in permutations(extremes, 2):
        cases = drifts(search, settle, targets, window, fref)
        if not cases:
            raise TrackingError(f"the search at {search.name} ends on no band")
        worst[(search.name, settle.name)] = min(cases, key=lambda case: case.margin_mv)
    for case in worst.values():
        if not all(math.isfinite(value) for value in (case.vlock, case.vctrl, case.margin_mv, case.move_pct)):
            raise TrackingError(f"search at {case.search.name}, settle at {case.settle.name}: a value is not finite")
    return worst


def worst_of(worst):
    return min(worst.values(), key=lambda case: case.margin_mv)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def extreme_header(text, temperature, vdd):
    """The corner's header with its temperature and supply replaced."""
    for pattern, line in ((r"^\.temp\s+\S+\s*$", f".temp {temperature:g}"),
                          (r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}")):
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise TrackingError(f"the header holds {count} lines matching {pattern!r}, one expected")
    return text


def measure_extreme(pool, folder, header, netlist, name, temperature, vdd):
    """Submit the rest point and the tuning runs of one extreme in its own folder."""
    here = Path(folder) / name
    here.mkdir(parents=True, exist_ok=True)

    # Each extreme runs on a copy of the corner's header with .temp and vdd
    # changed, written into its own folder, so process and passives stay the corner's.
    local = here / "header.spice"
    local.write_text(extreme_header(Path(header).read_text(), temperature, vdd))

    rest = pool.submit(blocks.simulate, here, "rest", blocks.rest_deck(local, netlist, vdd))
    runs = [pool.submit(blocks.tuning_run, here, local, netlist, vdd, codes, f"tuning_{index}")
            for index, codes in enumerate(blocks.TUNING_SPLIT, 1)]
    return here, rest, runs


def collect_extreme(here, rest, runs, name, temperature, vdd):
    try:
        vmid = blocks.printed(rest.result(), "v(vmid)")
        table = {}
        for job in runs:
            table.update(job.result())
    except blocks.BlockError as error:
        raise TrackingError(f"{name}: {error}") from None
    missing = [band for band in range(BANDS) if band not in table]
    if missing:
        raise TrackingError(f"{name}: no tuning for bands {missing}")
    path = here / "tuning.txt"
    write_extreme(path, table, vmid, temperature, vdd)
    return read_extreme(path, name, temperature, vdd)


def measure(folder, header, netlist, corner_params, extremes=EXTREMES):
    folder, header, netlist = Path(folder), Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise TrackingError(f"{path} is missing")
    try:
        blocks.check_corner(header, corner_params)
    except blocks.BlockError as error:
        raise TrackingError(str(error)) from None
    with ThreadPoolExecutor(PARALLEL) as pool:
        started = [(measure_extreme(pool, folder, header, netlist, *extreme), extreme) for extreme in extremes]
        try:
            return [collect_extreme(*jobs, *extreme) for jobs, extreme in started]
        except TrackingError:
            pool.shutdown(cancel_futures=True)
            raise


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(extremes, worst):
    lines = [f"vmid_{extreme.name}_v = {extreme.vmid:.4f}" for extreme in extremes]
    for (search, settle), case in worst.items():
        lines += [f"margin_{search}_to_{settle}_mv = {case.margin_mv:.2f}",
                  f"move_{search}_to_{settle}_pct = {case.move_pct:.3f}"]
    case = worst_of(worst)
    lines += [f"margin_mv = {case.margin_mv:.2f}",
              f"worst_ratio = {float(case.ratio):.5f}",
              f"worst_band = {case.band}",
              f"worst_search_temp_c = {case.search.temperature:g}",
              f"worst_search_vdd_v = {case.search.vdd:g}",
              f"worst_settle_temp_c = {case.settle.temperature:g}",
              f"worst_settle_vdd_v = {case.settle.vdd:g}",
              f"worst_vlock_v = {case.vlock:.4f}",
              f"worst_vctrl_v = {case.vctrl:.4f}",
              f"worst_move_pct = {case.move_pct:.3f}"]
    return lines


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{key}"] for key in ("HEADER", "NETLIST", "DIR"))
        corner = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("rscale", "cscale", "wirescale")}
    except KeyError as error:
        sys.exit(f"tracking.py: runs under signoff, which sets SIGNOFF_HEADER, _NETLIST, _DIR, _RSCALE, "
                 f"_CSCALE and _WIRESCALE ({error} is missing)")
    try:
        extremes = measure(folder, header, netlist, corner)
        worst = worst_drifts(extremes, ratios())
        lines = report(extremes, worst)
    except TrackingError as error:
        sys.exit(f"tracking.py: {error}")
    case = worst_of(worst)
    print(f"# worst: search at {case.search.name}, settle at {case.settle.name}", file=sys.stderr)
    print("\n".join(lines))
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
