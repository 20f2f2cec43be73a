# Divider chain has no DC operating point

## 1. Seen

A transient of fujor_divider stops before its first time point. Dynamic and true gmin stepping and source stepping all fail, and the node voltages turn to NaN as far back as the kit inverter that drives the clock. A single fujor_div23 with the same clock source converges and divides by 3.

## 2. Cause

Every stage output of the TSPC cell is held by charge for half a clock period, so in DC several nodes have no conducting path. Four cells joined through modin, modout and their clocks add loops with more than one stable state, and the Newton iteration finds no solution.

## 3. Fix

Every run that holds the chain starts with `uic`, with all nodes at 0 V and vdd at its value from the first time point. The chain needs no initial conditions. From that state it gives out a spurious rising edge on mclk within the first 0.1 ns, and its first whole cycle already has the programmed length. The logic must therefore be held in reset for the first 0.5 ns of a run (the divider bench releases its program machine at 0.5 ns).

With the step capped at 2 ps the start-up runs at about 270 time points per 0.5 ns from the first point, with no collapse of the step, at tt, ss and ff in the divider bench. A 10 ps cap is not safe. In a scratch run at 3.6 GHz (tt, schematic, pre-layout) it stopped with "Timestep too small" at 2.54 ns, so the divider bench keeps the 2 ps cap of the loop run.
