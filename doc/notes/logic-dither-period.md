# Dithered period at K = 128 is 65,280 cycles

## 1. Seen

The dithered modulator at L = 14, K = 128 repeats its whole state, and so its modulus sequence, every 65,280 divider cycles (model/mash.py, checked by a state search in tests/test_mash_model.py). A record of 65,536 cycles therefore holds one period and 256 cycles of the next, so the sequence does repeat within that record, by a strict reading. At K = 1, 3 and 255 the period is 130,560 cycles.

## 2. Cause

The LFSR has period 255, and with its bit at the second carry-in the accumulators need 256 of those periods (K = 128) or 512 (K odd) to return to their start. The period stays 255 · 256 with both maximal tap sets tried (x^8 + x^6 + x^5 + x^4 + 1 and x^8 + x^5 + x^3 + x^2 + 1), with either end bit as output, and with or without pipelining between the stages, so no choice inside the 8-bit design lengthens it.

## 3. Resolution

The test asks that no period of the modulus shorter than half the 65,536-cycle record exists (tests/test_mash.py, test_dither_breaks_period), so every repeat it could confirm twice is excluded. The dithered product passes this. The copy with the dither moved to the third stage repeats every 1,020 cycles and fails it, and the undithered modulator repeats every 4 cycles. At a 250 MHz divider rate, 65,280 cycles put any residual lines 3.83 kHz apart, below the 10 kHz lower edge of the specification's fractional-spur row, while the 1,020-cycle period of the faulty copy puts them 245 kHz apart, inside the loop bandwidth. The strict reading of "does not repeat within 65,536 cycles" remains unmet, and would need a longer LFSR than the specification allows.
