# Divider cell stuck by charge sharing at doubled wire load

## 1. Seen

With every wire load doubled (wirescale = 2, tt) the divider bench's power run, set to modulus 16 from tie cells, divided by 8. Cell 3 settled into a state with its internal nodes at intermediate levels. n1 sat near 0.45 V while clock3 was low, n2a and n2m charged to only 0.3 to 0.37 V in a 1 ns phase, and o of cell 3 stayed between 0.1 and 0.3 V, so modout of cell 3 never fell. The same run at wirescale = 1 divided by 16.

## 2. Cause

In three stacks the clocked or gating device was placed away from the dynamic node that it has to isolate, so the node shared its charge with the inner node of the stack while it was meant to hold.

- n1 shared with x1 when o rose during the low phase of the clock.
- sw shared with ws, which is discharged while the clock is high, just as the swallow flag had to be held.
- n2s shared with ys when p fell after an earlier discharge of ys in the same high phase, before the strobe.

Cell 3 has the longest phases (four input periods at 4.0 GHz) and the wire load doubles the inner capacitance, so there a drooped node stays between the rails and the next stage fights it.

## 3. Fix

The device next to each of these nodes is now the one that is off while the node holds: the clock next to n1 and sw, and p next to n2s, so that a low p isolates it. The device count is unchanged. The power run then divides by 16 at wirescale = 2 (tt, schematic, pre-layout).

The output stages of o and modout were tried the same way, with the clocked PMOS next to the output. That made it worse. The inner node then sits at vdd while the clock is high and dumps onto the output at the falling clock edge, before n2a or n2m has evaluated, so mod2 gave out a narrow pulse in every cycle. The logic counted it as an mclk edge and loaded the next word early, and a change of range from 8 to 31 was lost at 4.0 GHz. Both output stages keep the clocked PMOS on the supply side. A floating low output then rises by about 0.08 V while the clock is high, which the next stage tolerates.

The modout stage now has its clocked PMOS next to the output after all. n2m is discharged only ahead of a rising edge of modout, so the dump described above can no longer reach a low output (see divider-mclk-runt.md).
