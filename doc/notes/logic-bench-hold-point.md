# Logic bench cases placed at 0.33 V

## 1. Seen

The first run of the logic bench with the measured hold tables of the first design (`benches/logic.py --hold-tables` on copies of tests/cases/hold_buffer_*.txt, model plant, run folder build/work/logic/present) failed three cases that do not depend on the buffer's sink:
- band_31_mid: "kept band 30, not 31";
- supply_drop: "retry: band 7 is 128 MHz from the target at vmid", with the loop locked at 0.347 V;
- slow_slip: "case setup: locked in band 13, not 14" and vctrl 0.637 V at the slip, 63 mV below the supply.

## 2. Cause

The ideal hold of the old plant held vcp at 0.33 V at every corner, and the cases took that as the voltage at which the search counts. The measured buffers hold vcp where their current falls through zero, at 0.3168 V (ss), 0.3196 V (tt) and 0.3267 V (ff). band_31_mid placed its target in band 31 at 0.33 V, 10 mV above the count point, and at 0.3196 V band 30 was nearer. The residual check of every case took the band's frequency at 0.33 V, and at about 4.7 GHz/V the 13 mV at ss moved it by about 60 MHz. slow_slip took band 14 from a search model run at 0.33 V, while at the hold point the search can end on band 13 or 14, so its drift was worked out for a band that the loop did not use.

## 3. Fix

HoldBuffer.hold_point() gives the zero crossing of a table. The record of a case carries the hold point of the table in use at its end, and the residual check takes the band's frequency there. band_0_mid, band_31_mid, band_step, slow_slip and override take the hold point of the corner's table when they are built. slow_slip scales its table so that the target falls on one band at the hold point, and stops with an error if the search model still finds two. With these changes the three cases passed in the next run with the same tables.
