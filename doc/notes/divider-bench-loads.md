# Divider bench outputs without their next stages

## 1. Seen

In the divider bench mclk drove one kit buffer in the kit-clock runs and only the modulator's ideal bridge in the ring-clocked run. out drove a kit inverter and 0.5 fF, not the PFD. The bridges that play the modulator drove the kit cells in front of the p pins with ideal 10 ps edges and no source resistance.

## 2. Cause

The loads were chosen when the divider was designed, before the PFD and the logic had their own inputs.

## 3. Fix

Every deck of the bench that holds a moving divider now carries the stages that follow it in the IP, listed in the following table.

| Net | Load in the bench |
|---|---|
| out | fujor_pfd held in reset (its div input is two gates of 6 fins), and 0.5 fF times wirescale of wire |
| mclk | BUFx2_ASAP7_75t_R as the root of the div_clk tree, 0.5 fF times wirescale of wire, and 20 fF times wirescale on the buffer output for the tree |
| p0 to p4 | INVx2_ASAP7_75t_R fed from the bridge through 1 kohm, and 0.5 fF times wirescale of wire |

The logic takes no input from out. Its modulator, edge counter and lock detection all run on div_clk, which is mclk in the analog top, so their flip-flops hang on the mclk tree and out carries the PFD alone. Flip-flop pins on out would lower the top rate by about a fifth. With the clock pin of one DFFHQNx1_ASAP7_75t_R and the data pin of another added on out, the top-rate trial at ss and 12.19 GHz fails (the word 31 gives a cycle of 16), and a search with them passed at 9.68 GHz and failed at 9.82 GHz (scratch runs). A later design that takes logic from out must therefore be loaded the same way in this bench. The tree load must stay behind a buffer (divider-mclk-runt.md).

The program machine still reads mclk at the divider pin, not at the end of the tree, so that p4 can change as early as the contract allows. The path from a rising edge of mclk to a p pin through the bridge, 1 kohm and the kit inverter is about 15 ps at tt, and the late edges of p0 to p3 are placed two input periods less this delay after mclk.

With these loads the margin of the top rate over the ring's fastest frequency is 179% at tt, 183% at ss and 152% at ff, and no divider cycle is wrong (divider-program-window.md).
