# Flow measurement stops on the unconstrained output enable

## 1. Seen

After output_en was added to fujor_logic, two scratch runs of flow/flow.py routed the block with no violation and then stopped in the slow-corner measurement with `flow: slow timing setup: Warning: There is 1 output port missing set_output_delay.` No slack was printed.

## 2. Cause

flow/constraint.sdc listed the level outputs by name, and output_en was not among them. check_setup in flow/measure.tcl reports the unconstrained port, and flow.py treats that report as an error, so an output that the SDC does not name can never pass as timed.

## 3. Fix

output_en joins the level outputs of the SDC, with half the reference period for its wiring like bias_en and hold, because the output buffer takes it into the ck domain itself. `signoff sim` of the flow bench at tt then printed every figure (route_violations = 0, setup_slack_slow_ps = 135.33).
