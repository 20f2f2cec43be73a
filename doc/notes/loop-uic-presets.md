# Loop presets lost at the first time point under uic

## 1. Seen

A first version of the ten-cycle deck started the whole analog top with `uic`. The filter nodes (vcp, vctrl and vc1) were preset to the lock point (0.3366 V at tt), and the bias, pump and ring bias nodes to their values from a DC run of those blocks at that vcp. At the first time point (40 fs) vcp had already dropped by 0.6 mV, the pump's idle node stood at 0.175 V instead of 0.338 V, and the tail of its matching amplifier (tm) at 0.12 V instead of 0.460 V. Within 0.5 ns tm fell below 0 V and md to 0 V, so the amplifier that sets the sink current was off, and vcp drifted a further 2.2 mV down before the first pump pulse (scratch run at tt, schematic, pre-layout). An `.ic` on the transistors' internal nodes is refused with "IC on non-existent node".

## 2. Cause

BSIM-CMG through OSDI gives every transistor internal nodes (listed as `n.xpump.nhold_switch#di` and `#t` by `print all` after `op`), which hold the device's junction and gate charge. `uic` starts them at 0 V. The preset terminals carry only their wire capacitance, so at the first step they share charge with the internal nodes of the large pump devices (Nbuffer_output, Nbuffer_sink and Nhold_switch have 320 to 2700 fins) and lose their values.

## 3. Fix

The ten-cycle bench no longer uses `uic`. It holds with `.ic` only the nodes that have no DC solution or must start at a given value: the filter nodes at the lock point, the PFD in its idle state, the ring stages as an enable edge leaves them, and the divider at 0 V with its output high. ngspice then finds the operating point of everything else at that vcp, internal nodes included, and releases the held nodes at the start of the transient. vcp, vctrl and vc1 then stay within 10 uV of the preset until the first pump pulse, and the bias and pump nodes match a separate DC run of those blocks (scratch run at tt, schematic).

The loop deck starts from `uic` with presets of the same kind. It was not rerun for this note.
