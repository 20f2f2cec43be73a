# Settling run stopped by a collapsing time step at ff

## 1. Seen

The settling bench at ff with a 5 ps step cap stopped at 33.78 ns with "Timestep too small ... cause unrecorded", and ngspice exited 0. The same deck had run through 1.2 µs at tt and ss. Copies of the ff deck, run to 36 ns or 300 ns, stopped as listed below (schematic, pre-layout).

| Change to the ff deck | Stop |
|---|---|
| none | 33.78 ns, reference input falling |
| trtol = 1, itl4 = 40, gmin = 1e-11, abstol = 1e-10 or the sparse solver | 33.78 ns, the same point |
| rshunt = 1e8 in place of 1e9 | 28.40 ns, divider input falling |
| divider output bridge edges of 20 ps in place of 10 ps | 12.17 ns, divider input rising while dn rises |
| oscillator and word probes removed | 237.78 ns, reference input falling |
| 4 ps cap, chgtol = 1e-16, or the oscillator probe removed | runs through 36 ns |
| 2 ps cap | runs through 300 ns |
| 2 ps steps forced from 0.8 ns before to 1.0 ns after each rising reference edge, 6 ps cap elsewhere | 37.77 ns, reference input falling, "trouble with node refin" |

In every stop the last accepted step crossed the output edge of the kit inverter at a PFD input in one or two steps of the full cap, and every later step, down to 6e-24 s, failed. The inverter's DC output current is smooth from 60 mV below ground to 65 mV above vdd at ff, with its input at either rail.

## 2. Cause

Not found. The stop does not depend on the solver or the iteration limit, and it moves with any change to the time points. A full-cap step across a fast edge appears to leave some node in a state from which the device models give no converging step. In the run that named a node (refin, the input of the reference inverter), the inverter output had been lifted to 25 mV above vdd by its rising input just before it fell. Its PMOS then runs in reverse mode with a gate-drain voltage near zero, the region where the note on the kit buffer found the BSIM-CMG model converging badly. That link was not tested further. The whole transistor loop deck shows the same symptom, as described in the note on its collapsing time step.

## 3. Fix

The settling bench runs with a 2 ps cap at every corner, which is a tenth of the reference edge. At tt the 2 ps and 5 ps caps were compared over a 0.6 µs run from the same start and block figures: the per-cycle phase errors of the two runs differ by at most 0.75 ps, 0.9% of the 82 ps step, and their step responses by 0.70 ps. The whole bench at tt took 586 CPU-seconds with the 5 ps cap and 1197 with the 2 ps cap, and with 2 ps it ran through 1.2 µs at tt, ss and ff.
