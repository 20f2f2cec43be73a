# Whole loop stopped by a collapsing time step

## 1. Seen

The whole transistor loop at tt (benches/loop.sp, 4 ps step cap) stopped with "Timestep too small" at 123 ns with the first reference edge at 3.92 ns, and at 143 ns with the same start and `.option rshunt=1e9` added. The same deck with the first reference edge at 2.83 ns and an earlier version of the divider cell had run through 320 ns and locked (signoff sim of the loop bench, schematic).

## 2. Cause

Not found. The two stops came at different times with and without rshunt, so a floating node alone does not explain them. They follow some coincidence of edges of the divider, the PFD and the co-simulated modulator.

## 3. Fix

Still open. The bench starts the reference at 3.90 ns, which runs through. Because a run is deterministic for a given netlist and deck, CI repeats the result, but a change to any block or to the start can meet the collapse again. The loop bench must therefore be rerun after every change to a block.
