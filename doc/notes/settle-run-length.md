# Settling bench: fixed run length and a hidden tail

## 1. Seen

The settling bench ran 1.2 µs from 100 ps of phase error at every corner, 1528 to 1558 CPU-seconds a corner in the sign-off run of commit 940c553, the longest command bench after the loop bench. Its agreement figure took each response relative to the mean of its own last 40 cycles, so a tail common to run and model was hidden from it. The runs of 1.2 µs at tt and ss made here on the same design (`signoff sim` of the settling bench as it stood at commit dd79c6f, schematic, pre-layout) were judged again with the slow-mode fit (lockjudge-tail.md), over their whole record and cut after fewer cycles. The figures are listed in the following table.

| Corner | Judged after | tail_ps | settle_ps | Locked |
|---|---|---|---|---|
| tt | 150 cycles (600 ns) | -2.60 | -0.63 | 1 |
| tt | 200 cycles (800 ns) | -2.09 | 0.67 | 1 |
| tt | 300 cycles (1.2 µs) | -0.61 | -0.67 | 1 |
| ss | 150 cycles | -3.54 | -1.51 | 1 |
| ss | 200 cycles | -5.28 | 0.41 | 0 |
| ss | 250 cycles (1.0 µs) | -1.95 | -0.73 | 1 |
| ss | 300 cycles | -1.89 | -0.61 | 1 |

At ss the run cut at 200 cycles is not locked although the one cut at 175 is, so a fixed shorter run has no margin there.

## 2. Cause

The bench starts at its lock point. vcp, vctrl and vc1 are preset to vlock of the behavioural ring's own curve to 1 µV, and in this bench no mean current flows through R1 at lock (the mean current into C1 is zero, and only a current drawn at vctrl would move vc1 from vctrl, by R3 times that current). The settled vctrl lay 3 µV (tt) and 4 µV (ss) under the preset over the last 200 ns of the 1.2 µs runs, so an error of the preset gives under 1 ps of tail.

The tail comes from the phase step itself. The pump's charge during the step lifts vc1 by about 0.2 mV (ff, first 100 ns), and it drains in the slow mode, which in the linear model with the corner's block figures leaves 2.9 ps of an 80 ps step at 600 ns at tt and 4.1 ps at ss, with a time constant of 214 ns at tt and 350 ns at ss. The transistor pump adds a slow wander that the model lacks. Taken from each one's settled value, the run's response lies below the model's by up to 4.7 ps at ss (2.7 ps at tt) from about 100 cycles on and returns only slowly, with a dip near cycles 140 to 160 in both corners, where the same modulator words give the longest lags. That wander is what makes the fitted tail move from window to window.

## 3. Fix

The bench now takes its run length from the model. After the block runs it computes the slow mode's time constant at the corner (`slowest_time_constant` of model/loop.py with the measured pump current, gain and filter) and runs the model for 600 cycles from the same start and block figures. The transistor run ends at the first cycle count after which the model's fitted tail and its remainder (the last block's mean less the settled value) stay under 1.5 ps and its block change under 2.5 ps for 10 cycles, with the judge given the same τ. The rest of the tail limit is kept for the pump's wander. The agreement is taken on the settled response, each response relative to the offset of its slow-mode fit (the run's over its last 60 cycles, the model's at the end of its 600 cycles). On the 1.2 µs run at ss this moves step_error_pct from 6.09% to 9.58%.

A smaller phase step was not taken. The model's tail scales with the step, but the pump's wander and the absolute mismatch behind the agreement figure do not, so halving the step would save only about τ·ln 2 (about 150 ns at tt and 240 ns at ss) while doubling the agreement figure. The 2 ps cap stays (settle-timestep.md).

The confirming runs of the new bench are given in the following table (`signoff sim` of the settling bench on the working tree, schematic, pre-layout, on the netlists of the pump with its hold bias and the output buffer with its enable, fujor_pump.spice of 08:01 and fujor_outbuf.spice of 06:51, all three runs on the same cells). cpu_s is the whole bench on one core, with the sign-off run's figure for the 1.2 µs bench beside it.

| Corner | τ (ns) | Cycles run | Run (ns) | Model's tail (ps) | tail_ps | settle_ps | step_error_pct | cpu_s | cpu_s before |
|---|---|---|---|---|---|---|---|---|---|
| tt | 214.4 | 192 | 770 | -1.29 | -1.56 | 0.96 | 3.34 | 665 | 1528 |
| ss | 349.8 | 250 | 1002 | -1.46 | -1.93 | -0.73 | 7.59 | 844 | 1548 |
| ff | 121.4 | 160 | 642 | -1.47 | -0.94 | -0.39 | 2.04 | 468 | 1558 |

Every run was locked, with no slip, no divider cycle of the wrong length and no roll-back message, and vc1 ended within 13 µV of its preset. The model's tail and the run's agree within 0.6 ps at every corner. Earlier runs of the same bench on the pump of commit dd79c6f at tt and ff gave tail_ps within 0.01 ps and step_error_pct within 0.03% of these.
