# Run time of the logic flow

## 1. Seen

The sign-off run of commit 940c553 took about 69 minutes of wall time on 8 cores, and the flow bench with its planted-fault rerun (sdc_period_units) took about 26 of them, against a CI aim of 30 minutes for the whole run. A run of `signoff sim` of the flow bench at tt on the committed logic, on the same machine with less load, took 6 min 33 s (flow.py: 379 s wall and 542 s CPU for the ORFS flow, two threads).

## 2. Cause

The step logs of that run give the time of each ORFS step, listed in this table (wall seconds, two threads).

| Step | Wall (s) | CPU (s) | Read by a row or the plot |
|------|----------|---------|---------------------------|
| synthesis (three steps) | 11.7 | 11.6 | yes |
| floorplan, tap cells, power grid (four steps) | 25.2 | 25.2 | yes |
| placement (five steps) | 41.8 | 47.0 | yes |
| clock tree | 13.6 | 15.4 | yes |
| global route, of which pin access 28 s | 41.8 | 67.0 | yes |
| detailed route, of which pin access 25 s | 173.8 | 304.1 | yes, its violation count |
| fill cells | 5.4 | 5.4 | the plot |
| density fill (a copy on this platform) | 4.9 | 4.7 | no |
| final report: database, DEF, extraction, IR drop, metrics | 12.9 | 14.1 | the extraction alone |
| GDS merge | 3.2 | 3.1 | the plot |

Detailed routing takes half the flow. Its first two iterations (about 60 s each) route every net and then clear the 250 to 340 violations that the first pass leaves on M2. The detailed router also finds the pin access points again, although global routing has just found them and kept them in the database. Every step starts an OpenROAD process that reads both corners' Liberty, about 4 s each.

## 3. Fix

The rows read the routed block, its parasitics and the detailed router's violation count. flow.py now runs the flow to `route` and extracts the parasitics itself with flow/extract.tcl, which runs the same extract_parasitics with the platform's RCX rules as the flow's final report. The timing and power are measured on 5_route.odb, which is the database that the final stage copies into 6_final.odb. On the committed logic the SPEF of flow/extract.tcl matched 6_final.spef line for line outside its header. The final stage (density fill, final report, IR drop analysis and GDS merge) runs only with `flow.py --layout`, which `make logic-layout` uses for the plot. The detailed router is given `-no_pin_access` through DETAILED_ROUTE_ARGS in flow/config.mk, with the flow's default arguments otherwise, so it uses the access points of global routing. Its violation count is still the flow_drc row, and the route reached 0 violations.

Nothing that a row reads was removed, and the constraints, the derate and the measurement are unchanged.

## 4. Result

`signoff sim` of the flow bench at tt after the change (logic with output_en, run folder build/signoff/logic.sim.flow) took 6 min 22 s, with flow.py's ORFS part at 364 s wall and 498 s CPU, under a load average of about 8 from the rest of the team against about 1 to 8 in the first run. Its steps add up to 322 s against 334 s, while detailed routing alone took 165 s against 174 s and the 46 s of removed work (21 s of final stage and 25 s of pin access in the router) did not run. Both comparisons come from runs on a shared machine, so the wall times carry the load of the other runs. The gain is about 12% of the flow, in the bench and again in its fault rerun, which is far short of what the CI aim needs. The rest of the flow's time is routing that the rows need. The flow still runs on two threads, and the detailed router would take about half the time on four if CI left them free.
