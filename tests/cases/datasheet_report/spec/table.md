| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest frequency reached over all bands | at least 4 | 4.5 | GHz | ss | 4.5 | 9.5 | met on the schematic |
| Reference spur | at most -33 | -66.5 | dBc | ff | -82 | -66.5 | met on the schematic |
| Open-loop unity-gain frequency at 3.625 GHz | at least 2.25, at most 2.75 | 2.72 | MHz | ss | 2.3 | 2.72 | met on the schematic |
| Setup slack, slow corner, 5% derate | at least 0 |  | ps |  |  |  | not measured |
| Oscillator gain at 3.625 GHz | no limit | 2032 | MHz/V | tt | 1642 | 2032 | measured on the schematic (stretch) |
| Ring oscillates within 0.5 ns of its enable edge | at least 1 | 0 |  | ff | 0 | 1 | missed on the schematic |
