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
from dataclasses import dataclass, replace
from fractions import Fraction
from itertools import permutations
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import blocks  # noqa: E402
from model.loop import FREF  # noqa: E402
from model.tracking import MID_CODE, THRESHOLDS, TRIM_CODES, TrimTable, end_distance, track  # noqa: E402
from model.tuning import BANDS, Tuning  # noqa: E402
from model.window import WINDOW, ratios, searched_bands  # noqa: E402

sys.path.insert(0, str(ROOT / "tools"))
import decks  # noqa: E402
from waves import WaveError, crossings, read_named  # noqa: E402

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

# extremes swept at once, each in its own folder
PARALLEL = 3

# Trim run at one band of each extreme. The codes between those measured are
# interpolated linearly, and the band is the one nearest TRIM_TARGET at vmid.
TRIM_RUN_CODES  = (0, 32, MID_CODE, 96, TRIM_CODES - 1)
TRIM_LEVELS     = (0.2, 0.45)
TRIM_TARGET     = 3.6e9
TRIM_LEAD       = 2e-9
TRIM_PLATEAU    = 4e-9
TRIM_SKIP       = 1e-9
TRIM_RAMP       = 20e-12
TRIM_STEP       = 3e-12

# The two halves of a plateau must agree this closely, a sixth of the
# design's step, or the fixed branch had not settled.
TRIM_SETTLED_PCT = 0.05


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
    trim:        TrimTable = None


@dataclass(frozen=True)
class Drift:
    search:      Extreme
    settle:      Extreme
    ratio:       Fraction
    band:        int
    vlock:       float
    vctrl:       float
    margin_mv:   float
    move_pct:    float
    search_code: int = MID_CODE
    code:        int = MID_CODE
    vsearch:     float = math.nan

    @property
    def headroom(self):
        """Least distance of the trim from its ends, in codes, at either extreme."""
        return min(end_distance(self.search_code), end_distance(self.code))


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


# One trim file an extreme: a 'band B' line and 'code vctrl_v frequency_hz' rows.

def write_trim(path, band, rows, temperature, vdd):
    lines = [f"# ring against trim code at {temperature:g} C and {vdd:g} V, measured by benches/tracking.py",
             f"band {band}",
             "# code  vctrl_v  frequency_hz"]
    for code, points in sorted(rows.items()):
        lines += [f"{code:4d}  {vctrl:.4f}  {frequency:.6e}" for vctrl, frequency in points]
    Path(path).write_text("\n".join(lines) + "\n")


def read_trim(path):
    """(band, TrimTable) of a trim file."""
    path = Path(path)
    if not path.is_file():
        raise TrackingError(f"trim table {path} does not exist")
    rows, band = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if words[0] == "band" and len(words) == 2:
                band.append(int(words[1]))
            elif len(words) == 3:
                rows.setdefault(int(words[0]), []).append((float(words[1]), float(words[2])))
            else:
                raise ValueError
        except ValueError:
            raise TrackingError(f"{path}:{number}: expected 'band B' or 'code vctrl_v frequency_hz', "
                                f"got '{line.strip()}'") from None
    if len(band) != 1 or not 0 <= band[0] < BANDS:
        raise TrackingError(f"{path}: one band from 0 to {BANDS - 1} is needed, found {band}")
    try:
        return band[0], TrimTable(rows)
    except ValueError as error:
        raise TrackingError(f"{path}: {error}") from None


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------

