# Top band at ss falls below 4.0 GHz with doubled wire loads

## 1. Seen

With a fixed load of 4 fF a stage, code 0 at ss reached 4.228 GHz at 0.45 V, 5.7% above the top of the range, and 3.884 GHz with doubled wire loads (ring bench, ss, wirescale 1 and 2, schematic, pre-layout). At ss only code 0 reached 4.0 GHz.

## 2. Cause

Each open bank switch leaves its capacitor in series with the wire and junction load of its floating node. With every bit open at code 0, five such nodes and the stage node itself add to the stage load, so the top band loses about 8% when the wire load doubles while the bottom band, dominated by the bank, hardly moves.

## 3. Fix

The fixed load is 3.5 fF a stage. Scratch runs of the ring bench at 3 fF and 3.5 fF, both at tt, ss and ff with wirescale 1 and 2, gave the figures below (schematic, pre-layout).

| Fixed load | Top at ss, wirescale 2 | Bottom at ff, wirescale 1 | Least overlap |
|---|---|---|---|
| 4 fF | 3.884 GHz | 2.838 GHz | 47.5% (ss) |
| 3.5 fF | 4.179 GHz | 2.903 GHz | 42.7% (ss) |
| 3 fF | 4.509 GHz | 2.971 GHz | 40.5% (ss) |

At 3 fF the least overlap at ss comes within 0.5 points of the 40% the band search was planned around, so 3.5 fF was kept. The gain at 3.625 GHz at ss read 1938 MHz/V in the 3.5 fF run against 1629 MHz/V before, because the figure is taken in the band that reaches 3.625 GHz nearest the middle of the window, and that band and its segment changed. The loop figures were therefore rerun with the new tuning, and the model bench kept every loop row met.

The bias core and the ring's mirror were later made four times as wide for noise (note "Jitter estimate above its limit from the ring's bias line"). The ring bench then gave 4.163 GHz at ss with doubled wire loads, 2.887 GHz at ff and a least overlap of 42.8% at ss (`signoff sim` of the ring bench at tt, ss and ff, wirescale 1 and 2, schematic, pre-layout).
