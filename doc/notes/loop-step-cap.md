# Loop response moved by the step cap

## 1. Seen

The loop deck at tt was first run twice for 160 ns from the same lock point, presets and first reference edge, once under a 4 ps cap and once under a 2 ps cap (`make loop-step-cap` on the design before the wider band span). The divider phase errors of the two runs differed by up to 8.7 ps, 8.9% of the 98 ps phase step, where the plan allows 1% before a cap is relaxed. The difference grew by about 0.4 ps a reference cycle over the first 20 cycles and then held near 8.3 ps.

The comparison was made again on the netlists with the pump's hold path and the output enable (pump with its hold path, output buffer with its enable) with the bench as it now runs: a 40 ps step, 140 cycles, each cap from its own lock point, and each response taken from its settled value as the bench compares it with the model (`make loop-step-cap` through a scratch configuration, the record "Loop step cap", schematic, pre-layout). The results are given in this table.

| Figure | 4 ps cap | 2 ps cap |
|---|---|---|
| vlock from the ring runs at the cap (mV) | 332.13 | 332.02 |
| mean vctrl over the judged window (mV) | 332.20 | 332.10 |
| agreement with the model | 10.18% | 13.65% |
| CPU of the loop run (s) | 1206 | 2507 |

The responses differ by up to 2.48 ps, 5.61% of the 44.1 ps step, at cycle 34. The difference rises to about 1 ps by cycle 8, peaks near cycle 30 and falls under 0.6 ps after cycle 90, and the settled values differ by only 0.16 ps.

## 2. Cause

Most of the first difference came from the method. Both runs then started from the lock point measured under 4 ps, while the cap moves the ring's period by about 1e-4, so the 2 ps run started with a frequency error that the 4 ps run did not have. Each cap now finds its own lock point, and the 2 ps one lies 0.11 mV lower. What remains is a difference of the response itself, of about the same size in ps as the 100 ps step gave on the earlier netlists (2.7 ps in a probe of 70 cycles). It is not the PFD and pump, whose charge curves at 2 and 4 ps have the same zero within 0.12 ps (note "Loop static offset at the divider output"). Both caps start about 0.07 to 0.08 mV below the vctrl at which the loop settles (note "Loop bench started away from its lock point", section 4), and the 2 ps run agrees less well with the model than the 4 ps run, so the cap is not what sets the agreement figure.

## 3. Fix

The bench keeps the 4 ps cap at tt and prints the cap's measured error beside the comparison with the model (step_cap_error_ps and step_cap_error_pct, from the record above). A cap that moves the response by under 1% was not found. A 2 ps bench would take about twice the CPU of the 4 ps one (2507 against 1206 s for the loop run), and a 1 ps run was not made. The item stays open in signoff/pending with this figure.