def drifts(search, settle, targets, window=WINDOW, fref=FREF, thresholds=None):
    """Every point at which the loop settles at the settle extreme, for each
    band that the search at the search extreme can end on. With a trim table
    at both extremes the trim starts at mid-code and tracks at the search
    extreme, then again at the settle extreme; without one it stays at
    mid-code."""
    found, thresholds = [], thresholds or THRESHOLDS
    tracking = search.trim is not None and settle.trim is not None
    for L, K in targets:
        ratio = Fraction(256 * L + K, 256)
        frequency = float(ratio) * fref
        for band in searched_bands(search.tuning, L, K, search.vmid, fref):
            vlock = search.tuning.vctrl_for(band, frequency)
            move = (settle.tuning.frequency(band, vlock) / frequency - 1) * 100
            if tracking:
                first = track(search.tuning, search.trim, band, frequency, MID_CODE, thresholds)
                last = track(settle.tuning, settle.trim, band, frequency, first.code, thresholds)
                codes, vsearch, vctrl = (first.code, last.code), first.vctrl, last.vctrl
            else:
                codes, vsearch, vctrl = (MID_CODE, MID_CODE), vlock, settle.tuning.vctrl_for(band, frequency)
            margin = min(vctrl - window[0], window[1] - vctrl) * 1e3
            found.append(Drift(search, settle, ratio, band, vlock, vctrl, margin, move, *codes, vsearch))
    return found


def pair_drifts(extremes, targets, window=WINDOW, fref=FREF, thresholds=None):
    """Every drift of every ordered pair of extremes, keyed by the pair's names."""
    if len(extremes) < 2:
        raise TrackingError(f"{len(extremes)} extreme(s), two or more needed")
    names = [extreme.name for extreme in extremes]
    if len(set(names)) != len(names):
        raise TrackingError(f"extremes are named twice: {names}")
    if len({extreme.trim is None for extreme in extremes}) != 1:
        raise TrackingError("some extremes have a trim table and some have none")
    targets = list(targets)
    if not targets:
        raise TrackingError("no targets")
    found = {}
    for search, settle in permutations(extremes, 2):
        try:
            cases = drifts(search, settle, targets, window, fref, thresholds)
        except ValueError as error:
            raise TrackingError(f"search at {search.name}, settle at {settle.name}: {error}") from None
        if not cases:
            raise TrackingError(f"the search at {search.name} ends on no band")
        for case in cases:
            if not all(math.isfinite(value) for value in (case.vlock, case.vctrl, case.margin_mv, case.move_pct)):
                raise TrackingError(f"search at {search.name}, settle at {settle.name}: a value is not finite")
        found[(search.name, settle.name)] = cases
    return found


def worst_drifts(extremes, targets, window=WINDOW, fref=FREF, thresholds=None):
    """The least margin of every ordered pair of extremes, keyed by the pair's names."""
    return least_margins(pair_drifts(extremes, targets, window, fref, thresholds))


def least_margins(cases):
    return {pair: min(found, key=lambda case: case.margin_mv) for pair, found in cases.items()}


def least_headroom(cases):
    """The drift whose trim comes nearest an end over every pair."""
    return min((case for found in cases.values() for case in found), key=lambda case: case.headroom)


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


# ----------------------------------------------------------------------------
# Trim run
# ----------------------------------------------------------------------------
# Each trim code runs in its own copy of the ring, its bias and its loads,
# all in one transient at one band, with hold low as in lock. The filter of
# the fixed branch (2 us by design) would take far longer than a plateau to
# follow a code, so an operating point of the copies with the rings disabled
# gives each filter node its level, and the transient starts it there. Every
# copy then holds each vctrl level in turn.

def filter_node(netlist):
    """The node of fujor_ring that Rfilter and Cfilter share."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+fujor_ring\b(.*?)^\.ends", text)
    if not body:
        raise TrackingError(f"{netlist} holds no fujor_ring")
    nodes = []
    for name in ("Rfilter", "Cfilter"):
        lines = re.findall(rf"(?im)^{name}\s+(\S+)\s+(\S+)\s", body[1])
        if len(lines) != 1:
            raise TrackingError(f"fujor_ring holds {len(lines)} lines for {name}, one expected")
        nodes.append({node.lower() for node in lines[0]})
    shared = nodes[0] & nodes[1]
    if len(shared) != 1:
        raise TrackingError(f"Rfilter and Cfilter of fujor_ring share the nodes {sorted(shared)}, one expected")
    return shared.pop()


def trim_schedule(levels):
    """(start, vctrl) of every plateau, and the run's stop time."""
    plateaus = [(TRIM_LEAD + index * TRIM_PLATEAU, level) for index, level in enumerate(levels)]
    return plateaus, TRIM_LEAD + len(levels) * TRIM_PLATEAU


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points) + ")"


