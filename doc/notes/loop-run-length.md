# Loop bench ended inside the phase step's slow tail

## 1. Seen

The loop bench of the sign-off run ran 480 ns from a phase step of 100 ps and gave a mean divider error of -17.2 ps over its last 60 cycles. The same bench was run again at tt before the pump's hold path and the output enable landed (`signoff sim`, band 01110, vlock 332.13 mV, schematic, pre-layout) and gave the same -17.22 ps. Judged with the slow-mode fit of the lock judge (tau 208 ns from the loop model at the bench's own block figures), that run had a fitted tail of -2.32 ps at its end and a fitted settled value of -12.82 ps, so the mean of its judged window still lay 4.4 ps from where the loop was heading. The run passed the judge, with half of the tail limit used.

## 2. Cause

A phase step itself excites the filter's slow mode. The loop must return the charge that its first cycles put on the filter, so the error overshoots and comes back with a time constant near R1·C1. In the event-driven model with the model bench's tt figures (40.08 uA, 5364 MHz/V, the built filter), a 100 ps step leaves the mean of the 60 cycles up to 480 ns 10.3 ps from the settled value, and the last 10 cycles 6.8 ps from it (model). The bench's run length was a fixed 480 ns, set before the tail was judged, and the loss of the presets under uic added to the tail (note "Loop presets lost at the first time point under uic").

## 3. Fix

The bench now takes its run length from the model started as the run is. After the block figures at the lock point, the model runs 600 cycles from the phase step plus a margin for the static offset at the divider output (20 ps), and the run lasts the fewest cycles after which the fitted tail and the last block's distance from the settled value stay under half of the 5 ps tail limit, and the block change under half of the settling limit, for 10 more cycles. The tail limit is the judge's own, and the phase step was lowered from 100 to 40 ps, because the slow tail scales with the step while the run length grows with its logarithm, so a smaller step buys a shorter run. The run stops at 250 cycles (1 µs) at most, and the judge then decides.

The bench was run at tt on the netlists with the pump's hold path and the output enable (`signoff sim` of the loop bench, schematic, pre-layout). The model asked for 140 cycles (562 ns) and gave a tail of -2.32 ps at their end. The run was judged locked with a tail of -1.00 ps, 0.22 ps between its last two blocks and 0.010 mV of vctrl drift, and its final mean was -3.52 ps against a fitted settled value of -1.60 ps. It took 1332 CPU-seconds for the loop run and 1504 for the whole bench, and 1593 and 1750 in a second run with the same figures on a busier machine, against 1955 for the whole bench in the sign-off run. With the 100 ps step and a 40 ps margin the same bench had run 192 cycles (770 ns, 1965 CPU-seconds) on the netlists before them. The model asks for 186 cycles from 100 ps and 140 from 40 ps, so the smaller step saves about a quarter of the run, while the comparison with the model loses precision, since its largest difference stays near 4 ps (4.02% of 104 ps, 10.18% of 44 ps, note "Loop bench started away from its lock point", section 4).
