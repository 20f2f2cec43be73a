# Tracking bench past its time limit with the trim runs

## 1. Seen

`signoff sim` of the tracking bench at tt, on the working tree's schematics while fujor_ring and fujor_trim were still being drawn (pre-layout), stopped with "the command of bench tracking had not finished after 30 minutes". The band sweeps of the five extremes and four of the five trim runs had ended (120 to 135 CPU-seconds a trim run), and the trim run of the 25 °C, 0.665 V extreme was cut off. The machine was running the other members' simulations at the same time, and the sweeps ran at about half a core.

## 2. Cause

The trim runs add about 650 CPU-seconds to a bench whose sweeps took about 825, one simulation at a time, against a limit of 30 minutes of wall time.

## 3. Fix

The bench's limit is 45 minutes. The cut-off trim run was run by hand from the same deck in a scratch folder (134 s of CPU), and the bench's own functions then gave its figures from the run's tables. With the detector's design trip points of 0.24 and 0.41 V they were margin_mv = 40.04 (38.13 mV with the trim held at mid-code) at the 125 °C, 0.735 V search settled at 25 °C, 0.665 V, ratio 15.72266, band 14, and trim_end_codes = 62. With the widest measured trip points of the window bench (0.22999 and 0.41765 V) they were margin_mv = 38.13 at the same pair of extremes, ratio 15.24609, band 15, with the trim left at mid-code, and trim_end_codes = 63. The bench itself has not yet finished a run with the trim, and its time stands in signoff/pending.
