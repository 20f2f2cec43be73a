# Model start in a short step response

## Seen

The loop bench's tt run (480 ns, 118 compared reference cycles) was compared with the model through the settling bench's comparison. With its two model runs the model's first cycle lay 1.1 ps from the run's step of 114.4 ps, and step_error_pct was 12.27%. A test that feeds the model its own run, from the same block figures, gave 0.89% where the answer is zero. Allowing more model runs made it worse. The first cycle then moved 12, 23 and 40 ps away from the step after three, four and six runs, and step_error_pct rose to 40.8%.

## Cause

Both responses are taken from the mean of their last 40 cycles. In 480 ns the R1·C1 tail (about 300 ns at tt) has not died out, so that mean follows the start of the model run. The start was moved by the model's end mean at each run (start += offset), which is right only for the first move from the step. Each further move added the end mean again and walked away from the step.

## Fix

Each model run now starts at the step plus the end mean of the previous run, so the first cycle of the model response lies at the run's step once the runs converge. With two runs, as the settling bench uses, the result is the same as before, and the ss settling run still gives 5.438%. The loop comparison uses up to six runs, and the tt run converged after three, with the first cycle 0.1 ps from the step and step_error_pct 11.55%. The own-run test now gives 0.08%.
