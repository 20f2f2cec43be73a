#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tracking.py    control window after a temperature and supply drift
# ----------------------------------------------------------------------------

import math
import os
import re
import resource
import sys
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

# second deck of the band sweep, and the bands swept past the last one read
SECOND = blocks.TUNING_SPLIT[1]
SPARE  = 1


class TrackingError(Exception):
    pass


class MissingBand(TrackingError):
    def __init__(self, name, band):
        super().__init__(f"{name}: band {band} is read but was not swept")
        self.name, self.band = name, band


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


def read_extreme(path, name="", temperature=math.nan, vdd=math.nan, complete=True):
    """The extreme of a table file. With complete false the table may lack
    bands, and reading one of them later raises MissingBand."""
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
    name = name or path.stem
    try:
        tuning = Tuning(table) if complete else SweptTuning(table, name)
    except ValueError as error:
        raise TrackingError(f"{path}: {error}") from None
    return Extreme(name, temperature, vdd, tuning, vmid[0])


class SweptTuning(Tuning):
    """Tuning of the bands swept so far. Reading any other band raises
    MissingBand, and every band read is noted in read."""

    def __init__(self, table, name):
        if not table:
            raise ValueError("no band was swept")

        # The missing bands borrow a swept band's rows so that Tuning checks
        # the swept ones, and are then dropped.
        borrowed = next(iter(table.values()))
        checked = Tuning(dict(table) | {band: borrowed for band in range(BANDS) if band not in table})
        self.points = {band: checked.points[band] for band in table}
        self.name, self.read = name, set()

    def lookup(self, band):
        if band not in self.points:
            raise MissingBand(self.name, band)
        self.read.add(band)

    def _segment(self, band, v, side=1):
        self.lookup(band)
        return super()._segment(band, v, side)

    def vctrl_for(self, band, frequency):
        self.lookup(band)
        return super().vctrl_for(band, frequency)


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


class Sweep:
    """Rest point and band sweep of one extreme, in its own folder."""

    def __init__(self, folder, header, netlist, name, temperature, vdd):
        self.name, self.temperature, self.vdd, self.netlist = name, temperature, vdd, netlist
        self.here = Path(folder) / name
        self.here.mkdir(parents=True, exist_ok=True)

        # Each extreme runs on a copy of the corner's header with .temp and
        # vdd changed, so process and passives stay the corner's.
        self.header = self.here / "header.spice"
        self.header.write_text(extreme_header(Path(header).read_text(), temperature, vdd))
        self.table, self.vmid, self.through = {}, None, None

    def run(self, job, *arguments, **options):
        try:
            return job(*arguments, **options)
        except blocks.BlockError as error:
            raise TrackingError(f"{self.name}: {error}") from None

    def begin(self):
        output = self.run(blocks.simulate, self.here, "rest", blocks.rest_deck(self.header, self.netlist, self.vdd))
        self.vmid = self.run(blocks.printed, output, "v(vmid)")
        for index, codes in enumerate(blocks.TUNING_SPLIT[:-1], 1):
            self.table.update(self.run(blocks.tuning_run, self.here, self.header, self.netlist, self.vdd, codes,
                                       f"tuning_{index}"))

    def extend(self, through, name=f"tuning_{len(blocks.TUNING_SPLIT)}"):
        """Sweep the second deck up to and with band through, or skip it for None."""
        if through is None:
            return
        self.table.update(self.run(blocks.tuning_run, self.here, self.header, self.netlist, self.vdd, SECOND, name,
                                   through=through))
        self.through = through

    def extreme(self):
        path = self.here / "tuning.txt"
        write_extreme(path, self.table, self.vmid, self.temperature, self.vdd)
        return read_extreme(path, self.name, self.temperature, self.vdd, complete=len(self.table) == BANDS)


# ----------------------------------------------------------------------------
# Bands read
# ----------------------------------------------------------------------------
# The figures read only the bands that a search tries or ends on, so the
# second deck stops after the last band of it that they read, SPARE bands
# later, and is skipped when they read none of it. Those bands are first
# found with the second deck's bands estimated from the first deck's. A deck
# cut short keeps its plateaus to the last digit, and a band that the
# figures then read but that was not swept runs that extreme's second deck
# in full.

