# Tuning deck stops at ff with a low ring R1 and a heavier fixed load

## 1. Seen

With the bias of the second tracking attempt, R1 of fujor_ring (now Rdegen) at 20k and a fixed load of 5 fF a stage, the tracking bench stopped at ff with "Timestep too small" at node ibias. The stop came at -40 °C and 0.735 V, 67.2 ns into the tuning deck of bands 19 to 31. A scratch tuning run of bands 29 and 31 with 4.5 fF stopped in the same way at 1.22 ns, during the lead-in at vctrl = 0 V. With 3.5 fF and 4 fF, and with R1 at 25k and 4 fF, every deck ran through (scratch runs at ff, schematic, pre-layout).

## 2. Cause

Not traced. The node is the ring's mirror diode, which carries the whole bias and control current, and the stop appears only at -40 °C at ff, as in the note on the ring deck stopping at ff under a 4 ps step cap.

## 3. Fix

None in the design. The bottom band was lowered by other means in the later versions of the third tracking attempt, and the versions with 4 fF (R1 at 25k) and 3.5 fF (R1 at 20k, ring sink at 14 fins) ran through at tt, ss and ff. A fixed load of 4.5 fF or more should not be taken for the ring with a low R1 until this stop is understood.
