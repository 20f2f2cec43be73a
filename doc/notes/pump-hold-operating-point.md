# Pump: no operating point in hold without a load on vcp

## 1. Seen

The operating point of fujor_pump with fujor_pfd, fujor_filter and fujor_bias, hold high and nothing on vcp but the filter, failed at tt. Gmin stepping, source stepping and the transient fallback all stopped. The same deck converged with the node of C1 forced to 0 V or 0.2 V by .ic, and failed with it forced anywhere from 0.30 to 0.34 V (scratch runs at tt, schematic, pre-layout).

## 2. Cause

In DC, C1 is open, so with vc1 near vmid the hold buffer drives vcp through Nhold_switch with almost no load. A load of 50 µA or more, as with vc1 at 0.2 V, lets Newton find the solution. Why it fails near zero load was not traced.

## 3. Fix

The blocks bench first solves the same deck with vcp held at 0.47·vdd by a source, which converges at once. Every node of that solution is given as a .nodeset to the pulsed deck, whose own operating point in hold then converges, and vmid is read from the first solution. The pump bench is not affected, because its hold run starts with C1 discharged.
