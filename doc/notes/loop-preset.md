# Loop bench started away from its lock point

## 1. Seen

The loop deck preset vcp, vctrl and the C1 node to 0.33 V, a typed-in value, while the loop settled near 0.3205 V at tt. C1 (110 pF) then held about 1 pC too much, which drained through R1 with a time constant near R1·C1. The mean divider error of -182 ps over the last 40 cycles of the 320 ns run was that tail, not an offset of the pump. The band code, the .ic values of bias, pump and ring, and the first reference edge were all tt values, so the deck started further from lock at ss and ff, and after any change to a block.

## 2. Cause

The presets were taken once from tt runs and typed into the deck.

## 3. Fix

The loop bench is now a command (benches/loop.py) that measures its own start at the corner it runs.

1. A ring run with the loop's loads (bias, output buffer into 50 fF, divider at modulus 14, vctrl through R3) steps every band code at 0.325 V, and the band nearest 3.625 GHz is kept.
2. Three control voltages of that band give a quadratic, refitted around the answer when it falls outside them, and its root at 3.625 GHz is the lock point. The runs use the loop deck's step cap, because the ring's period moves with the step.
3. An operating point of bias, pump, filter and ring with vcp held at the lock point gives the current that the idle pump drives into vcp. The loop deck holds vcp and vctrl at the lock point and C1 below it by R1 times that current while it finds its own operating point, and the bias and pump are solved there (note "Loop presets lost at the first time point under uic").
4. A short run of the loop deck with no reference edge gives the first divider edge, and the first reference edge is placed the phase step (now 40 ps) ahead of it.

The functions take a corner from the signoff environment and a target frequency, so the settling and ten-cycle benches can import them. The lock points found at each corner are given in doc/runs/loop_start_sweep.md.

## 4. Remaining start error

The lock point from the ring runs still lies a little below the vctrl at which the whole loop settles. In the bench's runs at tt the judged window's mean vctrl lay 0.062 mV (100 ps step, netlists before the pump's hold path and the output enable landed) and 0.070 mV (40 ps step, netlists with the pump's hold path and the output enable) above vlock, while the ring ran within 5 kHz of the target there (`signoff sim` of the loop bench, schematic, pre-layout). At 5084 MHz/V that is a start about 0.36 MHz slow, and its own response carries the divider edge up to about 4 ps later than the model's for some 50 cycles, about the same in ps for both steps. A copy of the loop deck with vctrl forced to vlock and the modulator running ran the ring 60 kHz under the target over eight divider cycles with no reference edge, and 191 kHz under it with the reference running and the PFD pulsing into the forced node (scratch runs of 44 ns, netlists with the pump's hold path and the output enable). So only part of the offset comes from the divider's moduli and the PFD's pulses, and the rest appears only with vctrl free to ripple. A run under a 2 ps cap started 0.082 mV below the vctrl at which it settled (the 2 ps run of `make loop-step-cap`), so the offset is not an error of the 4 ps cap. The offset was left in place. It sets most of the agreement figure with the 40 ps step.
