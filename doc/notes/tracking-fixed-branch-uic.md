# Fixed branch lifted above the supply in runs started from uic

## 1. Seen

The first trim runs of the tracking bench (`signoff sim` at tt of a scratch command bench that calls benches/tracking.py's trim run, band 0, on the working tree's fujor_ring and fujor_trim while they were still being drawn, schematic, pre-layout) gave exactly the same frequency for trim codes 0, 32, 64, 96 and 127, 2.259 GHz at vctrl 0.2 V and 5.026 GHz at 0.45 V. A scratch copy of the deck that also wrote the filter node showed it at 1.147 V for code 0 and 1.056 V for code 127 from the first step on, while the .ic line preset it to 0.447 V and 0.357 V. An earlier version of the run, which stepped the codes in one ring with hold asserted, saw the period still moving by 0.2% within a 4 ns plateau. The settle bench's first trim-step run, whose ring runs started the same way, fitted band 0 at 3.6 GHz with a gain of 12.3 GHz/V, where the trim run with a settled filter gives 5.5 GHz at 0.2 V in that band.

## 2. Cause

Cfilter of fujor_ring lies between vdd and the filter node. With uic every node that has no .ic starts at 0 V, vdd among them, and the supply source then lifts vdd to 0.7 V in the first step while the capacitor keeps its charge, so the filter node rises by the supply. The starve devices are then off, and the fixed branch takes Rfilter·Cfilter (2 µs) to come back with hold low, or the bypass switch's resistance times Cfilter with hold high, which is still far longer than a plateau of a few ns.

## 3. Fix

The trim run of the tracking bench and the ring runs of the settle bench now start the fixed branch at its operating point. An operating point of the bias, the trim and the ring with its enable low (benches/tracking/trim_op.sp) gives the ring's ibias node, which is the filter node's level at DC, and the transient presets vdd, ibias and the filter node (found as the node that Rfilter and Cfilter share) to their levels, with hold low. With vdd preset, the filter node stayed at 0.448 V for code 0 and 0.358 V for code 127 over the first 3 ns of the scratch copy. The trim run at tt then gave 4.137 to 7.174 GHz at 0.2 V over codes 0 to 127, a step of 0.501% a code at mid-code at 0.2 V and 0.304% at 0.45 V (same scratch bench, band 0, design in progress). Any deck that holds the new ring and starts from uic meets the same hazard. The tuning deck of the block measurement avoids it another way, by starting from an operating point with the divider's nodes held by .ic lines.