def control_pwl(plateaus):
    points = [(0, plateaus[0][1])]
    for start, level in plateaus[1:]:
        points += [(start - TRIM_RAMP, points[-1][1]), (start, level)]
    return pwl(points)


def code_pins(code, suffix, vdd):
    return " ".join(f"trim{bit}{suffix}" for bit in range(7)), "\n".join(
        f"Vtrim{bit}{suffix} tset{bit}{suffix} 0 {vdd * (code >> bit & 1):.6g}\n"
        f"Rtrim{bit}{suffix} tset{bit}{suffix} trim{bit}{suffix} 1k" for bit in range(7))


def op_copy(code, vdd):
    pins, sources = code_pins(code, f"_{code}", vdd)
    return (f"* trim code {code}\n"
            f"Xring_{code}  vctrl 0 0 0 0 0 0 0 ibias_{code} ck_{code} vdd 0  fujor_ring\n"
            f"Xbias_{code}  en ibias_cp_{code} ibias_{code} vmid_{code} ibias_trim_{code} 0 vdd 0  fujor_bias\n"
            f"Xtrim_{code}  {pins} ibias_trim_{code} ibias_{code} vdd 0  fujor_trim\n"
            f"Rpump_{code}  vdd ibias_cp_{code} 20k\n{sources}")


def run_copy(code, vdd):
    pins, sources = code_pins(code, f"_{code}", vdd)
    return (f"* trim code {code}\n"
            f"Xring_{code}  vctrl_{code} band0 band1 band2 band3 band4 en 0 ibias_{code} ck_{code} vdd 0  fujor_ring\n"
            f"Xbias_{code}  en ibias_cp_{code} ibias_{code} vmid_{code} ibias_trim_{code} 0 vdd 0  fujor_bias\n"
            f"Xtrim_{code}  {pins} ibias_trim_{code} ibias_{code} vdd 0  fujor_trim\n"
            f"Rpump_{code}  vdd ibias_cp_{code} 20k\n"
            f"R3_{code}  vset vctrl_{code} {{2.9k*rscale}}\n"
            f"Xbuffer_{code}  ck_{code} out_en clk_out_{code} vdd 0  fujor_outbuf\n"
            f"Xdivider_{code}  ck_{code} vdd vdd modout_{code} divided_{code} vdd 0 vdd modout_{code}  fujor_div23\n"
            f"Cout_{code}  clk_out_{code} 0 50f\n"
            f"Cnext_{code}  divided_{code} 0 1f\n"
            f"Croute_{code}  ck_{code} 0 {{0.3f*wirescale}}\n{sources}")


def op_deck(header, netlist, vdd, codes):
    return decks.fill(ROOT / "benches" / "tracking" / "trim_op.sp", TrackingError, header=header, netlist=netlist,
                      codes=" ".join(map(str, codes)), rings="\n\n".join(op_copy(code, vdd) for code in codes),
                      prints="\n".join(f"print v(ibias_{code})" for code in codes))


def trim_deck(header, netlist, vdd, band, codes, levels, data, presets, node):
    """The transient deck; presets is {code: filter node level in V}."""
    plateaus, stop = trim_schedule(levels)
    bands = "\n".join(f"Vband{bit} code{bit} 0 {vdd * (band >> bit & 1):.6g}\nRband{bit} code{bit} band{bit} 1k"
                      for bit in range(blocks.BITS))
    # vdd is preset too, or uic would start it at 0 and Cfilter, which is
    # tied to vdd, would lift its node by the supply at the first step.
    ic = f"v(vdd)={vdd:.6g} " + " ".join(f"v(xring_{code}.{node})={presets[code]:.6f} "
                                         f"v(ibias_{code})={presets[code]:.6f}" for code in codes)
    return decks.fill(ROOT / "benches" / "tracking" / "trim.sp", TrackingError, header=header, netlist=netlist,
                      band=band, codes=" ".join(map(str, codes)), bands=bands,
                      rings="\n\n".join(run_copy(code, vdd) for code in codes), presets=ic,
                      control=control_pwl(plateaus), stop=f"{stop:.6g}", step=f"{TRIM_STEP:.3g}", data=data,
                      probes=" ".join(f"v(ck_{code})" for code in codes))


