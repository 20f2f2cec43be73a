# Pump: mirror output resistance over the control window

## 1. Seen

A first sizing used plain degenerated mirrors for both pump currents, with two series gates of 400 fins per source. In a DC sweep at ss (0.665 V, 125 °C) the up current fell by 8% and the down current rose by 7% from vcp 0.2 to 0.45 V, so the mismatch reached about 15% at the window edges (schematic, pre-layout, scratch DC sweep of the pump alone).

## 2. Cause

At 0.2 V of drain headroom a 20 nm FinFET source has an output resistance of a few tens of kΩ, which is short of the 400 kΩ that 1.5% over the window would need. A cascode does not fit in the headroom.

## 3. Fix

The down current is now set by a replica branch (Nup_replica, Nreplica_up_switch, Nreplica_down_switch, Ndown_replica) whose node rep is held at vcp by the matching amplifier, which drives the gates of Ndown_sink and Ndown_replica. The main and replica devices then see the same drain voltages at every vcp, so the output resistance no longer sets the mismatch.
