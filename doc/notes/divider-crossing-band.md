# Divider bench: ring band out of range at the crossings

## 1. Seen

At two of the four crossings the divider bench stopped before it printed a figure, because the ring-clocked sequence ran the ring outside 3.2 to 3.8 GHz (make crossings on the design before the wider band span, schematic, pre-layout). The top-rate search, the power run and the kit-clock sequence had already run. The stops are listed in the following table.

| Point | Band code | Ring frequency |
|---|---|---|
| ss, -40 °C, 0.665 V, rscale and cscale 0.8 | 3 | 5.538 GHz |
| ff, 125 °C, 0.665 V, rscale and cscale 1.2 | 25 | 1.983 GHz |

At the other two crossings the bench ran through, with band 3 at 3.741 GHz (ss, -40 °C, 1.2) and band 25 at 3.263 GHz (ff, 125 °C, 0.8), which is 2% inside the lower bound. An earlier run of the record, with the codes 2 and 24 that the bench then used at ss and ff, also stopped at ss, -40 °C with rscale and cscale 1.2 (band 2 at 3.985 GHz).

## 2. Cause

The bench takes the band code of the ring-clocked sequence from a table keyed by the corner's name (10, 3 and 25 at tt, ss and ff). Under signoff sim --at the corner keeps its name, so the code chosen for ss at 125 °C with rscale and cscale 1.2 also runs at -40 °C with 0.8. The bank capacitors and Rdegen of the ring follow cscale and rscale, so one band code runs 1.45 to 1.64 times faster at rscale and cscale 0.8 than at 1.2 for the same process and temperature (ring bench at the crossings, codes 2, 9 and 24 at vctrl = 0.325 V). No fixed code per process can hold the ring inside 3.2 to 3.8 GHz at both passive ends. The divider itself is not at fault.

## 3. Fix

The bench now scans the ring itself before the ring-clocked sequence. Each scan run holds one band code from tie cells with vctrl at 0.325 V through R3, with the same ring, bias, buffer and divider as the sequence run, and times the ring from 1 ns to 3 ns. A binary search over the codes finds the slowest code that reaches 3.5 GHz, and the nearer of it and the next slower code is taken, in five runs of about 7 s of CPU each. The bench prints the code (ring_band), its scan frequency (ring_band_scan_ghz) and the number of scan runs (band_trials), and still stops when the sequence run leaves 3.2 to 3.8 GHz. No table of codes by corner remains.

The results in `make crossings` on the present design are given in the following table (schematic, pre-layout). The divider was run at each point's own corner of the scratch configuration.

| Point | Band code | ring_band_scan_ghz | ring_sequence_ghz | top_ghz | margin_pct | sequence_errors |
|---|---|---|---|---|---|---|
| ss, -40 °C, 0.665 V, 1.2 | 6 | 3.5548 | 3.5545 | 13.639 | 126.65 | 0 |
| ss, -40 °C, 0.665 V, 0.8 | 18 | 3.4659 | 3.4655 | 13.599 | 62.40 | 0 |
| ff, 125 °C, 0.665 V, 0.8 | 31 | 3.5045 | 3.5042 | 18.056 | 72.24 | 0 |
| ff, 125 °C, 0.665 V, 1.2 | 14 | 3.4615 | 3.4612 | 17.824 | 135.72 | 0 |

At the standard corners the scan chose 15 at tt, 7 at ss and 30 at ff, with the sequence run at 3.4721, 3.5431 and 3.5222 GHz and no sequence error (divider bench through `signoff sim` at wirescale 1). Doubled wire loads were not run. At ff, 125 °C with passives at 0.8 the slowest band is the one chosen, so a design whose ring runs faster there would leave the sequence run above 3.5 GHz and, past 3.8 GHz, stop the bench.
