# Pump bench: hold error refused as a unit error when small

## 1. Seen

At ff, 125 °C and 0.665 V with rscale and cscale at 0.8, the pump bench printed hold_error_mv = 0.1153, and signoff gave the hold_error row no value, with the message that the figure seems not to be printed in mV (make crossings, schematic, pre-layout). The other pump figures were judged.

## 2. Cause

signoff treats a figure that lies between 1/10000 and 1/32 of a one-sided limit in a prefixed unit as a probable unit error. The hold error of 0.1153 mV is 1/43 of the 5 mV limit, and any hold error under 0.158 mV is refused in this way. A better hold buffer would therefore fail the row.

## 3. Fix

The bench prints the hold error in mV (the largest |v(vcp) - v(vmid)| times 1000), so the figure is right. With as_printed = ["hold_error_mv"] added to the pump bench entry, a scratch run at the same point judged hold_error met at 0.1153 mV.
