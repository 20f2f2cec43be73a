# Ring leaves the control window when supply and temperature drift after the band search

## 1. Seen

The tracking bench (benches/tracking.py) measures the tuning of all 32 bands with fujor_bias and the ring's bench loads at five conditions of the corner's process: -40 °C and 125 °C at 0.735 V and 0.665 V, and 25 °C at 0.665 V. For every ordered pair of conditions it runs the band search with the first condition's tuning and vmid over every target from 12.8 to 16.0, holds each band that the search can end on, and finds the vctrl at which the second condition's tuning gives the target. The tracking row asks for at least 20 mV from both ends of the 0.2 to 0.45 V window, and it misses at every corner by a wide margin.

The worst case at each corner is listed below (`signoff sim` of the tracking bench at tt, ss and ff, schematic, pre-layout, the ring with its 3.5 fF fixed load).

| Corner | margin_mv | Search at | Settled at | Ratio | Band | vctrl at search | Settled vctrl | Move |
|---|---|---|---|---|---|---|---|---|
| tt | -182.42 | -40 °C, 0.735 V | 25 °C, 0.665 V | 15.684 | 11 | 0.397 V | 0.632 V | -10.52% |
| ss | -226.08 | -40 °C, 0.735 V | 125 °C, 0.665 V | 15.871 | 4 | 0.420 V | 0.676 V | -10.25% |
| ff | -177.29 | -40 °C, 0.735 V | 125 °C, 0.665 V | 15.996 | 22 | 0.388 V | 0.627 V | -9.39% |

The move is the change of the ring's frequency at the held band and the search's vctrl. The same runs give the moves of single supply and temperature steps in the following table, each at the worst case of its pair.

| Step | tt | ss | ff |
|---|---|---|---|
| 0.735 to 0.665 V at -40 °C | -7.06% | -6.86% | -7.34% |
| 0.735 to 0.665 V at 125 °C | -5.01% | -5.28% | -5.15% |
| -40 to 125 °C at 0.735 V | -4.38% | -5.34% | -4.50% |
| -40 to 25 °C at 0.665 V | -3.71% | -4.30% | -3.44% |
| -40 °C, 0.735 V to 25 °C, 0.665 V | -10.52% | -11.03% | -10.58% |

With the supply held at 0.665 V and only the temperature moving, the least margin is 2.91 mV at tt, -27.21 mV at ss and 17.00 mV at ff.

## 2. Cause

Every band in use gains 46 to 57% of its frequency per volt of vctrl, so the window spans about 12.5% of the frequency and 1% costs about 20 mV. The search leaves the lock point up to half a band step from vmid, and a band step is 2.0 to 6.7% over the five conditions and three corners. vmid is taken from the supply by a divider (0.47 of vdd), so at 0.735 V it sits at 0.349 V, 24 mV above the middle of the window. The fastest condition is also the one with the highest vmid, so after a search at -40 °C and 0.735 V the lock points reach 0.42 V at ss, and every slower condition then asks for a higher vctrl.

The ring moves about 10% over the specification's supply and temperature, some 200 mV of vctrl. The supply is the larger part (5 to 7%), and temperature adds 3.4 to 5.3%. At 0.665 V the largest temperature step is between -40 and 25 °C, as in the note on ring temperature.

## 3. Fix

No fix is made yet, and the row stays open. Sizing from the figures above, the settled vctrl stays 20 mV inside the window only if the frequency at a fixed band and vctrl moves by about 2% or less over the whole supply and temperature range, a fifth of the present move. Two changes can get there, and both change the architecture, so they go through the design review first.

1. A slow second tuning path. An integrator compares vctrl with vmid and steers a small extra current into the ring's starving mirror, with its corner far below the loop bandwidth. It keeps vctrl near vmid while the die drifts, and the band search then only has to place the start. This needs a new input on fujor_ring and a new block.
2. A flatter ring. The ring runs from a regulated rail instead of vdd, which removes the supply term, and the temperature residual of fujor_ring and fujor_bias comes down from about 4% to under 2%.

In either case vmid should come from a supply-independent reference at 0.325 V rather than from a divider on vdd, which gives back the 24 mV that the search loses at 0.735 V.
