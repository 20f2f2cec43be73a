# Loop bench lock point biased by the ring's start transient

## 1. Seen

With the ring split into a filtered fixed branch and a control branch, the loop bench at tt (`signoff sim` of the loop bench, schematic, pre-layout) locked but missed agreement_tt at 73.6%. The transistor response grew from 48.6 to 53 ps over the first three cycles and then decayed along the slow R1·C1 mode, while the model's crossed zero near 120 ns. The fit had put the lock point at 0.32125 V for 3.625 GHz, but a 200 ns run of the same fit deck with vctrl held there settled at 3.6234 GHz, 1.6 MHz slow, so the loop started with a frequency error as well as its phase step.

## 2. Cause

The ring starts from its held stage levels, and its frequency falls by about 5.5 MHz over the first 8 ns (3.629 GHz in the first nanosecond, 3.6241 GHz from 3.5 to 6 ns and 3.6234 GHz after 10 ns in that run). The fit took its three plateaus from 1 ns after the start, 2.5 ns each, so the first two read high and the quadratic through them put the lock point too low.

## 3. Fix

The fit now holds its first control level for 10 ns before the first plateau (FIT_LEAD_IN in benches/loop.py), which adds 9 ns to a fit deck against a loop run of about 550 ns. The band scan keeps its 1 ns lead-in, because it only picks the band nearest the target.

## 4. Result

In the CI run of commit ae4b2a2 on a clean clone the fit gave 0.32150 V, the loop still locked (tail 1.00 ps), and agreement_tt came to 33.30%, still above its 20%. The run ended 0.131 mV above the lock point (preset_error_mv), which is about 0.7 MHz at 5.26 GHz/V, and the gap between run and model grew by about 0.8 ps a cycle to 16 ps before the loop's slow mode took it out. The 2.5 ns plateaus hold seven or eight cycles each, and their frequencies scatter by about 1 MHz from one nanosecond to the next at the 4 ps step (fit14_1 of that run), so the lock point is not yet fixed to the 0.02 mV that the comparison needs. The row stands in signoff/pending.
