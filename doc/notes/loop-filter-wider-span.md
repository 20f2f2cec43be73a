# Loop filter for the wider band span

## 1. Seen

The ring of the wider band span (Rdegen of fujor_ring at 5 kΩ, 32-fin pull-down devices, ring sink of fujor_bias at 14 fins a device) gains 4706 MHz/V at 3.625 GHz at tt in the ring bench, against the 1995 MHz/V that the loop filter was designed for. The model bench at tt measures 5364 MHz/V at its own lock point (band 13, 0.307 V) and 40.08 µA of pump current. With the earlier filter (R1 2.7 kΩ, C1 110 pF, C2 2.8 pF, R3 7.4 kΩ, C3 0.49 pF) these figures give fc = 5.84 MHz and a worst phase margin of 51.5° at tt (model, linear loop). A first redesign from the ring bench's gain (R1 1.2 kΩ, C1 260 pF, C2 6.5 pF, R3 3.1 kΩ, C3 1.2 pF) gave bw_mhz 2.754 in the model bench at tt, over the specification's 2.75 MHz (schematic block figures, pre-layout).

## 2. Cause

The bandwidth follows Icp·Kvco·R1/N. The ring bench and the model bench measure the gain on different loads and at different lock points, and the model bench, whose figure the bandwidth row uses, reads 14% more at 3.625 GHz. The bias change also moved the pump current from 42.6 to 40.1 µA.

## 3. Fix

The filter was designed again with `python3 -m model.design --icp 40.08e-6 --kvco 5.364e9 --n 14.5 --cin 1.3e-15`, from the model bench's own figures at tt. The time constants stay where they were, and every part moves by the gain ratio, so the hold buffer now sources vmid/R1 (about 290 µA at tt) while C1 charges at power-up.

The parts are listed in the following table.

| Part | Before | Now |
|---|---|---|
| R1 | 2.7 kΩ | 1.1 kΩ |
| C1 | 110 pF | 270 pF |
| C2 | 2.8 pF | 7.2 pF |
| R3 | 7.4 kΩ | 2.9 kΩ |
| C3 | 0.49 pF | 1.3 pF |

The model bench then gave the figures in this table (schematic block figures, pre-layout).

| Corner | bw_mhz | pm_deg | Worst band, vctrl |
|---|---|---|---|
| tt | 2.538 | 63.87 | 11, 0.200 V |
| ss | 2.334 | 62.66 | 4, 0.200 V |
| ff | 2.624 | 60.80 | 31, 0.438 V |

The capacitance grows from 113 to 279 pF. A lower pump current would keep C1 near its old size, but it moves the pump's current source, its hold buffer balance and its mismatch, which were left as they were.
