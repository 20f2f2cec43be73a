# Settling bench: too few ring edges in the band sweep at ss

## 1. Seen

The first run of the settling bench at ss stopped before the loop was closed, with "the ring gave 1 edges between 6.70 and 8.00 ns". That plateau held band code 31 at vctrl = vmid for 1.3 ns, of which the last 1.1 ns are measured. The same sweep had passed at tt.

## 2. Cause

The bench picks the band in use from a coarse run of five codes at vmid (0, 8, 16, 24 and 31) and a fine run of the codes about the predicted one. Code 31 at ss runs so slowly that a 1.1 ns window can hold a single rising edge, and one edge gives no period.

## 3. Fix

The coarse plateaus last 2.0 ns (1.8 ns measured), which holds at least two edges down to about 1.1 GHz. The fine run and the run of the chosen band keep 1.3 ns plateaus, because the codes near the band in use run near 3.6 GHz at every corner.
