# ----------------------------------------------------------------------------
# tuning.py    ring tuning table, band by band
# ----------------------------------------------------------------------------

import math
from pathlib import Path

BANDS = 32


class Tuning:
    """Frequency against vctrl for every band code, linear between points and
    extrapolated linearly outside them. Code 0 is the fastest band."""

    def __init__(self, table):
        if not isinstance(table, dict):
            raise ValueError(f"tuning must be a dict of bands, got {type(table).__name__}")
        self.points = {}
        for band, rows in table.items():
            if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
                raise ValueError(f"tuning band {band!r} is not a code from 0 to {BANDS - 1}")
            try:
                pairs = sorted((float(v), float(f)) for v, f in rows)
            except (TypeError, ValueError):
                raise ValueError(f"tuning band {band}: rows must be (vctrl, frequency) pairs") from None
            if len(pairs) < 2:
                raise ValueError(f"tuning band {band} has {len(pairs)} point(s), at least two are needed")
            for v, f in pairs:
                if not (math.isfinite(v) and math.isfinite(f)) or f <= 0:
                    raise ValueError(f"tuning band {band}: bad point ({v}, {f})")
            for (v_low, f_low), (v_high, f_high) in zip(pairs, pairs[1:]):
                if v_high - v_low < 1e-9:
                    raise ValueError(f"tuning band {band} gives vctrl {v_low} twice")
                if f_high <= f_low:
                    raise ValueError(f"tuning band {band} does not rise with vctrl "
                                     f"between {v_low} and {v_high} V")
            self.points[band] = pairs
        missing = [band for band in range(BANDS) if band not in self.points]
        if missing:
            raise ValueError(f"tuning has no rows for bands {missing}")

    @classmethod
    def read(cls, path):
        """Text table of 'band vctrl_v frequency_hz' rows, '#' comments."""
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"tuning table {path} does not exist")
        table = {}
        for number, line in enumerate(path.read_text().splitlines(), 1):
            text = line.split("#", 1)[0].split()
            if not text:
                continue
            try:
                if len(text) != 3:
                    raise ValueError
                band, v, f = int(text[0]), float(text[1]), float(text[2])
            except ValueError:
                raise ValueError(f"{path}:{number}: expected 'band vctrl_v frequency_hz', "
                                 f"got '{line.strip()}'") from None
            table.setdefault(band, []).append((v, f))
        return cls(table)

    # ------------------------------------------------------------------------
    # Lookup
    # ------------------------------------------------------------------------

    def _segment(self, band, v, side=1):
        """The pair of points whose line holds v; side picks the upper segment at a point."""
        pairs = self.points[band]
        for index in range(len(pairs) - 1):
            upper = pairs[index + 1][0]
            if v < upper or (v == upper and side < 0):
                return pairs[index], pairs[index + 1]
        return pairs[-2], pairs[-1]

    def frequency(self, band, v):
        (v_low, f_low), (v_high, f_high) = self._segment(band, v)
        return f_low + (f_high - f_low) * (v - v_low) / (v_high - v_low)

    def slope(self, band, v, side=1):
        """Gain in Hz/V of the segment at v (the upper one at a point unless side < 0)."""
        (v_low, f_low), (v_high, f_high) = self._segment(band, v, side)
        return (f_high - f_low) / (v_high - v_low)

    def vctrl_for(self, band, frequency):
        """Control voltage at which the band gives the frequency, extrapolated past its ends."""
        pairs = self.points[band]
        if frequency < pairs[0][1]:
            (v_low, f_low), (v_high, f_high) = pairs[0], pairs[1]
        else:
            index = max(i for i in range(len(pairs) - 1) if pairs[i][1] <= frequency)
            (v_low, f_low), (v_high, f_high) = pairs[index], pairs[index + 1]
        return v_low + (frequency - f_low) * (v_high - v_low) / (f_high - f_low)

    def breakpoints(self, band):
        return [v for v, _ in self.points[band]]
