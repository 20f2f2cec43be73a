# Loop bench started away from its lock point

## 1. Seen

The loop deck preset vcp, vctrl and the C1 node to 0.33 V, a typed-in value, while the loop settled near 0.3205 V at tt. C1 (110 pF) then held about 1 pC too much, which drained through R1 with a time constant near R1·C1. The mean divider error of -182 ps over the last 40 cycles of the 320 ns run was that tail, not an offset of the pump. The band code, the .ic values of bias, pump and ring, and the first reference edge were all tt values, so the deck started further from lock at ss and ff, and after any change to a block.

## 2. Cause

The presets were taken once from tt runs and typed into the deck.

## 3. Fix

The loop bench is now a command (benches/loop.py) that measures its own start at the corner it runs.

1. A ring run with the loop's loads (bias, output buffer into 50 fF, divider at modulus 14, vctrl through R3) steps every band code at 0.325 V, and the band nearest 3.625 GHz is kept.
2. Three control voltages of that band give a quadratic, refitted around the answer when it falls outside them, and its root at 3.625 GHz is the lock point. The runs use the loop deck's step cap, because the ring's period moves with the step.
3. An operating point of bias, pump, filter and ring with vcp held at the lock point gives the .ic values of the bias and pump nodes. vcp and vctrl start at the lock point and C1 below it by R1 times the current that the idle pump drives into vcp.
4. A short run of the loop deck with no reference edge gives the first divider edge, and the first reference edge is placed 100 ps ahead of it.

The functions take a corner from the signoff environment and a target frequency, so the settling and ten-cycle benches can import them. The lock points found at each corner are given in doc/runs/loop_start_sweep.md.
