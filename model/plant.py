# ----------------------------------------------------------------------------
# plant.py    analog loop as an event-driven plant for the logic
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from .events import VMID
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

# Figures the plant takes from the model bench. The charge curve and the
# divider delay are read by the spur runs, not here: a constant divider delay
# only moves the locked phase.
FIGURE_KEYS = {"tuning", "icp_up", "icp_down", "reset_delay", "vmid", "cin", "vdd", "rscale", "cscale"}
IGNORED_KEYS = {"charge_curve", "divider_delay"}


class TuningError(ValueError):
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
# Filter propagation
# ----------------------------------------------------------------------------
# States v_C1, vcp, vctrl. The network has no path to ground, so one mode has a
# zero rate and the phi terms fall back to their series.

def _phi(rate, h):
    x = rate * h
    if abs(x) < 1e-4:
        return h * (1 + x / 2 + x * x / 6), h * h * (0.5 + x / 6 + x * x / 24)
    first = math.expm1(x) / rate
    return first, (first - h) / rate


class _Network:
    def __init__(self, network):
        a, b = network.state_space()
        rates, vectors = np.linalg.eig(a)
        if np.max(np.abs(rates.imag)) > 0 or np.max(rates.real) > 1e-3:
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
    def __init__(self, tuning=None, figures=None, fref=FREF):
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
        self.vmid = checked("vmid", figures.get("vmid", VMID), positive=True)
        self.vdd = checked("vdd", figures.get("vdd", VDD), positive=True)
        cin = checked("cin", figures.get("cin", CIN))
        self.filter = Filter(R1, C1, C2, R3, C3, cin).scaled(figures.get("rscale", 1.0), figures.get("cscale", 1.0))
        self.network = _Network(self.filter)
        self.hold_rates = (1 / (self.filter.r1 * self.filter.c1), 1 / (self.filter.r3 * self.filter.c3_total))
        self.tref = 1 / checked("fref", fref, positive=True)
        self.retune(tuning)

        # analog state, all nodes discharged at power-up
        self.now = 0.0
        self.nodes = [0.0, 0.0, 0.0]
        self.phase = 0.0
        self.ref_count = 1
        self.next_ref = self.tref

        # controls from the logic
        self.bias_en = self.ring_en = self.hold = False
        self.band = 0

        # divider and PFD
        self.modulus = 8
        self.word = 8
        self.mclk_done = False
        self.swallowing = False
        self.swallow_pending = False
        self.up = self.down = False
        self.reset_at = math.inf

        self.out_times = []
        self.moduli = []

    # ------------------------------------------------------------------------
    # Inputs
    # ------------------------------------------------------------------------

    def retune(self, tuning, vdd=None):
        """New tuning table, and supply for the rails, from now on."""
        if vdd is not None:
            self.vdd = checked("vdd", vdd, positive=True)
        tuning = tuning_of(tuning)
        tuning.check_positive(self.vdd)
        self.tuning = tuning

    def set_controls(self, bias_en, ring_en, hold, band):
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
        running = self.bias_en and self.ring_en
        self.bias_en, self.ring_en, self.hold, self.band = bool(bias_en), bool(ring_en), bool(hold), int(band)
        if self.running and not running:
            self.phase = 0.0
            self.modulus = self.word
            self.mclk_done = self.swallowing = False
        if self.hold or not self.bias_en:
            self.up = self.down = False
            self.reset_at = math.inf

        # The hold buffer sets vcp at once, and C1 and vctrl follow it through
        # R1 and R3 (about 300 ns and 4 ns). Without bias there is no buffer.
        if self.hold and self.bias_en:
            self.nodes[1] = self.vmid

    def swallow(self):
        """Drop the next divider cycle's mclk and output edges, as a slip would."""
        self.swallow_pending = True

    @property
    def running(self):
        return self.bias_en and self.ring_en

    @property
    def pfd_active(self):
        return self.bias_en and not self.hold

    @property
    def vctrl(self):
        return self.nodes[2]

    @property
    def frequency(self):
        return self.tuning.frequency(self.band, self.vctrl)

    # ------------------------------------------------------------------------
    # Propagation
    # ------------------------------------------------------------------------
    # The tuning segment is taken at the start of each interval. Intervals end
    # at every edge, so vctrl moves by a few mV at most inside one.

    def _move(self, h):
        """(nodes, vctrl integral) after h without any event."""
        nodes = self.nodes
        if self.hold and self.bias_en:
            moved, area = [self.vmid] * 3, self.vmid * h
            for index, rate in zip((0, 2), self.hold_rates):
                decay = math.exp(-rate * h)
                offset = nodes[index] - self.vmid
                moved[index] = self.vmid + offset * decay
                if index == 2:
                    area += offset * (1 - decay) / rate
            return moved, area
        current = (self.icp_up * self.up - self.icp_down * self.down) if self.bias_en else 0.0
        return self.network.move(nodes, current, h)

    def _clip(self, nodes):
        return [min(max(value, 0.0), self.vdd) for value in nodes]

    def _edge_time(self, slope, intercept, target, span):
        low, high = 0.0, span
        step = min(max((target - self.phase) / max(self.frequency, 1.0), 0.0), span)
        for _ in range(NEWTON_LIMIT):
            nodes, area = self._move(step)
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

    def _advance(self, h, slope, intercept):
        nodes, area = self._move(h)
        self.phase += slope * area + intercept * h
        self.nodes = self._clip(nodes)
        self.now += h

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
            slope, intercept = self.tuning.segment(self.band, self.vctrl)

            # divider edges
            nodes, area = self._move(h)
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
            self.now = fixed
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
