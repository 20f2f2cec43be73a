# PFD stage noise runs stopped at their operating point

## 1. Seen

Each stage deck of the PFD edge measurement runs `op`, prints the stage output and then runs .noise. In the first version all eight decks printed the output within 0.1 mV of its trip, and then every .noise stopped with "Too many iterations without convergence" after the warning "Noise input source vsweep has no AC value" (scratch run at tt, schematic, pre-layout).

## 2. Cause

The swept source held the stage input at its trip with a DC value only. The reference inverter deck, which gives its source an AC value, never stopped. The failure inside ngspice was not traced further.

## 3. Fix

The swept source carries `ac 1` in every stage deck, which leaves the DC sweep unchanged. All eight noise runs then completed.
