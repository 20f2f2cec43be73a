# Phase step alignment and the sampling delay (model)

## Seen

The event-driven run and the linear step response were first compared at t = k·Tref, with k counted from the first reference edge. The event-driven error then led the linear one by one reference period and differed by up to 5.2% of a 100 ps step (N = 14, plan filter).

## Cause

The event-driven run starts at t = 0 with the step already taken, and its first reference edge is at t = Tref. The linear response also takes the step at t = 0. The k-th reference edge is therefore at (k+1)·Tref on both time axes, and indexing from zero moved the linear curve one period late.

## Fix

`phase_step` returns the reference edge times with the error, and the linear response is evaluated at those times. The two then agree within 1.8% of the step over the first microsecond for N = 14 and 1.7% for N = 15, for steps of either sign. The test allows 3%.

## Note on the delay term

The remaining 1.8% comes from the e^(-s·Tref/2) term of the linear loop. The pump delivers its charge as a short pulse right at the reference edge, and the sampled loop's open-loop phase at fc, summed over all images of the reference, is 67.75° for the plan filter. That equals the linear loop without the delay term, while the loop with the term gives 65.96°. The term therefore makes the linear margin about 1.8° pessimistic at fc = 2.49 MHz. It is kept because the specification's margin row and the plan's figures are stated with it.
