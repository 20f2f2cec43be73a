# ----------------------------------------------------------------------------
# window.py    band search and control window margin
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from fractions import Fraction

from .loop import FREF, checked
from .tuning import BANDS, Tuning

COUNT_WINDOW   = 64
SEARCH_MODULUS = 8
BITS           = 5
WINDOW         = (0.2, 0.45)
RATIO_LOW      = Fraction(12 * 256 + 205, 256)
RATIO_HIGH     = Fraction(16)

# ----------------------------------------------------------------------------
# Edge counts
# ----------------------------------------------------------------------------
# The counter sees floor(x) or floor(x) + 1 divider edges in a window that
# holds x divider periods, depending on where the first edge falls. The
# search is followed along both counts wherever they lead to different
# decisions, because the logic cannot choose the phase.


def edge_counts(frequency, fref=FREF, phases=True):
    periods = frequency * COUNT_WINDOW / (SEARCH_MODULUS * fref)
    low = math.floor(periods)
    return (low, low + 1) if phases else (low,)


def count_target(L, K):
    """Edges expected in one window at the target, (256L + K)/32."""
    return Fraction(256 * L + K, 32)


# ----------------------------------------------------------------------------
# Binary search
# ----------------------------------------------------------------------------
# A trial code is kept when its count is above the target (too fast, so a
# slower band with a larger code is wanted). After five trials the final code
# and its neighbour on the target's side are counted and the nearer kept; a
# tie keeps the final code.

def searched_bands(tuning, L, K, vmid, fref=FREF, phases=True):
    """Every band that the search can settle on for L + K/256."""
    target = count_target(L, K)

    def counts(code):
        return edge_counts(tuning.frequency(code, vmid), fref, phases)

    found = set()

    def finish(code):
        for count in counts(code):
            neighbour = code + 1 if count > target else code - 1
            if not 0 <= neighbour < BANDS:
                found.add(code)
                continue
            for other in counts(neighbour):
                found.add(neighbour if abs(other - target) < abs(count - target) else code)

    def trial(code, bit):
        if bit < 0:
            finish(code)
            return
        candidate = code | 1 << bit
        for decision in {count > target for count in counts(candidate)}:
            trial(candidate if decision else code, bit - 1)

    trial(0, BITS - 1)
    return sorted(found)


def chosen_band(tuning, L, K, vmid, fref=FREF):
    """The band of a search whose windows each start on a divider edge."""
    return searched_bands(tuning, L, K, vmid, fref, phases=False)[0]


# ----------------------------------------------------------------------------
# Window margin
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Settled:
    ratio:     Fraction
    band:      int
    vctrl:     float
    margin_mv: float


def settled_points(tuning, L, K, vmid, fref=FREF, phases=True, window=WINDOW):
    target = float(Fraction(256 * L + K, 256)) * fref
    points = []
    for band in searched_bands(tuning, L, K, vmid, fref, phases):
        vctrl = tuning.vctrl_for(band, target)
        margin = min(vctrl - window[0], window[1] - vctrl) * 1e3
        points.append(Settled(Fraction(256 * L + K, 256), band, vctrl, margin))
    return points


def ratios(step=1):
    """(L, K) from 12 + 205/256 to 16 + 0/256 in steps of step/256, both ends kept."""
    if isinstance(step, bool) or not isinstance(step, int) or step < 1:
        raise ValueError(f"step must be a whole number of 1/256, got {step!r}")
    low, high = int(RATIO_LOW * 256), int(RATIO_HIGH * 256)
    words = list(range(low, high + 1, step))
    if words[-1] != high:
        words.append(high)
    return [(word // 256, word % 256) for word in words]


def window_margin(tuning, vmid, fref=FREF, step=1, phases=True, window=WINDOW):
    """The settled point with the least margin over the range."""
    if not isinstance(tuning, Tuning):
        raise ValueError(f"tuning must be a Tuning, got {tuning!r}")
    vmid = checked("vmid", vmid, positive=True)
    worst = None
    for L, K in ratios(step):
        for point in settled_points(tuning, L, K, vmid, fref, phases, window):
            if worst is None or point.margin_mv < worst.margin_mv:
                worst = point
    return worst
