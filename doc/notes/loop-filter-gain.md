# Loop filter recomputed for the measured ring gain

## 1. Seen

The first-cut filter (R1 5.8 k, C1 60 p, C2 1.4 p, R3 16 k, C3 0.2 p) assumed an oscillator gain of 1.0 GHz/V. The ring bench gives 1995 MHz/V at 3.625 GHz at tt (schematic, pre-layout), so that filter would put fc near 5 MHz.

## 2. Cause

The ring needs a band span of 11 to 14% of its frequency to keep 40% band overlap at ss and ff, because its bank-dominated bands follow the bias current over the capacitance and the two move apart over the corners. That span sets the gain (doc/notes/ring-gain-and-corners.md).

## 3. Fix

The filter was recomputed with `python3 -m model.design --icp 42.6e-6 --kvco 1.995e9 --n 14.5 --cin 20e-15` (pump current from the pump bench at tt, ring input taken as the 16-fin control gate). The model gives R1 2.7 k, C1 110 p, C2 2.8 p, R3 7.4 k and C3 0.49 p, with fc 2.47 MHz and 65.0 degrees at tt and a worst margin of 56.3 degrees over gain 0.71 to 1.41 and passives 0.8 to 1.2 (model, linear loop).

The smaller R1 doubles the current with which C1 charges at power-up while the loop is held (vmid over R1, about 122 uA at tt). With the first hold buffer the pump bench then gave hold_error_mv 4.56 at tt and 6.42 at ss (schematic), so the hold buffer was strengthened (doc/notes/pump-design.md).
