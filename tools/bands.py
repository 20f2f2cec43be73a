# ----------------------------------------------------------------------------
# bands.py    binary search of the band bank for a target frequency
# ----------------------------------------------------------------------------

import math


def nearest_code(at, bands, target):
    """Band code for target, as the sequencer's search picks it.

    at(code) gives the frequency of a code, and code 0 is the fastest. A
    binary search finds the slowest code at or above target, and the nearer
    of it and the next slower code in ratio is kept. When even code 0 runs
    below target, or every code runs above it, the end code is returned and
    the caller judges its frequency."""
    low, high = 0, bands
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) >= target:
            low = middle
        else:
            high = middle
    if at(low) < target or high == bands:
        return low
    if abs(math.log(at(high) / target)) < abs(math.log(at(low) / target)):
        return high
    return low
