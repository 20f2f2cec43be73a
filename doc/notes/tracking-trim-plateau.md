# Trim plateau too short for the slowest code

## 1. Seen

The first tracking bench run at tt with the trim runs (`signoff sim` of the tracking bench on the working tree's schematics while fujor_ring and fujor_trim were still being drawn, pre-layout) stopped at the cold, high-supply extreme with "trim code 0 at 0.2 V gave 4 rising edges on its plateau". The band sweeps of all five extremes had run, 825 s of CPU, and the trim run of that extreme 104 s.

## 2. Cause

The trim run measures each copy over its plateau less a settling part of 1 ns. The plateau had been cut from 4 to 3 ns to save CPU, which left 2 ns. The band is the one nearest 3.6 GHz at vmid, and code 0 at 0.2 V runs that band at about 0.75 of its mid-code frequency, near 2 GHz, so only 4 edges fell inside. The run asks for 5, so that each half of the plateau holds two periods for the settling check.

## 3. Fix

The plateau is 4 ns again with the 1 ns settling part, which leaves 3 ns, and 5 edges down to about 1.7 GHz. Each trim run holds two plateaus after a lead of 2 ns.
