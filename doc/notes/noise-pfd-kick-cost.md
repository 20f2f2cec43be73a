# PFD edge kicks too slow for the model bench

## 1. Seen

The PFD edge noise was first to be measured as the ring's is, with small charge kicks at the nodes of fujor_pfd and the shift of the up and dn edges that each kick causes. Scratch transients of ten reference cycles at tt (fujor_pfd with ref and div through 1 kΩ and kit inverters, fujor_pump and fujor_bias as load, vcp held at vmid, schematic, pre-layout) took the CPU times below.

| Time steps | CPU for ten cycles |
|---|---|
| Forced points every 2 ps for 140 ps after each rising edge, 100 ps cap | 10.3 s |
| Forced points every 10 ps, 100 ps cap | 4.9 s |
| No forced points, 5 ps cap | 17.6 s |
| Forced points every 2 ps, pump and bias replaced by 2 fF on each output | 5.2 s |

In these runs up rose 18 ps after ref, rsb fell at 34 ps and up fell at 61 ps, so the window in which a kick can move an edge spans about 80 ps from the input edge.

## 2. Cause

ngspice cuts the step after every source breakpoint and then doubles it, so each forced point or kick corner costs several steps. A kick on either flip-flop moves the reset, and with it both falling edges, so the kicks cannot share a cycle. Sixteen nodes at a few ps apart over the window need several hundred kicked cycles and as many reference cycles, against the 1 CPU-minute that the noise part may add to the model bench.

## 3. Fix

The edge noise is computed by the trip-point method, stage by stage, as for the reference inverter. One edge run of three cycles gives the crossing instants and slopes, and 16 short DC and .noise runs at held operating points give the stage noise. The whole PFD edge measurement took 24 s of CPU in a scratch run at tt.
