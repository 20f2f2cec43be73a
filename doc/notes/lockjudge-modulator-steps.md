# Modulator steps in the settling test of the lock judge

## 1. Seen

In the 180 ns loop run at tt (lockjudge-unsettled-lock.md) the plain mean of the divider error over 10 reference cycles alternated between about -216 ps and -243 ps over the last cycles, while the oscillator period over the last 20 ns was 275.90 ps against 275.86 ps for a ratio of 14.5. A loop at this ratio would therefore fail a 5 ps settling test on plain block means even when fully settled.

## 2. Cause

The MASH moves each divider edge by one oscillator period for every cycle that it adds to or takes from the ratio. Over a block of 10 cycles these steps do not cancel. Their sum is bounded by a few oscillator periods, so the block mean moves by up to a fifth of a period (55 ps at 3.6 GHz) from block to block. At K = 128 the word repeats with a period of about four cycles, which 10 does not divide.

## 3. Fix

Before the block means are compared, the judge subtracts the modulator's steps from each cycle's error. The step of a divider edge is the number of oscillator edges counted since the first divider edge of the window, less the reference cycles times the ratio, times the nominal oscillator period Tref/ratio. The counts come from the waveforms, so a divider cycle of the wrong length is still seen as one.

The ratio is the option --ratio (L + K/256) and defaults to 14.5, the reset value of the ratio registers. A bench at another ratio must pass its own. A wrong ratio cannot pass as settled, because it leaves a ramp of one oscillator period per cycle times the error. A ratio 1/256 off gives a settle_ps of ±10.8 ps, with the sign of the error (tests/test_lockjudge.py).

With the steps taken out, the error of the 180 ns run falls smoothly from 397 ps to a turning point near 45 ps at about 150 ns. A made-up settled run with the words 14 16 13 15 repeated gives a settle_ps of 0.0 ps, where plain block means differ by 27.6 ps.
