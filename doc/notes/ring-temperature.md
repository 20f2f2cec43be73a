# Ring frequency rises with temperature at a fixed bias current

## 1. Seen

With an slvt diode and slvt starving devices, band 9 at vctrl = 0.325 V ran at 3.43, 3.64 and 4.15 GHz at -40, 25 and 125 °C, fed by fujor_bias (scratch run at tt, schematic, pre-layout). At the gain of that sizing a locked loop would have to move vctrl by 0.40 V, more than the whole control window.

## 2. Cause

The bias current is nearly flat (10.07, 10.01 and 10.31 µA). Two effects in the ring raise the frequency when hot. At 0.7 V the next stage switches near the NMOS threshold, which falls with temperature, so a starved edge needs less charge. The control current (vctrl - Vgs) / Rdegen also grows as Vgs falls.

## 3. Fix

The lower device of the mirror diode is lvt while the starving copies are slvt. The difference in threshold makes the copied current fall with temperature (about 6.1, 5.4 and 4.9 times the diode current at -40, 25 and 125 °C). Band 10 at 0.325 V now runs at 3.626, 3.480 and 3.517 GHz at -40, 25 and 125 °C with fujor_bias (scratch run at tt with the bench loads, schematic, pre-layout). The spread of 0.146 GHz is 4.2%, which moves vctrl by 0.073 V at 1995 MHz/V.

The correction is strongest when cold, so the residual is a rise of 4.2% from 25 to -40 °C. A lock made near a window end can still run out of window over the full range, and this remains open.
