# Divider bench: top rate lost to an mclk edge at the release

## 1. Seen

In the first `make crossings` run on the present design, the divider bench gave a top rate of 14.27 GHz at ff, 125 °C, 0.665 V with passives at 0.8 (divider_margin 36.12%), while at the same temperature and supply with passives at 1.2 it gave 17.82 GHz (schematic, pre-layout). Nothing in the top-rate decks depends on rscale or cscale. The trial at 14.55 GHz had failed with the cycles 8, 8, 31, 8, 8 where the bench expected 31 in the second cycle, and the trials at 7.77 to 14.27 GHz passed.

## 2. Cause

The first rising edge of mclk came at 500.1 ps, inside the 10 ps ramp that releases the reset of the bench's word machine at 0.5 ns. The machine was still held and did not step, while the bench counted every mclk edge after 0.5 ns as a load, so it expected every word one cycle early. The divider divided correctly. Whether an edge inside the ramp steps the machine depends on the bridges' thresholds and on the time step, and mclk edges move with the trial's frequency, so any trial of the top-rate search or either sequence run can land there. The search then reports a pass and fail pattern that is not monotonic in frequency and a top rate that is too low, and a sequence run reports false errors.

## 3. Fix

The word machine now leaves reset at the first rising edge of out after the release, through a d_dff clocked by out (benches/divider/program.sp), and the bench counts loads from that edge of out (machine_release in benches/divider.py). out rises about 2.8 input periods after mclk and at least 5.2 periods before the next mclk edge at every modulus from 8 to 31, so no mclk edge lies near the end of reset. A divider whose out does not rise after the release counts every word as missed, as before.

The first version of the d_dff left its output delays at the XSPICE default of 1 ns, so the machine left reset a whole cycle late at 5.7 GHz and every trial failed with the word one cycle late ("no top rate within 12 trials", divider bench at ff and at the crossing above). The model now sets rise_delay and fall_delay to 1 ps. A standalone digital deck with the same models showed the release 2 ps after the edge of out with the delays set, and 1 ns after it without them.

With the fix the divider bench gave the figures below (signoff sim at wirescale 1 at tt, ss and ff, and `make crossings` at the crossing, schematic, pre-layout). The standard corners were not run with the band scan before the fix, except tt. The p timing and the sequence figures did not move.

| Point | top_ghz before the fix | top_ghz | divider_margin | sequence_errors |
|---|---|---|---|---|
| tt | 17.36 | 17.36 | 112.02% | 0 |
| ss | not run | 12.362 | 110.88% | 0 |
| ff | not run | 23.807 | 99.16% | 0 |
| ff, 125 °C, 0.665 V, 0.8 | 14.27 | 18.056 | 72.24% | 0 |