def plateau_rows(time, clocks, plateaus, vdd, settled_pct=TRIM_SETTLED_PCT):
    """{code: [(vctrl, Hz), ...]} from the ck edges of each copy on each
    plateau. The two halves of each plateau must give the same frequency
    within settled_pct."""
    rows = {}
    for code, clock in clocks.items():
        edges = crossings(time, clock, vdd / 2)
        for start, level in plateaus:
            inside = edges[(edges >= start + TRIM_SKIP) & (edges <= start + TRIM_PLATEAU - TRIM_RAMP)]
            if len(inside) < 5:
                raise TrackingError(f"trim code {code} at {level:g} V gave {len(inside)} rising edges "
                                    f"on its plateau")
            middle = len(inside) // 2
            halves = [(inside[b] - inside[a]) / (b - a) for a, b in ((0, middle), (middle, len(inside) - 1))]
            if abs(halves[1] / halves[0] - 1) * 100 > settled_pct:
                raise TrackingError(f"trim code {code} at {level:g} V: the period moved by "
                                    f"{(halves[1] / halves[0] - 1) * 100:.3f}% within its plateau, so the ring "
                                    f"had not settled")
            rows.setdefault(code, []).append((level, (len(inside) - 1) / (inside[-1] - inside[0])))
    return rows


