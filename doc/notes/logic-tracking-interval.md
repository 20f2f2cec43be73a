# Trim steps one cycle too far apart

## 1. Seen

In the first run of the tracking case of tests/rtl/tb_fujor_logic.sv (Icarus, directed, hi held from lock) the trim steps came 4097 and 1281 reference cycles apart instead of 4096 and 1280, and the case failed its spacing check.

## 2. Cause

The interval counter of fujor_tracker restarts at 0 in the cycle of a step and compared its count with the interval itself, so a step was due one count later than the interval asked for.

## 3. Fix

The counter now ends at the interval less one, and saturates there. The tracking case checks that the first step comes exactly 4096 cycles after lock, that the first four steps are 4096 cycles apart and that the later ones are 1280 apart.
