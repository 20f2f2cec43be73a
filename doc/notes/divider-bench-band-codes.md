# Divider bench band codes run the ring too fast

## 1. Seen

After the ring's fixed stage load was lowered to 3.5 fF, the divider bench stopped at tt and ss with single wire loads: "band code 9 runs the ring at 3.808 GHz, outside 3.2 to 3.8 GHz" (divider bench, tt and ss at wirescale 1, schematic). With doubled wire loads the same codes gave 3.647 GHz at tt and passed.

## 2. Cause

The sequence run clocks the divider from fujor_ring at a band code fixed for each corner, chosen for about 3.6 GHz at 0.325 V with the old 4 fF load. The lighter load moved every band up by about one code.

## 3. Fix

The codes are 10, 3 and 25 at tt, ss and ff, one code slower, which puts the ring near 3.6 GHz with single wire loads and about 5% lower with doubled loads, inside the bench's 3.2 to 3.8 GHz at both.
