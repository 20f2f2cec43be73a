# Tracking steps take most of the jitter budget

## 1. Seen

The model bench at tt with the tracking term (`signoff sim` of the model bench on the working tree's schematics while fujor_ring and fujor_trim were still being drawn, pre-layout, an estimate from the model) gave jitter_ps = 13.032, of which the tracking steps gave 8.914 ps. The ring with its bias gave 9.198 ps, the filter 1.673 ps, the pump 1.272 ps and the modulator 1.160 ps. The trim's step measured at the noise point (band 15, vctrl 0.3211 V, 3.505 GHz) was 0.4229% a code, through Rfilter·Cfilter of 2.0 µs. The term in the total is a one-way train at the tracker's fast interval of 1280 reference cycles. The same train at the slow interval of 4096 cycles gave 7.552 ps, and trains of alternating sign gave 14.491 and 8.849 ps. The low-noise plan of the architecture gives the tracking steps 0.3 ps of a 4.4 ps total.

## 2. Cause

A step of 0.42% moves the output by about 15 MHz, and a lag of 2 µs passes most of it to the loop within a few of the loop's own time constants (about 200 ns at tt). The loop corrects it with a hit of about 35 ps at the PFD (the trimstep bench gave 41.3 ps for its step of 0.477%). A train of such hits every 5.1 µs keeps the error moving by a large fraction of one hit, and only the highest lines of the train are cut by the lag. At the slow interval the train is four times sparser but the lag still passes its first lines, so the term falls only from 8.9 to 7.6 ps.

## 3. Fix

None yet, and the jitter row still holds with the term in the total (13.03 ps against 20). The term falls roughly in proportion to the step and to the lag once the lag is long against the interval between steps: for a step of 0.3% at the fast rate the model gives 6.2 ps with a lag of 2 µs, 2.6 ps with 5 µs and 1.3 ps with 10 µs (model/tracking.py on the present filter with 40 µA and 5.6 GHz/V, a scratch calculation). A longer lag, a smaller step or a slower fast rate are the choices of the trim and the logic. This stands in signoff/pending.
