# Binary bank capacitors do not give binary steps

## 1. Seen

With bank capacitors of exactly 0.55, 1.1, 2.2, 4.4 and 8.8 fF, the step from code 7 to code 8 was 7.0% of frequency against about 4% for its neighbours, and the step from 15 to 16 was 6.3% against 3% (scratch run at tt, schematic, pre-layout). A fit of 1/f over the 32 codes gave bit weights of 1, 2.13, 4.56, 9.47 and 19.4 instead of 1, 2, 4, 8 and 16.

## 2. Cause

An open switch leaves its drain and the 0.15 fF wire load of the switch node in series with the bit capacitor. The small bits lose a larger share of their capacitance this way, so the MSB side of every carry is too heavy.

## 3. Fix

Bits 0 to 2 are sized above binary (0.6, 1.2 and 2.3 fF with 4.4 and 8.6 fF). The fitted weights are then within 3.5% of binary at tt and within 3% at ss. At ff the capacitors are 20% smaller while the switch node load is not, so bit 0 is 11% light there. The least overlap at ff is still 54.6% (ring bench, schematic, pre-layout).

The wire load changes with wirescale, so the correction is exact only at wirescale = 1. At wirescale = 2 the top band also drops from 6.02 to 5.52 GHz at tt and from 4.22 to 3.89 GHz at ss, because every open bit adds its switch node load to the fixed stage load (ring bench, schematic, pre-layout). The ss figure missed the 4.0 GHz of the doubled-load stretch row. The fixed load was then lowered to 3.5 fF a stage (note "Top band at ss falls below 4.0 GHz with doubled wire loads").
