# Ring enabled one cycle early after reset

## 1. Seen

In the first directed run of fujor_logic (tests/rtl/tb_fujor_logic.sv, search case) ring_en rose 196 ns after bias_en instead of 200 ns, and the first trial began 296 ns after bias_en. The time from ring_en to the first trial was right.

## 2. Cause

The sequencer timer counts from the release of the internal reset, but bias_en is a register that rises on the first reference edge after that release. START_BIAS left at a count of BIAS_CYCLES - 1, which is one cycle after reset release plus 49 cycles of bias_en.

## 3. Fix

START_BIAS now leaves at a count of BIAS_CYCLES, so ring_en follows bias_en by exactly 50 cycles (200 ns) and the first trial comes 300 ns after bias_en. The search case checks both intervals.
