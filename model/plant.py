# ----------------------------------------------------------------------------
# plant.py    analog loop as an event-driven plant for the logic
# ----------------------------------------------------------------------------

import bisect
import math
import re
from pathlib import Path

import numpy as np

from .loop import FREF, Filter, checked

ICP         = 40.0e-6
R1          = 1.1e3
C1          = 270e-12
C2          = 7.2e-12
R3          = 2.9e3
C3          = 1.3e-12
CIN         = 20e-15
RESET_DELAY = 50e-12
VDD         = 0.70
BANDS       = 32

# mclk (the logic clock) rises about 2.8 ring periods before the divider
# output, for every modulus from 8 to 31.
MCLK_LEAD   = 2.8

EDGE_TOLERANCE = 1e-16
NEWTON_LIMIT   = 40

# The hold buffer's current is taken from its table at the vcp of each grid
# step, and the filter moves exactly between grid points. A table must reach
# within HOLD_SPAN of 0 V and of its supply, and its supply must be the
# plant's within the same.
HOLD_STEP      = 0.5e-9
HOLD_SPAN      = 1e-3

# Trim and window detector, design values until measured figures replace
# them: the trim's step at mid-code as a fraction of the frequency, the time
# constant of the ring's fixed-branch filter with hold low, and the window
# detector's trip points on a rising (hi) and a falling (lo) vctrl.
TRIM_STEP         = 0.003
TRIM_TAU          = 2e-6
TRIM_MID          = 64
TRIM_CODES        = 128
WINDOW_LOW        = 0.24
WINDOW_HIGH       = 0.41
WINDOW_HYSTERESIS = 5e-3

# Figures the plant takes from the model bench. The charge curve and the
# divider delay are read by the spur runs, not here: a constant divider delay
# only moves the locked phase. vmid is not used, because vcp is held where the
# hold buffer's own table crosses zero.
TRACKING_KEYS = {"trim_step", "trim_tau", "window_low", "window_high", "window_hysteresis"}
FIGURE_KEYS = {"tuning", "icp_up", "icp_down", "reset_delay", "cin", "vdd", "rscale", "cscale"} | TRACKING_KEYS
IGNORED_KEYS = {"charge_curve", "divider_delay", "vmid"}


class TuningError(ValueError):
    pass


class HoldTableError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Ring tuning table
# ----------------------------------------------------------------------------
# Each band is piecewise linear in vctrl through its points and extrapolated
# along its end segments.

