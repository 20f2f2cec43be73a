# Loop presets lost at the first time point under uic

## 1. Seen

A first version of the ten-cycle deck started the whole analog top with `uic`. The filter nodes (vcp, vctrl and vc1) were preset to the lock point (0.3366 V at tt), and the bias, pump and ring bias nodes to their values from a DC run of those blocks at that vcp. At the first time point (40 fs) vcp had already dropped by 0.6 mV, the pump's idle node stood at 0.175 V instead of 0.338 V, and the tail of its matching amplifier (tm) at 0.12 V instead of 0.460 V. Within 0.5 ns tm fell below 0 V and md to 0 V, so the amplifier that sets the sink current was off, and vcp drifted a further 2.2 mV down before the first pump pulse (scratch run at tt, schematic, pre-layout). An `.ic` on the transistors' internal nodes is refused with "IC on non-existent node".

## 2. Cause

BSIM-CMG through OSDI gives every transistor internal nodes (listed as `n.xpump.nhold_switch#di` and `#t` by `print all` after `op`), which hold the device's junction and gate charge. `uic` starts them at 0 V. The preset terminals carry only their wire capacitance, so at the first step they share charge with the internal nodes of the large pump devices (Nbuffer_output, Nbuffer_sink and Nhold_switch have 320 to 2700 fins) and lose their values.

## 3. Fix

The ten-cycle bench no longer uses `uic`. It holds with `.ic` only the nodes that have no DC solution or must start at a given value: the filter nodes at the lock point, the PFD in its idle state, the ring stages as an enable edge leaves them, and the divider at 0 V with its output high. ngspice then finds the operating point of everything else at that vcp, internal nodes included, and releases the held nodes at the start of the transient. vcp, vctrl and vc1 then stay within 10 uV of the preset until the first pump pulse, and the bias and pump nodes match a separate DC run of those blocks (scratch run at tt, schematic).

The loop deck of the loop bench started from `uic` with presets of the same kind until it lost them in the same way. In a run of the bench as it then stood (`signoff sim` at tt, band 01110, vlock 332.13 mV, 480 ns, schematic, pre-layout) vcp had fallen by 0.25 mV at the first time point and by 0.95 mV at 2 ns, vctrl followed it down by 0.3 mV, and the ring ran 1.6 MHz under the target for the first 12 ns. The divider error, with the modulator's steps taken out, therefore rose from 111 to 116 ps over the first two cycles while the model's fell, and the run stayed about 15 ps behind the model for 30 cycles. Taken from the settled values of both responses, the comparison gave 15.16% (11.80% against the mean of the last 40 cycles, as the bench then took it).

The loop deck now starts as the ten-cycle deck does. en is held high from the start, because it enables the bias as well as the ring, and the ring starts from its held stage levels. The held nodes are listed in benches/loop.py (RING_KICK, PFD_IDLE, DIVIDER_START), and vc1 is held below vcp by R1 times the idle pump current from the bench's own operating point. In a copy of that deck run for 20 ns vcp stayed at its preset to within 1 uV at 1 ps and 2 ns. The bench run at tt from the same lock point and netlists with this start (100 ps step, 192 cycles, 770 ns) gave 4.02% against the model, both responses from their settled values. These runs were made on the netlists before the pump's hold path and the output enable landed.
