# Divider gives a rising edge at the start of a run

## 1. Seen

In a scratch run of fujor_ring with its loads and the divider at a fixed modulus, started with every node at 0 V (`uic`), the divider output rose at 16 ps, before the ring had run a whole cycle (tt, schematic, pre-layout). In the whole top the PFD takes such a rise for a divider edge and holds dn asserted until the first reference edge. In a run of the whole top with the reference held off, dn asserted for 4 ns lowered vcp by 53 mV.

When the divider output was instead held high at the start, the first rising edge came 0.86 ns into the run. The only mclk edge before it came at 0.28 ns, while the modulator was still held in reset (released at 0.5 ns). That first cycle therefore ran the reset word 14 rather than a word of the modulator at L = 15, K = 255, which puts the divider 2 oscillator periods (0.5 ns) early at the next reference edge.

## 2. Cause

The TSPC cells have no defined state at 0 V. The output stage of cell 0 charges before the clock has run a cycle. The first whole cycle does have the programmed length, but the word that sets it was loaded by the first mclk edge, so that edge must come after reset has been released.

## 3. Fix

The ten-cycle bench holds the divider output high and the PFD's divider arming node (dx) low while the operating point is found. That is the state after a divider edge has been reset, so the first rising edge of the run ends a real cycle and the PFD takes only that edge. Reset of the modulator is released at 0.1 ns. The bench finds the first divider edge from a short run without reference edges and places the first reference edge on it. It fails when no mclk edge comes between the release and that divider edge. At tt the first divider edge then comes at 3.62 ns, after mclk edges at 0.91 ns (a 23 ps pulse, which did not advance the modulator) and 2.91 ns, and the first ten words match the modulator's own sequence.
