# Kit tie cell breaks the operating point at ss

## 1. Seen

In the ring deck of the ten-cycle bench at ss (band code 0, every band bit from TIELOx1_ASAP7_75t_R, en from TIEHIx1_ASAP7_75t_R), gmin stepping ended on an operating point with a supply current of -4.3e19 A, and the transient stopped at its first point with "Timestep too small; initial timepoint: trouble with node xenable.n_m0_g" (scratch run at ss, schematic, pre-layout). The same deck ran at band codes 1, 2, 4, 8 and 16 at ss and at every code tried at tt.

## 2. Cause

Not traced further. n_m0_g is the gate node inside the tie cell, which the cell holds through its own feedback device, so the cell has no strong DC path of the kind that Newton iteration finds easily.

## 3. Fix

The ten-cycle bench drives static logic levels (band code, en and hold) from the rails through 1 kOhm, and a fixed modulus from kit inverters with their inputs tied through 1 kOhm. No tie cell is left in its decks.
