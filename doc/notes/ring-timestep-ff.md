# Ring deck stops at ff under a 4 ps step cap

## 1. Seen

The ring deck of the ten-cycle bench (fujor_ring with bias, output buffer and divider load, band code 24, vctrl 0.325 V, started from its operating point) stopped at ff with "Timestep too small" at 0.113 ns, at the first falling edge of ck. The node named in the message moved with the deck (en with en tied through 1 kOhm, the input of a kit inverter driving en, xbias.ngate with en on an ideal source), but the time did not. The same deck runs through under a 1, 2 or 3 ps cap (scratch runs at ff, schematic, pre-layout). At tt and ss every deck of the bench ran under 4 ps.

## 2. Cause

Not traced. The stop does not depend on how en is driven, so it is the step control on the first sharp edge of the ring at -40 °C rather than one node.

## 3. Fix

Every deck of the ten-cycle bench runs under a 3 ps cap at every corner, so that the lock point measured on the ring deck and the loop runs share one integration step. This costs about a third more CPU time than 4 ps.
