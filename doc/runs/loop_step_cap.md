# Loop step cap

This page is written by `make loop-step-cap` (tools/loop_step_cap.py) and is not edited by hand.

## 1. Runs

The loop deck of benches/loop.py runs at tt for 160 ns from the corner's own lock point
(band 01001, vctrl 0.3216 V, schematic, pre-layout), with the same presets and the
same first reference edge at each step cap. The phase step is the first divider error of the 4 ps run. The
response is the divider phase error at each reference edge, which the modulator's words move by the same
amount in both runs.

The runs are listed in this table.

| Step cap (ps) | CPU (s) | Roll-backs | First error (ps) | Mean error of the last 10 cycles (ps) |
|---|---|---|---|---|
| 4 | 441 | 0 | 98.1 | 11.2 |
| 2 | 821 | 0 | 97.4 | 2.9 |

## 2. Comparison

The differences between the two responses over 38 reference cycles are given below, as a share
of the 98.1 ps step.

| Difference | ps | Share of the step |
|---|---|---|
| largest, cycle by cycle | 8.69 | 8.86% |
| largest, means of 10 cycles | 8.43 | 8.59% |

The cycle-by-cycle figure does not meet the limit of 1% that must hold before the 4 ps cap is kept.
