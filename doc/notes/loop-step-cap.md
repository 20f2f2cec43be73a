# Loop response moved by the step cap

## 1. Seen

The loop deck at tt was run twice for 160 ns from the same lock point, presets and first reference edge, once under a 4 ps cap and once under a 2 ps cap (`make loop-step-cap`, doc/runs/loop_step_cap.md). The divider phase errors of the two runs differ by up to 8.7 ps, 8.9% of the 98 ps phase step, where the plan allows 1% before a cap is relaxed. The difference grows by about 0.4 ps a reference cycle over the first 20 cycles and then holds near 8.3 ps, so the mean error of the last 10 cycles is 11.2 ps under 4 ps and 2.9 ps under 2 ps.

## 2. Cause

Not run down. The growth over the first cycles is a frequency difference of about 1e-4 between the runs, which a step cap can give through the ring period, because both runs start from the lock point measured under 4 ps. At ff the lock point measured under 3 ps lay 0.2 mV below the one measured under 4 ps. The held difference is a change of the settled phase error, which depends on how finely the PFD pulses and the pump's charge are resolved.

## 3. Fix

None yet. The 2 ps run took 821 CPU-seconds against 441 under 4 ps, so the 480 ns loop bench would need about 42 CPU-minutes at 2 ps. The loop bench keeps its caps (4 ps at tt and ss, 3 ps at ff) until a cap is found that moves the response by under 1%, and the item stays open in signoff/pending.
