# Ring bench has no operating point when cold

## 1. Seen

The ring bench stopped before its first time point at -40 °C with the tt models. Gmin and source stepping failed. The run converged after the first divider cell was replaced by a capacitor, with or without the ring and its bias block (scratch runs, schematic, pre-layout).

An earlier ring enabled by a shared NMOS footer also had a poorly defined off state. With the footer open every stage output was held only by leakage.

## 2. Cause

The TSPC nodes of fujor_div23 hold charge for half a clock period and have no conducting path in DC. The ring itself was changed so that it does not add to this. Stage 1 is a NAND of stage 3 and en, so with en low stage 1 is held high, stage 2 low and stage 3 high, and no current flows.

## 3. Fix

The ring bench starts its transient with `uic`. Every node then starts at 0 V, en rises after 0.1 ns, and the bias block and the ring settle within 0.5 ns, well inside the 1.5 ns lead-in before the first measured plateau. The operating point of fujor_div23 is still open.
