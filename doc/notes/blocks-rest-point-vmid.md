# Pulsed pump run of the model bench finds no operating point with vmid from the bias current

## 1. Seen

With vmid taken from a copy of the bias core's current (fujor_bias with the stacked core and the supply trim), the model bench stopped at tt before its first pulsed run: "Transient op failed, timestep too small" on pulsed_1.sp, after gmin and source stepping had failed (model bench at tt, schematic, pre-layout). The same deck with the earlier filter values failed in the same way, so the filter was not the cause.

## 2. Cause

The pulsed runs start with hold high, where the idle buffer drives vcp to vmid, and take their .nodeset lines from an operating point of the same circuit in hold. That rest point held vcp at 0.47 of vdd, because the hold buffer alone has no operating point that Newton finds at zero load and vmid used to be 0.471 of vdd. vmid is now 0.318 V at tt and nearly flat with vdd, so the rest point sat 11 mV away from the state that the pulsed run must solve, and the pump's inner nodes in the .nodeset lines no longer matched it. A copy of the pulsed deck with only vcp, vctrl and vc1 moved to vmid still failed. A copy with every .nodeset line from a rest point taken at vcp = vmid ran through.

## 3. Fix

The rest deck solves one operating point with vcp at 0.47 of vdd, sets the vcp source to the vmid it found, and solves again. The .nodeset lines come from the second point, which holds vcp at vmid whatever the supply.
