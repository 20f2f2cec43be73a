# Loop step cap

This page is written by `make loop-step-cap` (tools/loop_step_cap.py) and is not edited by hand.

## 1. Runs

The loop deck of benches/loop.py runs at tt for 140 reference cycles at each step cap
(schematic, pre-layout). Each cap finds its own lock point with its ring runs, its own operating point and
its own first divider edge, and the first reference edge is placed 40 ps ahead of
that edge, as in the bench. The response is the divider phase error at each reference edge less the
modulator's own steps, taken from its settled value, the offset of the lock judge's slow-mode fit over the
last 60 cycles. The agreement column is the bench's comparison with the model at that cap.

The runs are listed in this table.

| Step cap (ps) | Band | vctrl (V) | First error (ps) | Settled error (ps) | Agreement (%) | CPU (s) | Roll-backs |
|---|---|---|---|---|---|---|---|
| 4 | 01110 | 0.33213 | 37.9 | -6.20 | 10.18 | 1206 | 0 |
| 2 | 01110 | 0.33202 | 38.3 | -6.36 | 13.65 | 2507 | 0 |

## 2. Comparison

The differences between the two runs over 140 reference cycles are given below, as a
share of the 44.1 ps step of the 4 ps run.

| Difference | ps | Share of the step | Cycle |
|---|---|---|---|
| responses from their settled values, as the bench compares them | 2.48 | 5.61% | 34 |
| plain phase errors, settled shift included | 2.32 | 5.25% | 34 |

The settled error moves by -0.16 ps from the 4 ps cap to the
2 ps cap. The difference of the compared responses is not under the 1% of the step
that must hold before the 4 ps cap is kept.
