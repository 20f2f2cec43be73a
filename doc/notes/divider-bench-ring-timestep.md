# Divider bench ring run stops on its time step at ff

## 1. Seen

After the bias core and the ring's mirror were made four times as wide, the divider bench stopped at ff with single wire loads: "Timestep too small; time = 1.14e-10" in the ring sequence run (divider bench at ff, wirescale 1, schematic). The run starts from uic, and en rises from 0.10 to 0.12 ns. Every other corner and ff with doubled wire loads ran.

## 2. Cause

The ring, its bias and the divider all start together from 0 V at a 4 ps step cap, and one step across the enable edge left no convergent later step. The device state that blocks the step was not traced, as in the loop deck's case at ff.

## 3. Fix

The ring sequence run takes a 3 ps cap at every corner. Copies of the failing deck ran to the end at 3 ps and 2 ps, and failed again at 4 ps (scratch runs at ff, schematic). The other divider runs keep their caps.