class Tuning:
    def __init__(self, points, source="tuning"):
        if not isinstance(points, dict):
            raise TuningError(f"{source}: expected {{band: [(vctrl, hz), ...]}}, got {type(points).__name__}")
        missing = [band for band in range(BANDS) if band not in points]
        extra = [band for band in points if band not in range(BANDS)]
        if missing or extra:
            raise TuningError(f"{source}: bands missing {missing}, unknown {extra}")
        self.source = source
        self.bands = {}
        for band in range(BANDS):
            rows = sorted((checked("vctrl", v, signed=True), checked("frequency", f, positive=True))
                          for v, f in points[band])
            levels = [v for v, _ in rows]
            if len(rows) < 2 or len(set(levels)) != len(levels):
                raise TuningError(f"{source}: band {band} needs two or more distinct control voltages")
            self.bands[band] = rows

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TuningError(f"{path} does not exist")
        points = {}
        for number, line in enumerate(path.read_text().splitlines(), 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            try:
                if len(fields) != 3:
                    raise ValueError
                band, vctrl, hz = int(fields[0]), float(fields[1]), float(fields[2])
            except ValueError:
                raise TuningError(f"{path}:{number}: expected 'band vctrl_v frequency_hz', got {line!r}") from None
            points.setdefault(band, []).append((vctrl, hz))
        return cls(points, source=str(path))

    def points(self):
        return {band: list(rows) for band, rows in self.bands.items()}

    def scaled(self, factor):
        factor = checked("factor", factor, positive=True)
        return Tuning({band: [(v, f * factor) for v, f in rows] for band, rows in self.bands.items()},
                      source=f"{self.source} x {factor:.6g}")

    def segment(self, band, vctrl):
        """(slope Hz/V, intercept Hz) of the segment that holds vctrl."""
        rows = self.bands[band]
        index = 0
        while index < len(rows) - 2 and vctrl >= rows[index + 1][0]:
            index += 1
        (v0, f0), (v1, f1) = rows[index], rows[index + 1]
        slope = (f1 - f0) / (v1 - v0)
        return slope, f0 - slope * v0

    def frequency(self, band, vctrl):
        slope, intercept = self.segment(band, vctrl)
        return slope * vctrl + intercept

    def check_positive(self, vdd):
        for band in range(BANDS):
            for vctrl in (0.0, vdd):
                if self.frequency(band, vctrl) <= 0:
                    raise TuningError(f"{self.source}: band {band} falls to zero or below at {vctrl} V")


def tuning_of(value):
    if isinstance(value, Tuning):
        return value
    if isinstance(value, (str, Path)):
        return Tuning.read(value)
    return Tuning(value)


# ----------------------------------------------------------------------------
# Hold buffer table
# ----------------------------------------------------------------------------
# DC current into vcp against vcp while hold is high, positive when the buffer
# sources. The table must span 0 V to its supply, and is piecewise linear
# between its rows.

class HoldBuffer:
    def __init__(self, rows, vmid, vdd, source="hold table"):
        self.source = source
        self.vmid = checked("vmid", vmid, positive=True)
        self.vdd = checked("vdd", vdd, positive=True)
        try:
            rows = [(checked("vcp", v, signed=True), checked("current", i, signed=True)) for v, i in rows]
        except (TypeError, ValueError) as error:
            raise HoldTableError(f"{source}: {error}") from None
        if len(rows) < 2:
            raise HoldTableError(f"{source}: needs two or more rows, has {len(rows)}")
        levels = [v for v, _ in rows]
        if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
            raise HoldTableError(f"{source}: vcp must rise from row to row")
        if levels[0] > HOLD_SPAN or levels[-1] < self.vdd - HOLD_SPAN:
            raise HoldTableError(f"{source}: vcp spans {levels[0]:.4f} to {levels[-1]:.4f} V, "
                                 f"not 0 to vdd = {self.vdd:.4f} V")
        if not 0 < self.vmid < self.vdd:
            raise HoldTableError(f"{source}: vmid {self.vmid} V lies outside 0 to vdd {self.vdd} V")
        self.rows = rows
        self.levels = levels

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise HoldTableError(f"{path} does not exist")
        settings, rows = {}, []
        for number, line in enumerate(path.read_text().splitlines(), 1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                found = re.fullmatch(r"#\s*(vmid|vdd)\s*=\s*(\S+)\s*(?:V)?", text)
                if found:
                    if found[1] in settings:
                        raise HoldTableError(f"{path}:{number}: second '{found[1]}' line")
                    try:
                        settings[found[1]] = float(found[2])
                    except ValueError:
                        raise HoldTableError(f"{path}:{number}: {found[1]} is not a number: {line!r}") from None
                continue
            fields = text.split()
            try:
                if len(fields) != 2:
                    raise ValueError
                vcp, current = float(fields[0]), float(fields[1])
                if not (math.isfinite(vcp) and math.isfinite(current)):
                    raise ValueError
            except ValueError:
                raise HoldTableError(f"{path}:{number}: expected 'vcp_v current_a', got {line!r}") from None
            rows.append((vcp, current))
        missing = [name for name in ("vmid", "vdd") if name not in settings]
        if missing:
            raise HoldTableError(f"{path}: no '# {missing[0]} = <V>' line")
        return cls(rows, settings["vmid"], settings["vdd"], source=str(path))

    def points(self):
        return {"rows": [list(row) for row in self.rows], "vmid": self.vmid, "vdd": self.vdd, "source": self.source}

    def segment(self, vcp):
        """Index of the row segment that holds vcp; the end segments reach past the table."""
        return min(max(bisect.bisect_right(self.levels, vcp) - 1, 0), len(self.rows) - 2)

    def linear(self, index):
        """(current at 0 V, conductance) of one segment, so I = current + conductance * vcp."""
        (v0, i0), (v1, i1) = self.rows[index], self.rows[index + 1]
        slope = (i1 - i0) / (v1 - v0)
        return i0 - slope * v0, slope

    def current(self, vcp):
        offset, slope = self.linear(self.segment(vcp))
        return offset + slope * vcp

    def hold_point(self):
        """vcp at which the buffer's current falls through zero, where it holds
        the filter."""
        for (v0, i0), (v1, i1) in zip(self.rows, self.rows[1:]):
            if i0 > 0 >= i1:
                return v0 + (v1 - v0) * i0 / (i0 - i1)
        raise HoldTableError(f"{self.source}: the current never falls from sourcing to sinking")


# ----------------------------------------------------------------------------
# Trim and window figures
# ----------------------------------------------------------------------------
# One 'name = value' line for each of TRACKING_KEYS, in SI units, with '#'
# comments that name the run or design value behind each.

def read_tracking(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        found = re.fullmatch(r"(\w+)\s*=\s*(\S+)", text)
        if not found or found[1] not in TRACKING_KEYS:
            raise ValueError(f"{path}:{number}: expected 'name = value' with a name of "
                             f"{', '.join(sorted(TRACKING_KEYS))}, got {line!r}")
        if found[1] in figures:
            raise ValueError(f"{path}:{number}: second '{found[1]}' line")
        try:
            figures[found[1]] = checked(found[1], found[2], signed=True)
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    missing = sorted(TRACKING_KEYS - set(figures))
    if missing:
        raise ValueError(f"{path}: no line for {', '.join(missing)}")
    return figures


def hold_of(value):
    if isinstance(value, HoldBuffer):
        return value
    if isinstance(value, (str, Path)):
        return HoldBuffer.read(value)
    if isinstance(value, dict) and {"rows", "vmid", "vdd"} <= set(value) <= {"rows", "vmid", "vdd", "source"}:
        return HoldBuffer(value["rows"], value["vmid"], value["vdd"], source=value.get("source", "hold table"))
    raise HoldTableError(f"expected a hold table file or a HoldBuffer, got {type(value).__name__}")


# ----------------------------------------------------------------------------
# Filter propagation
# ----------------------------------------------------------------------------
# States v_C1, vcp, vctrl. The network has no path to ground, so one mode has a
# zero rate and the phi terms fall back to their series. In hold, each segment
# of the buffer's table adds its conductance at vcp, which may be negative
# where the buffer's sink collapses, so those modes may grow.

def _phi(rate, h):
    x = rate * h
    if abs(x) < 1e-4:
        return h * (1 + x / 2 + x * x / 6), h * h * (0.5 + x / 6 + x * x / 24)
    first = math.expm1(x) / rate
    return first, (first - h) / rate


class _Network:
    def __init__(self, network, conductance=0.0):
        a, b = network.state_space()
        a = a + conductance * np.outer(b, [0.0, 1.0, 0.0])
        rates, vectors = np.linalg.eig(a)
        if np.max(np.abs(rates.imag)) > 0 or (conductance == 0 and np.max(rates.real) > 1e-3):
            raise ValueError("filter network has complex or growing modes")
        self.rates = [float(rate) for rate in rates.real]
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.drive = [float(value) for value in self.inverse @ b]
        self.output = [float(value) for value in self.vectors[2]]
        self.forward = self.vectors.tolist()
        self.modes = list(zip(self.rates, self.inverse.tolist(), self.drive, self.output))

    def move(self, state, current, h):
        """State after h at a constant pump current, and the integral of vctrl."""
        x0, x1, x2 = state
        moved, area = [], 0.0
        for rate, row, drive, output in self.modes:
            mode = row[0] * x0 + row[1] * x1 + row[2] * x2
            first, second = _phi(rate, h)
            moved.append(math.exp(rate * h) * mode + first * drive * current)
            area += output * (first * mode + second * drive * current)
        (a, b, c), (d, e, f), (g, k, m) = self.forward
        y0, y1, y2 = moved
        return [a * y0 + b * y1 + c * y2, d * y0 + e * y1 + f * y2, g * y0 + k * y1 + m * y2], area


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------
# The logic drives bias_en, ring_en, hold and band through set_controls, and
# the plant stops at each edge that the logic must see. Reference edges fall
# at k*tref for k >= 1.

class Plant:
    def __init__(self, tuning=None, figures=None, fref=FREF, hold=None):
        figures = dict(figures or {})
        unknown = set(figures) - FIGURE_KEYS - IGNORED_KEYS
        if unknown:
            raise ValueError(f"unknown block figures {sorted(unknown)}")
        if tuning is None:
            tuning = figures.get("tuning")
        if tuning is None:
            raise ValueError("tuning is missing")

        self.icp_up = checked("icp_up", figures.get("icp_up", ICP), positive=True)
        self.icp_down = checked("icp_down", figures.get("icp_down", ICP), positive=True)
        self.reset_delay = checked("reset_delay", figures.get("reset_delay", RESET_DELAY))
        self.vdd = checked("vdd", figures.get("vdd", VDD), positive=True)
        cin = checked("cin", figures.get("cin", CIN))
        self.filter = Filter(R1, C1, C2, R3, C3, cin).scaled(figures.get("rscale", 1.0), figures.get("cscale", 1.0))
        self.network = _Network(self.filter)
        self.tref = 1 / checked("fref", fref, positive=True)

        self.trim_step = checked("trim_step", figures.get("trim_step", TRIM_STEP))
        self.trim_tau = checked("trim_tau", figures.get("trim_tau", TRIM_TAU), positive=True)
        self.window_low = checked("window_low", figures.get("window_low", WINDOW_LOW), positive=True)
        self.window_high = checked("window_high", figures.get("window_high", WINDOW_HIGH), positive=True)
        self.window_hysteresis = checked("window_hysteresis", figures.get("window_hysteresis", WINDOW_HYSTERESIS))
        if not 0 <= self.trim_step * TRIM_MID < 1:
            raise ValueError(f"trim_step {self.trim_step} takes the ring to zero within the trim's range")
        if self.window_hysteresis < 0 or self.window_low + self.window_hysteresis >= self.window_high:
            raise ValueError(f"window trip points {self.window_low} and {self.window_high} V with "
                             f"{self.window_hysteresis} V of hysteresis overlap")
        if hold is None:
            raise HoldTableError("the hold buffer's table is missing")
        self.retune(tuning, hold=hold)

        # analog state, all nodes discharged at power-up
        self.now = 0.0
        self.nodes = [0.0, 0.0, 0.0]
        self.phase = 0.0
        self.ref_count = 1
        self.next_ref = self.tref

        # controls from the logic
        self.bias_en = self.ring_en = self.hold = False
        self.band = 0
        self.trim = TRIM_MID

        # trim code as the ring sees it through the fixed branch's filter,
        # and the window detector's outputs
        self.trim_seen = float(TRIM_MID)
        self.hi = self.lo = False

        # divider and PFD
        self.modulus = 8
        self.word = 8
        self.mclk_done = False
        self.swallowing = False
        self.swallow_pending = False
        self.up = self.down = False
        self.reset_at = math.inf
        self.hold_segment = None

        self.out_times = []
        self.moduli = []

    # ------------------------------------------------------------------------
    # Inputs
    # ------------------------------------------------------------------------

    def retune(self, tuning, vdd=None, hold=None):
        """New tuning table, supply for the rails and hold buffer, from now on."""
        vdd = self.vdd if vdd is None else checked("vdd", vdd, positive=True)
        buffer = self.buffer if hold is None else hold_of(hold)
        if abs(buffer.vdd - vdd) > HOLD_SPAN:
            raise HoldTableError(f"{buffer.source}: made at vdd = {buffer.vdd} V, the plant runs at {vdd} V")
        tuning = tuning_of(tuning)
        tuning.check_positive(vdd)
        if getattr(self, "buffer", None) is not buffer:
            self.buffer = buffer
            self.hold_networks = {}
            self.hold_segment = None
        self.vdd, self.tuning = vdd, tuning

    def set_controls(self, bias_en, ring_en, hold, band, trim=None):
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
        if trim is not None:
            if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 0 <= trim < TRIM_CODES:
                raise ValueError(f"trim code {trim!r} outside 0 to {TRIM_CODES - 1}")
            self.trim = int(trim)
        running = self.bias_en and self.ring_en
        self.bias_en, self.ring_en, self.hold, self.band = bool(bias_en), bool(ring_en), bool(hold), int(band)
        if self.hold:
            self.trim_seen = float(self.trim)
        if self.running and not running:
            self.phase = 0.0
            self.modulus = self.word
            self.mclk_done = self.swallowing = False
        if self.hold or not self.bias_en:
            self.up = self.down = False
            self.reset_at = math.inf
        if not self.holding:
            self.hold_segment = None

    def swallow(self):
        """Drop the next divider cycle's mclk and output edges, as a slip would."""
        self.swallow_pending = True

    @property
    def running(self):
        return self.bias_en and self.ring_en

    @property
    def holding(self):
        """The buffer drives vcp only while hold is high and the bias runs."""
        return self.hold and self.bias_en

    @property
    def pfd_active(self):
        return self.bias_en and not self.hold

    @property
    def vctrl(self):
        return self.nodes[2]

    @property
    def trim_factor(self):
        return 1 + self.trim_step * (self.trim_seen - TRIM_MID)

    @property
    def frequency(self):
        return self.tuning.frequency(self.band, self.vctrl) * self.trim_factor

    def segment(self):
        """(slope Hz/V, intercept Hz) of the ring at the present band, vctrl and trim."""
        slope, intercept = self.tuning.segment(self.band, self.vctrl)
        return slope * self.trim_factor, intercept * self.trim_factor

    def window(self):
        """(hi, lo) of the window detector at the present vctrl. Each output
        leaves its state only past its trip point and returns only past the
        hysteresis, and both stay low while the bias is off."""
        vctrl = self.vctrl
        if not self.bias_en:
            self.hi = self.lo = False
        else:
            self.hi = vctrl > self.window_high - (self.window_hysteresis if self.hi else 0.0)
            self.lo = vctrl < self.window_low + (self.window_hysteresis if self.lo else 0.0)
        return self.hi, self.lo

    # ------------------------------------------------------------------------
    # Propagation
    # ------------------------------------------------------------------------
    # The tuning segment is taken at the start of each interval. Intervals end
    # at every edge, so vctrl moves by a few mV at most inside one.

    def _hold_network(self, index):
        if index not in self.hold_networks:
            offset, slope = self.buffer.linear(index)
            self.hold_networks[index] = (_Network(self.filter, slope), offset)
        return self.hold_networks[index]

    def _move(self, h):
        """(nodes, vctrl integral, hold segment) after h without any event."""
        nodes = self.nodes
        if not self.holding:
            current = (self.icp_up * self.up - self.icp_down * self.down) if self.bias_en else 0.0
            return (*self.network.move(nodes, current, h), None)

        # The segment is chosen at each grid point and kept to the next, so
        # the result does not depend on how a span is split into calls.
        now, end, area = self.now, self.now + h, 0.0
        segment = self.hold_segment
        if segment is None:
            segment = self.buffer.segment(nodes[1])
        while now < end:
            boundary = (math.floor(now / HOLD_STEP) + 1) * HOLD_STEP
            if boundary <= now:
                boundary += HOLD_STEP
            network, offset = self._hold_network(segment)
            nodes, part = network.move(nodes, offset, min(boundary, end) - now)
            area += part
            if boundary > end:
                break
            now = boundary
            segment = self.buffer.segment(nodes[1])
        return nodes, area, segment

    def _clip(self, nodes):
        return [min(max(value, 0.0), self.vdd) for value in nodes]

    def _edge_time(self, slope, intercept, target, span):
        low, high = 0.0, span
        step = min(max((target - self.phase) / max(self.frequency, 1.0), 0.0), span)
        for _ in range(NEWTON_LIMIT):
            nodes, area, _ = self._move(step)
            error = self.phase + slope * area + intercept * step - target
            if error > 0:
                high = step
            else:
                low = step
            rate = slope * nodes[2] + intercept
            update = step - error / rate if rate > 0 else (low + high) / 2
            if not low <= update <= high:
                update = (low + high) / 2
            if abs(update - step) < EDGE_TOLERANCE:
                return update
            step = update
        raise RuntimeError("divider edge time did not converge")

    def _settle_trim(self, h):
        """The fixed branch's filter over h, bypassed while hold is high."""
        if self.hold:
            self.trim_seen = float(self.trim)
        else:
            self.trim_seen = self.trim + (self.trim_seen - self.trim) * math.exp(-h / self.trim_tau)

    def _advance(self, h, slope, intercept):
        nodes, area, segment = self._move(h)
        self.phase += slope * area + intercept * h
        self.nodes = self._clip(nodes)
        self.hold_segment = segment
        self.now += h
        self._settle_trim(h)

    # ------------------------------------------------------------------------
    # Events
    # ------------------------------------------------------------------------

    def next_stop(self, until):
        """Run to the next edge that the logic sees, or to until.

        Returns ("mclk", t) when the logic clock rises, ("out", t) when the
        divider output rises (the logic clock falls there, and out_edge must
        be called next), or ("sample", until).
        """
        if until < self.now:
            raise ValueError(f"stop {until} lies before the plant time {self.now}")
        while True:
            fixed = min(self.next_ref, self.reset_at, until)
            h = fixed - self.now
            slope, intercept = self.segment()

            # divider edges
            nodes, area, segment = self._move(h)
            if self.running:
                target = self.modulus if self.mclk_done else self.modulus - MCLK_LEAD
                if self.phase + slope * area + intercept * h >= target:
                    step = self._edge_time(slope, intercept, target, h)
                    self._advance(step, slope, intercept)
                    self.phase = max(self.phase, target)
                    if not self.mclk_done:
                        self.mclk_done = True
                        if self.swallow_pending:
                            self.swallow_pending = False
                            self.swallowing = True
                            continue
                        return "mclk", self.now
                    if self.swallowing:
                        self.swallowing = False
                        self.phase -= self.modulus
                        self.mclk_done = False
                        continue
                    return "out", self.now

            self.phase += slope * area + intercept * h
            self.nodes = self._clip(nodes)
            self.hold_segment = segment
            self.now = fixed
            self._settle_trim(h)
            if fixed == self.reset_at:
                self.up = self.down = False
                self.reset_at = math.inf
            if fixed == self.next_ref:
                self.ref_count += 1
                self.next_ref = self.ref_count * self.tref
                if self.pfd_active and not self.up:
                    self.up = True
                    if self.down:
                        self.reset_at = self.now + self.reset_delay
            if fixed == until:
                return "sample", self.now

    def out_edge(self, word):
        """Divider output edge: the PFD sees it and the next cycle takes word."""
        if isinstance(word, bool) or not isinstance(word, (int, np.integer)) or not 8 <= word <= 31:
            raise ValueError(f"modulus word {word!r} outside the divider's 8 to 31")
        self.out_times.append(self.now)
        self.phase -= self.modulus
        self.moduli.append(int(self.modulus))
        self.modulus = int(word)
        self.word = int(word)
        self.mclk_done = False
        if self.pfd_active and not self.down:
            self.down = True
            if self.up:
                self.reset_at = self.now + self.reset_delay

    def phase_error(self):
        """Last divider output edge less the nearest reference edge, s."""
        if not self.out_times:
            return math.nan
        last = self.out_times[-1]
        return last - round(last / self.tref) * self.tref
