# Ring noise deck settles on a singular point

## 1. Seen

After the loop filter was redesigned for the wider band span, the model bench at tt printed jitter_ps = 834968, all of it from the ring, and q_max_fc = 19.24, twice the 9.62 of a run an hour earlier on the same ring (model bench at tt, schematic, pre-layout). At one of the twelve held points (stage 1 at 0.623 V, stage 2 at 0.001 V, stage 3 at 0.323 V) the held current of stage 3 read 7.2e16 A in the capacitance run, and the noise of every device into stage 3 at that point was about 10^4 times that of its neighbours. The node capacitance of stage 3, averaged over the points, came out at 61 fF against 15 fF for the other two nodes.

## 2. Cause

The held voltages come from the ring's unkicked run, so they moved by a few mV when R3 and C3 of the filter changed. Stage 3 at 0.323 V sits near the trip point of the level restorer, where the operating point that ngspice accepted at the default reltol (1e-3) was singular, with the warning "singular matrix: check nodes xring.restore and vring#branch". A copy of the deck cut to that point gave the same current with rshunt at 1e12, with gmin at 1e-10 and with Gear integration, and a sane current (-1.2e-5 - j1.0e-4 A) with KLU, with reltol at 1e-4 or 1e-5. The device state was not traced further.

## 3. Fix

The ring noise deck solves its operating points at reltol 1e-4. A copy of the whole deck with that option gave a sane held current at every point, and the currents of the other eleven points agreed with the earlier run to eight digits.

## 4. Seen again

The whole sign-off run of commit 7da41c6 (CI on a clean clone) printed jitter_ps = 892518.9 at tt, with i(vhold3) at 1.8e16 A at one held point, although the deck ran at reltol 1e-4. The held voltages had moved again, because the drawn schematics list their devices in another order. A copy of that run's deck at reltol 1e-5 gave a sane current at every point, and the other currents agreed with the 1e-4 run within 1e-8 of their value. The deck now runs at reltol 1e-5. The singular-matrix warnings stay in the log at that point, so the fix rests on the tighter tolerance and not on a cure of the restorer's trip point.