def trim_run(folder, header, netlist, vdd, band, codes=TRIM_RUN_CODES, levels=TRIM_LEVELS, name="trim"):
    """{code: [(vctrl, Hz), ...]} of the ring at band over the trim codes."""
    if not re.search(r"(?im)^\.subckt\s+fujor_trim\b", Path(netlist).read_text()):
        raise TrackingError(f"{netlist} holds no fujor_trim")
    folder = Path(folder)
    node = filter_node(netlist)
    try:
        output = blocks.simulate(folder, f"{name}_op", op_deck(header, netlist, vdd, codes))
        presets = {code: float(re.findall(rf"(?im)^\s*v\(ibias_{code}\)\s*=\s*(\S+)", output)[-1]) for code in codes}
    except (IndexError, ValueError):
        raise TrackingError(f"{name}_op printed no level for every trim code") from None
    except blocks.BlockError as error:
        raise TrackingError(str(error)) from None
    try:
        blocks.simulate(folder, name, trim_deck(header, netlist, vdd, band, codes, levels, f"{name}.dat", presets,
                                                node))
        waves = read_named(folder / f"{name}.dat", [f"v(ck_{code})" for code in codes], error=TrackingError)
    except blocks.BlockError as error:
        raise TrackingError(str(error)) from None
    except WaveError as error:
        raise TrackingError(str(error)) from None
    plateaus, stop = trim_schedule(levels)
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise TrackingError(f"{name} ends at {waves['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return plateau_rows(waves["time"], {code: waves[f"v(ck_{code})"] for code in codes}, plateaus, vdd)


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
        self.table, self.vmid, self.through, self.trim = {}, None, None, None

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

    def measure_trim(self):
        """Trim run at the band nearest TRIM_TARGET at vmid."""
        tuning = Tuning(self.table | {band: next(iter(self.table.values())) for band in range(BANDS)
                                      if band not in self.table})
        band = min(self.table, key=lambda code: abs(tuning.frequency(code, self.vmid) - TRIM_TARGET))
        rows = self.run(trim_run, self.here, self.header, self.netlist, self.vdd, band)
        path = self.here / "trim.txt"
        write_trim(path, band, rows, self.temperature, self.vdd)
        self.trim = read_trim(path)

    def extreme(self):
        path = self.here / "tuning.txt"
        write_extreme(path, self.table, self.vmid, self.temperature, self.vdd)
        found = read_extreme(path, self.name, self.temperature, self.vdd, complete=len(self.table) == BANDS)
        return found if self.trim is None else replace(found, trim=self.trim[1])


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


def each(sweeps, job):
    """job on every sweep, PARALLEL at a time, each in its own folder."""
    with ThreadPoolExecutor(PARALLEL) as pool:
        list(pool.map(job, sweeps))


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
    each(sweeps, Sweep.begin)
    ends = second_deck_ends(sweeps, targets)
    each(sweeps, lambda sweep: sweep.extend(ends[sweep.name]))

    # untracked drift first, which finds any band read but not swept
    while True:
        found = [sweep.extreme() for sweep in sweeps]
        try:
            untracked = pair_drifts(found, targets)
            break
        except MissingBand as missing:
            sweep = next(sweep for sweep in sweeps if sweep.name == missing.name)
            if sweep.through == SECOND[-1]:
                raise
            print(f"# {missing}; its second deck is swept in full", file=sys.stderr)
            sweep.extend(SECOND[-1], name=f"tuning_{len(blocks.TUNING_SPLIT)}_whole")

    # trim at each extreme, then tracking
    each(sweeps, Sweep.measure_trim)
    found = [sweep.extreme() for sweep in sweeps]
    bands = {sweep.name: sweep.trim[0] for sweep in sweeps}
    return found, pair_drifts(found, targets), untracked, bands


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(extremes, cases, untracked=None, bands=None, thresholds=None):
    thresholds = thresholds or THRESHOLDS
    lines = [f"threshold_low_v = {thresholds[0]:.4f}", f"threshold_high_v = {thresholds[1]:.4f}"]
    lines += [f"vmid_{extreme.name}_v = {extreme.vmid:.4f}" for extreme in extremes]
    for extreme in extremes:
        if extreme.trim is None:
            continue
        low, high = extreme.trim.range_pct(extreme.vmid)
        if bands:
            lines.append(f"trim_band_{extreme.name} = {bands[extreme.name]}")
        lines += [f"trim_step_{extreme.name}_pct = {extreme.trim.step_pct(extreme.vmid):.4f}",
                  f"trim_low_{extreme.name}_pct = {low:.3f}",
                  f"trim_high_{extreme.name}_pct = {high:.3f}"]
    worst = least_margins(cases)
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
              f"worst_move_pct = {case.move_pct:.3f}",
              f"worst_search_code = {case.search_code}",
              f"worst_code = {case.code}"]
    if extremes[0].trim is not None:
        nearest = least_headroom(cases)
        lines += [f"trim_end_codes = {nearest.headroom}",
                  f"trim_end_ratio = {float(nearest.ratio):.5f}",
                  f"trim_end_band = {nearest.band}",
                  f"trim_end_search_temp_c = {nearest.search.temperature:g}",
                  f"trim_end_search_vdd_v = {nearest.search.vdd:g}",
                  f"trim_end_settle_temp_c = {nearest.settle.temperature:g}",
                  f"trim_end_settle_vdd_v = {nearest.settle.vdd:g}",
                  f"trim_end_search_code = {nearest.search_code}",
                  f"trim_end_code = {nearest.code}"]
    if untracked is not None:
        lines.append(f"untracked_margin_mv = {worst_of(least_margins(untracked)).margin_mv:.2f}")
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
        extremes, cases, untracked, bands = measure(folder, header, netlist, corner)
        lines = report(extremes, cases, untracked, bands)
    except TrackingError as error:
        sys.exit(f"tracking.py: {error}")
    for extreme in extremes:
        print(f"# {extreme.name}: bands {min(extreme.tuning.points)} to {max(extreme.tuning.points)} swept",
              file=sys.stderr)
    case = worst_of(least_margins(cases))
    print(f"# worst: search at {case.search.name}, settle at {case.settle.name}", file=sys.stderr)
    print("\n".join(lines))
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
