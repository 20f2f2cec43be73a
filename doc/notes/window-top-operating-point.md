# Window detector in the analog top: operating point failed

## 1. Seen

With fujor_window added to fujor_pll, the first run of the ten-cycle bench at tt stopped in its pre-run with "Transient op failed, timestep too small", after dynamic gmin, true gmin and source stepping had failed (`signoff sim` of the cycles bench at tt, schematic, pre-layout). The same deck without the window had found its operating point from the same presets.

## 2. Cause

Each comparator of the window detector closes a positive feedback loop through its hysteresis switches, so the cell has more than one DC solution near its thresholds. The top's operating point starts every free node from zero, and Newton iteration found no solution from there, as in the window bench before its outputs were held.

## 3. Fix

The ten-cycle and loop decks hold hi and lo low, and hi_b, lo_b, hi_n and lo_n high, while the operating point is found, which is their state with vctrl between the thresholds at the lock point. The holds are released at the start of the transient like the other presets. The ten-cycle bench at tt then ran to its end with no roll-back. Against a copy of the same bench without the window detector, run at the same time on the same netlists, ref_spur_dbc went from -75.00 to -75.03 dBc, power_mw from 0.4543 to 0.4590 mW and the bench's CPU time from 694 to 925 s, with the lock point at 0.3405 V in both (`signoff sim` of the cycles bench at tt, schematic, pre-layout). The loop bench was not run with the window detector.
