# Gray count bit left out of its crossing exception

## 1. Seen

The slack measurement of the first routed block gave a worst setup slack of -128.1 ps at the slow corner, on the path from `counter.count[9]` to `count_sync.first[9]`, and OpenSTA warned that no common period was found between div_clk and ref_clk. The crossing exceptions of the SDC then started from the registers named `counter.count_gray*`, which matched only nine of the ten Gray bits.

## 2. Cause

The top bit of a Gray count equals the top bit of its binary count. Yosys merged the two registers, so the tenth Gray bit is launched by `counter.count[9]`, and the exception did not cover it. That path was then timed as a synchronous transfer between the 836 ps and 4000 ps clocks.

## 3. Fix

Every crossing exception in flow/constraint.sdc now starts from the launching clock (`-from [get_clocks div_clk]`) and ends on the named first-stage or destination pins, which synthesis keeps. The slack parser in flow/flow.py treats the no-common-period warning, and any SDC object that is not found, as an error, so a crossing that no exception covers stops the bench instead of passing as a slack figure. With this change and the modulator's two-period budget (flow-modulator-setup.md), the same layout gave +179.6 ps at the slow corner, with no warning.
