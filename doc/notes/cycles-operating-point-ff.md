# Ten-cycle bench: operating point at ff failed after the redraw

## 1. Seen

In the whole sign-off run of commit 7da41c6 (CI on a clean clone) the ten-cycle bench stopped at ff on its first deck, pre_run.sp, with "Transient op failed, timestep too small" after dynamic gmin, true gmin and source stepping had failed ("singular matrix: check node n.xpll.xpfd.nreset_force_p#t"). lock_count, lock_sign and ref_spur were therefore not measured at ff. The same bench had run at ff on the device-list schematics of the same circuit.

## 2. Cause

The drawn schematics give the same circuit with its devices and nets in another order, which changes the order in which Newton's iterations meet the PFD latches and the ring, both preset by .ic. The operating point needs more than the default 100 iterations there. Copies of that deck with only the first 10 ps of the transient showed which changes help: `.option itl1=1000` alone, gmin at 1e-15 alone, KLU, or leaving the ring nodes unpreset all found the operating point, while sparse, Gear, rshunt at 1e12, and more gmin and source steps did not.

## 3. Fix

benches/cycles/top.sp raises itl1 to 1000, which changes nothing where the default was enough.
