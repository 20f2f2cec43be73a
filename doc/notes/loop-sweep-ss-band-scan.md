# Loop start sweep without a lock point at ss

## 1. Seen

In `make loop-sweep` on the present design (schematic, pre-layout) no start at ss ran. The loop bench's band scan stopped with "1 rising edges between 47.800 and 49.000 ns", so the corner found no lock point and all eleven of its starts were left out. At tt and ff the lock points were found, and all 22 runs reached 150 ns with no roll-back (record "Loop start sweep", section 2). The sweep on the design before the wider band span had found a lock point at ss (band 00010).

The window in the message is the measuring window of code 31, the slowest band. The ss corner was run once more on the same netlists so that its logs were kept (`signoff sim` of the sweep bench at ss in its own output folder, about 90 CPU-seconds), and it stopped in the same place with the same message.

## 2. Cause

The scan holds every band code at 0.325 V for 1.5 ns and measures each one over its last 1.2 ns (SCAN_DWELL and SCAN_SETTLE in benches/loop.py). A frequency needs two rising edges in that window. With the wider band span, code 31 at ss runs at 1.58 GHz at 0.325 V (a period of 632 ps in that scan, and 1.581 GHz in the ss tuning table of the ring bench). A window of 1.2 ns then holds one or two rising edges depending on the ring's phase, and in this scan it held one. Code 30 (1.619 GHz) held two. Band 31 is faster at tt and ff, so those scans passed.

The scan's other codes put the band nearest 3.625 GHz at 00111 (3.543 GHz at 0.325 V), so the stop says nothing about the loop deck at ss.

## 3. Fix

The second way was taken, in the band scan of benches/loop.py (scan_frequencies and nearest_band). A dwell with one rising edge in its window now gives a bound instead of a frequency: its period is over half the window, so the band runs under 2/1.2 ns = 1.67 GHz, and it is recorded as that bound. The nearest band is chosen among the measured bands, and the choice stands only when every bounded band lies farther from the target than the chosen one; a dwell with no edge at all still stops the scan as a stopped ring. The window was left at 1.2 ns, so the scan's length and the lock points at tt and ff are unchanged. tests/test_loop_bench.py holds the cases (known bands, a single edge, a stopped ring, both orders of the bank, a bound that may lie nearer).

With the fix the ss corner found its lock point (band 00111, vctrl 0.3441 V), and its eleven starts were run again with the sweep's own bench command (`signoff sim` of loop_sweep at ss into its own folder, 5623 CPU-seconds): all eleven reached 150 ns with no roll-back. The tt and ff records were kept from the first sweep, whose scans held at least two edges in every dwell and so chose the same bands as the fixed scan would. The record "Loop start sweep" gives all 33 runs.

The sweep (tools/loop_sweep.py) now writes the reason into the record of a corner that finds no lock point, and the page lists it. `make loop-sweep` now gives each corner its own output folder, because signoff empties a bench's folder before each run, and in this sweep the logs of tt and ss were lost when the next corner started.
