# Band sweep plateaus move with the codes swept before them

## 1. Seen

The tracking bench reads 13 of the 32 bands at tt (bands 8, 10 to 20 and 24 at every condition). A sweep of only these bands in one deck, at 25 °C and 0.665 V on the header and netlists of the tracking bench's run at tt, gave plateau frequencies that differ from the bench's whole sweep by -8.2e-4 to +5.4e-4 of the frequency (scratch run of the bench's own tuning_run, schematic, pre-layout). The largest moves fell on the 0.2 V level, the first after each band change. With this table in place of that condition's, four pair margins of the tracking bench moved by 0.09 to 0.25 mV and the moves by up to 0.02 points. margin_mv stayed at 39.14 mV only because its worst pair searches at that condition and settles at another.

## 2. Cause

Not traced. Every plateau starts from the state that the codes before it leave, and it is read over only 3 to 10 ring periods after 0.25 ns of settling. The divider cell loads every third ring cycle differently, and the bias nodes settle after each band change, so a plateau's mean period depends on where in both it starts.

## 3. Fix

No sweep leaves out a band that lies before a band it keeps. The tracking bench instead stops its second deck after the last band that its figures read, with the deck otherwise unchanged. A stopped run is the same run up to its stop, and the plateaus of bands 19 to 24 from a second deck stopped after band 24 equalled those of the whole deck to every digit (same condition and netlists, scratch run). Note that a plateau therefore carries a scatter of up to about 8e-4 of its frequency from the sweep order alone, up to about 0.6 mV of vctrl, which the printed digits of margin_mv do not show.
