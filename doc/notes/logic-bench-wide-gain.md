# Logic bench cases set up at 0 V with the wider ring gain

## 1. Seen

With the ring tables of the wider band span (make_tunings.py from ring bench runs at ss, tt and ff, schematic, pre-layout) the logic bench gave two failures:

| Case | Message |
|---|---|
| supply_step | case setup: band 8 of the fast table reaches the target (the logic retried after 2.56 µs and locked in band 29 at 0.329 V) |
| band_step | relock: band 31 spans 3.635 to 5.168 GHz, not 3.6250, and the settled vctrl of 0.198 V lies outside 0.2 to 0.45 V |

Switching the supply_step tables after two or four trials in place of three gave the same first band.

## 2. Cause

Both cases judged the ring at vctrl = 0 V. The bands now gain about 130%/V, so each band at 0 V runs 40 to 50% below its frequency at vmid, against about 17% before. Band 8 of the fast table reaches 3.584 GHz at 0 V, 1.1% under the target, although it runs at 5.475 GHz at the window's low end of 0.2 V. The band step made the slowest band that the search can end on 5% fast at 0 V, which now takes a factor of 2.0 on the whole table, so no band reaches 3.625 GHz inside the window after the step and band 31 settles at 0.198 V.

## 3. Fix

Both cases judge their setup at the window's low end (0.2 V), which is where the logic must keep the loop. The band step is now a factor of 1.295, which makes band 14 5% fast at 0.2 V. In a run of the two cases alone, supply_step passed as before and band_step lost lock 3 cycles after the step and locked again in band 22 at 0.329 V.

Note that the logic judges lock by counts alone. With this gain a band that is far too fast inside the window can still reach the target between 0 and 0.2 V, so a loop could settle outside the window without a loss of lock. The tracking row keeps the settled vctrl inside the window over the supply and temperature range.
