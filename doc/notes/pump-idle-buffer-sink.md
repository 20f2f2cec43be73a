# Pump: idle buffer could not sink the up current

## 1. Seen

With dn asserted the up current goes to the idle node, and at ss the idle node rose towards vdd. The pump then showed 0.8% extra mismatch from 0.33 µA of leakage through the off switch Nup_switch (schematic, pre-layout, scratch operating point of the pump with fujor_bias).

## 2. Cause

The buffer's output sink was an 80-fin RVT device on vbn without degeneration. At ss it carried only a few µA, far below the 35 to 57 µA that the up source delivers into the idle node.

## 3. Fix

Nbuffer_sink is now an LVT device of 1800 fins with its own degeneration (Rbuffer_sink), a scaled copy of Ndown_sink that sinks about 1.5 Icp. Nbuffer_output was widened to 96 fins so that it carries that current at balance. Both were widened again for the hold load, as described in the note on the hold buffer load.
