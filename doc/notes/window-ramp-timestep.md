# Window detector: slow-ramp transients stopped at the comparator flips

## 1. Seen

Slow-ramp transients of the prototype window detector (vctrl ramped at 3.5 to 40 mV/µs through 2.9 kΩ onto 1.3 pF) stopped with "Timestep too small ... trouble with node xb.mirror_source" (the bias's stacked node) or "trouble with node iwin" (with an ideal current in place of the bias), near a flip of one comparator. Caps of 10 ns, 5 ns, 2 ns, 1 ns and 500 ps failed at one point or another at tt or at tt, -40 °C, 0.665 V, gear integration failed as well, and a 10k resistor with 200 fF between the bias output and the string did not help. A 100 ps cap passed at tt but took 132 CPU-seconds for a 14.5 µs ramp of one copy (scratch runs, schematic, pre-layout). A DC sweep with the outputs free also failed at the fold of each hysteresis loop, and the operating point at -40 °C failed unless every node was given a .nodeset.

## 2. Cause

Not traced to a device. The failures come at the regenerative flip, as with the kit inverter in the note on timestep errors of the bias start-up bench, and a hysteresis loop has two DC solutions inside its band, which Newton iteration can't choose between.

## 3. Fix

The window bench finds the thresholds by DC sweeps with hi and lo held by the bench's sources, so that each sweep stays on one branch of the hysteresis and has one solution. A threshold is where the second stage (hi_b or lo_b) crosses vdd/2. On the prototype at tt these DC thresholds (0.41082, 0.40583, 0.2422 and 0.23728 V) agreed within 0.4 mV with the flips of the closed loop in the 100 ps transient at 10 mV/µs (0.41079, 0.40551, 0.24182 and 0.23688 V), which carry the comparator's own delay. On the final cell, closed-loop transients at 10 mV/µs with a 100 ps cap gave flips at 0.40400 and 0.39861 V (high comparator, vctrl rising and falling) and 0.23904 and 0.23409 V (low comparator) at tt, against 0.40377, 0.39877, 0.23907 and 0.23409 V from the bench's DC sweeps, and at tt, 125 °C, 0.665 V the rising high and falling low flips came at 0.40300 and 0.23367 V against 0.40289 and 0.23361 V (scratch transients of build/netlist/fujor_window.spice with fujor_bias, about 125 CPU-seconds each, schematic, pre-layout). A sweep of one copy takes about 1.5 CPU-seconds, so the bench sweeps every seed at every extreme.

The operating point for the power and input capacitance is found with vctrl at 0.325 V, where both outputs are low, with a .nodeset on hi, lo, hi_b and lo_b. That operating point failed at tt with kit flip-flops (DFFHQNx1_ASAP7_75t_R) on hi and lo, because of their latches, so that deck leaves the outputs unloaded. No figure of the bench depends on that load.
