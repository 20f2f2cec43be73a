# Pump bench: hold run from the rails stopped by the time step

## 1. Seen

Each hold run from the rails covers 296 ns. At the 2 ps step cap of the other hold run, 120 ns took 63 CPU-seconds at tt. With a larger cap every run stopped with "Timestep too small ... trouble with node ref_r" (scratch runs at tt, schematic, pre-layout).

| Run | Stop |
|---|---|
| 10 ps cap | 1.33 ns, at the first reference edge |
| 20 ps cap | 0.08 ns |
| 25 ps cap | 0.09 ns |
| 50 ps cap, time points forced every 20 ps around edges | 0.28 ns |

With a nodeset for the PFD's reset state and points forced every 10 ps up to the hold edge, the first hold drive went through at ss from vdd and at ff from 0 V, but the final sizes at ff from 0 V stopped at 1.016 ns, on the first reference edge. With points every 2 ps from 20 ps before to 120 ps after each clock edge ahead of hold, the run at ss from vdd stopped at 3.148 ns, 148 ps after a falling reference edge.

## 2. Cause

With hold low, the operating point leaves the PFD balanced between its states, with up and dn near 0.35 V, and the latches resolve at up to 2·10¹⁰ V/s in the first nanosecond. Before hold the PFD also runs its pulses and reset at each clock edge. A step of 10 ps or more across either event fails at every size once it has been cut down.

## 3. Fix

The deck sets a .nodeset for the reset state (up and dn low, upb and dnb high), forces a time point every 2 ps while the PFD runs, up to 1 ns after the hold edge, and every 10 ps to 2 ns after it. In hold the PFD is in reset, so only the clock inputs switch, and points are forced every 20 ps from 20 ps before each clock edge to 120 ps after it, with a 100 ps cap elsewhere. On the first hold drive at tt, points every 10 ps to 160 ps after each edge with a 50 ps cap gave errors of 1.2391 and 2.5547 mV against 1.2394 and 2.5547 mV at a 2 ps cap, and points every 20 ps to 100 ps after each edge with a 100 ps cap gave 1.2389 mV from vdd. The settling times agreed within 0.05 ns. On the final sizes at ss from vdd, the deck as landed gave 2.0007 mV and 9.212 ns, and the same deck at a 2 ps cap 2.0010 mV and 9.210 ns in 185 CPU-seconds (scratch runs, schematic, pre-layout). Each run now takes about 40 CPU-seconds, and the pump bench's minutes setting went from 3 to 5.
