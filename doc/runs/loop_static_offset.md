# Loop static offset

This page is written by `make loop-offset` (tools/loop_offset.py) and is not edited by hand.

## 1. Runs

Both runs hold vcp at the loop's lock point at tt (band 01110, vctrl
0.3321 V, schematic, pre-layout) and measure the net charge that fujor_pfd and fujor_pump
deliver into vcp in each reference cycle against the lag, the divider edge less the reference edge at half
the supply. Both run at the loop bench's step cap of 4 ps. In the first run both
PFD inputs come from kit inverters, as in the model bench's charge curve, over lags of
-600 to 600 ps. In the second the ring runs at the lock point with
vctrl held, the divider counts 14 with the loop deck's loads on div and mclk, and its output drives the
PFD's div input, while the reference period is 10 ps longer than the divider's so that the lag
falls across zero. The zero of the second run comes from a straight line through its cycles within
150 ps of zero lag.

The model column is the mean lag of the event-driven model in lock at L = 14, K = 128, dithered, over
3000 cycles after 1000, with the first run's charge curve, and with that curve
moved by the difference of the two zeros for the second run.

| Divider edge at the PFD | Zero lag (ps) | Charge gain (uA) | ref to up (ps) | div to dn (ps) | Model mean lag (ps) |
|---|---|---|---|---|---|
| kit inverter, 100 ohm | 20.29 | 39.28 | 17.88 | 17.88 | 19.95 |
| fujor_divider output | -4.08 | 39.47 | 17.85 | 52.63 | -4.43 |

The dn output rises 34.7 ps later after the divider's own
edge than after a kit inverter edge, and the zero moves by -24.4 ps.
The CPU time of the whole record, the ring runs for the lock point included, was 375 s.