def estimates(table):
    """Two estimates of the second deck's rows from the first deck's table.

    Band 16 + k takes band 16's period plus the step in period from band 0
    to band k. In the second estimate that step is scaled by the ratio that
    bands 17 and 18 show against bands 1 and 2. In the tracking bench's
    whole sweeps at tt and ss (schematic, pre-layout) the first estimate
    lay above every band of the second deck by up to 5.2% and the second
    below it by up to 7.5%."""
    top = 1 << (blocks.BITS - 1)
    period = {band: [1 / frequency for _, frequency in rows] for band, rows in table.items()}
    found = ({}, {})
    for level, (vctrl, _) in enumerate(table[0]):
        step = [period[band][level] - period[0][level] for band in range(top)]
        scale = ((period[top + 1][level] - period[top][level]) / step[1]
                 + (period[top + 2][level] - period[top][level]) / step[2]) / 2
        for band in SECOND:
            lower = step[band - top]
            for rows, value in zip(found, (period[top][level] + lower, period[top][level] + lower * scale)):
                rows.setdefault(band, []).append((vctrl, 1 / value))
    return found


def second_deck_ends(sweeps, targets):
    """{name: last band of the second deck to sweep, or None to skip it}."""
    whole = {sweep.name: SECOND[-1] for sweep in sweeps}
    read = {sweep.name: set() for sweep in sweeps}
    try:
        for index in range(2):
            guessed = []
            for sweep in sweeps:
                tuning = SweptTuning(sweep.table | estimates(sweep.table)[index], sweep.name)
                guessed.append(Extreme(sweep.name, sweep.temperature, sweep.vdd, tuning, sweep.vmid))
            worst_drifts(guessed, targets)
            for extreme in guessed:
                read[extreme.name] |= extreme.tuning.read
    except (ArithmeticError, KeyError, ValueError, TrackingError):
        return whole
    ends = {}
    for name, bands in read.items():
        last = max(bands & set(SECOND), default=None)
        ends[name] = None if last is None else min(last + SPARE, SECOND[-1])
    return ends


def measure(folder, header, netlist, corner_params, extremes=EXTREMES, targets=None):
    """The extremes with their tunings, and the worst drift of every ordered pair."""
    folder, header, netlist = Path(folder), Path(header).resolve(), Path(netlist).resolve()
    targets = list(ratios() if targets is None else targets)
    for path in (header, netlist):
        if not path.is_file():
            raise TrackingError(f"{path} is missing")
    try:
        blocks.check_corner(header, corner_params)
    except blocks.BlockError as error:
        raise TrackingError(str(error)) from None

    sweeps = [Sweep(folder, header, netlist, *extreme) for extreme in extremes]
    for sweep in sweeps:
        sweep.begin()
    ends = second_deck_ends(sweeps, targets)
    for sweep in sweeps:
        sweep.extend(ends[sweep.name])

    while True:
        found = [sweep.extreme() for sweep in sweeps]
        try:
            return found, worst_drifts(found, targets)
        except MissingBand as missing:
            sweep = next(sweep for sweep in sweeps if sweep.name == missing.name)
            if sweep.through == SECOND[-1]:
                raise
            print(f"# {missing}; its second deck is swept in full", file=sys.stderr)
            sweep.extend(SECOND[-1], name=f"tuning_{len(blocks.TUNING_SPLIT)}_whole")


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
        extremes, worst = measure(folder, header, netlist, corner)
        lines = report(extremes, worst)
    except TrackingError as error:
        sys.exit(f"tracking.py: {error}")
    for extreme in extremes:
        print(f"# {extreme.name}: bands {min(extreme.tuning.points)} to {max(extreme.tuning.points)} swept",
              file=sys.stderr)
    case = worst_of(worst)
    print(f"# worst: search at {case.search.name}, settle at {case.settle.name}", file=sys.stderr)
    print("\n".join(lines))
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
