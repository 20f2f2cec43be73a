# Divider bench: ring band out of range at the crossings

## 1. Seen

At two of the four crossings the divider bench stopped before it printed a figure, because the ring-clocked sequence ran the ring outside 3.2 to 3.8 GHz (make crossings, schematic, pre-layout). The top-rate search, the power run and the kit-clock sequence had already run. The stops are listed in the following table.

| Point | Band code | Ring frequency |
|---|---|---|
| ss, -40 °C, 0.665 V, rscale and cscale 0.8 | 3 | 5.538 GHz |
| ff, 125 °C, 0.665 V, rscale and cscale 1.2 | 25 | 1.983 GHz |

At the other two crossings the bench ran through, with band 3 at 3.741 GHz (ss, -40 °C, 1.2) and band 25 at 3.263 GHz (ff, 125 °C, 0.8), which is 2% inside the lower bound. An earlier run of the record, with the codes 2 and 24 that the bench then used at ss and ff, also stopped at ss, -40 °C with rscale and cscale 1.2 (band 2 at 3.985 GHz).

## 2. Cause

The bench takes the band code of the ring-clocked sequence from a table keyed by the corner's name (10, 3 and 25 at tt, ss and ff). Under signoff sim --at the corner keeps its name, so the code chosen for ss at 125 °C with rscale and cscale 1.2 also runs at -40 °C with 0.8. The bank capacitors and Rdegen of the ring follow cscale and rscale, so one band code runs 1.45 to 1.64 times faster at rscale and cscale 0.8 than at 1.2 for the same process and temperature (ring bench at the crossings, codes 2, 9 and 24 at vctrl = 0.325 V). No fixed code per process can hold the ring inside 3.2 to 3.8 GHz at both passive ends. The divider itself is not at fault.

## 3. Fix

Not made in the bench yet. The band code should come from the ring's own tuning at the run's conditions, for example the band nearest 3.5 GHz at vctrl = 0.325 V in a short ring scan, as the loop benches do for their lock point. A scratch copy of the bench with the band taken from the ring bench at each point gave the following results (schematic, pre-layout).

| Point | Band code | ring_sequence_ghz | top_ghz | margin_pct | sequence_errors |
|---|---|---|---|---|---|
| ss, -40 °C, 0.665 V, 1.2 | 4 | 3.509 | 13.715 | 177.5 | 0 |
| ss, -40 °C, 0.665 V, 0.8 | 14 | 3.438 | 13.694 | 94.97 | 0 |
| ff, 125 °C, 0.665 V, 1.2 | 9 | 3.487 | 17.859 | 194.8 | 0 |
