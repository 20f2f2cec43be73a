# Simulation time of the tracking and model benches

## 1. Where the time goes

Both benches spend their time in ngspice, and there in the device models. A 10 ns piece of a tuning deck spent 12.9 of its 13.9 s in matrix loads, at 3.7 Newton iterations a time point (scratch run with rusage at tt, schematic, pre-layout). Each deck that loads ck holds fujor_outbuf with its gated enable, 140 transistors in all (note "Output buffer with a glitch-free enable", section 5.3).

The tracking bench sweeps every band of the ring at five conditions, in two decks a condition (bands 0 to 18 and 19 to 31). The tuning decks run at their 3 ps cap for 97 to 98% of their time points, so their cost follows the simulated time: 67.0 ns and 71.9 ns, or 22,710 and 24,231 time points. The operating points for vmid take about 1 s each. The whole bench took 669.3 s of CPU at tt and 779.1 s at ss.

The model bench at tt took 585.7 s of CPU before the change and 563.3 s after it. The decks of the run after it took the times in the following table, which are wall times of decks run one at a time, and that run's wall time equalled its CPU time within 1%. The loop model, the spur runs, the noise estimate and the three lock runs took the remaining 32 s.

| Decks | Time |
|---|---|
| band sweep, two decks | 142.4 s |
| pulsed charge curve, two decks | 135.3 s |
| ring kicks, plan and three runs | 177.2 s |
| divider chain | 20.2 s |
| control input | 7.2 s |
| ring device noise at 12 held points | 14.4 s |
| PFD edges, 8 sweeps and 8 noise runs | 25.1 s |
| rest point, latches, pump states, reference inverter | 9.7 s |

At ss and ff the bench runs no noise decks and took 382.1 s at ss.

## 2. Cuts

The figures of the tracking bench read only the bands that a search at any condition tries or ends on. At tt these are bands 8, 10 to 20 and 24 at every condition, and at ss bands 2 to 10, 12 and 16. The second deck now stops after the last band of it that the figures read, one band later, and is left out when they read none of it. A stopped deck is the same run up to its stop, so every plateau it keeps equals that of the whole deck to the last digit. A sweep of only the bands read is not used, because each plateau depends on the codes swept before it (note "Band sweep plateaus move with the codes swept before them").

The bench first estimates the second deck's bands from the first deck's and runs the figures on the estimate to find where to stop. It then runs the figures on the bands swept. A band that they read but that was not swept stops that lookup, and that condition's second deck is swept in full before the figures are run again. In the runs below no condition needed this.

The tracking bench runs one simulation at a time. The model bench keeps two decks at a time, because the planted fault pump_mirror_ratio reruns it at tt while few other runs share the machine, and it then takes about 6 minutes of wall time against about 9.5 with one deck at a time. Every deck's log now ends with the CPU time of the runs that ended while it ran (cpu_s), which is the deck's own when the decks run one at a time.

The time-outs went from 20 to 30 minutes for the tracking bench and from 15 to 25 minutes for the model bench, because neither bench now finishes sooner than its CPU time.

## 3. Runs

Every run is a `signoff sim` of the bench at one corner on the schematics (pre-layout), with the tracking figures from the model search on schematic tuning and the model figures from the loop model fed by schematic block figures. The runs before the change are build/signoff/ci.sim.tracking_before (tt), ci.sim.tracking_before_ss, ci.sim.model_before (tt), and a copy of the tree with the former benches/blocks.py for the model bench at ss. The runs after it are ci.sim.tracking_after (tt), ci.sim.tracking_after_ss, ci.sim.model_after (tt) and ci.sim.model_after_ss.

Every printed figure of every run after the change equals the one before it, digit for digit, except cpu_s. The rows' figures and the CPU time are given in this table.

| Bench | Corner | Row figures | CPU before | CPU after |
|---|---|---|---|---|
| tracking | tt | margin_mv 39.14 (ratio 14.125, band 13) | 669.3 s | 569.8 s |
| tracking | ss | margin_mv 37.12 (ratio 15.75, band 3) | 779.1 s | 439.2 s |
| model | tt | pm_deg 63.89, bw_mhz 2.5386, frac_spur_dbc -48.55, window_margin_mv 101.06, lock_us 3.384, jitter_ps 14.042 | 585.7 s | 563.3 s |
| model | ss | pm_deg 62.65, bw_mhz 2.3281, frac_spur_dbc -48.66, window_margin_mv 89.23, lock_us 3.896 | 382.1 s | 421.1 s |

The tracking bench swept bands 0 to 25 at every condition at tt and bands 0 to 18 at ss. Its tuning decks wrote 234,705 time points before the change at both corners, and 175,645 at tt and 113,550 at ss after it, 25% and 52% fewer. The model bench ran the same decks before and after the change, and its CPU time at ss still moved from 382.1 to 421.1 s, so the CPU times on this shared machine carry a spread of about 10% with the load of other runs. At ff the figures read bands 16 and 20 to 31, so the bench sweeps every band there and runs the same decks as before (ci.sim.tracking_after_ff, margin_mv 38.58 mV at ratio 13.9375 and band 27, 885.9 s of CPU, with no run before the change at ff).

## 4. Left as they are

The following cuts were looked at and not made. Only the first was run.

| Cut | Reason |
|---|---|
| sweep only the bands read, in both benches | plateaus move by up to 8e-4, and four pair margins of the tracking bench by up to 0.25 mV |
| stop the model bench's second deck early | the lock runs' plant takes a table of every band and starts in band 31, the last one swept |
| fewer cycles a lag, a shorter lead-in or fewer forced points in the pulsed runs | each changes the mean charges, and with them the step at zero lag that sets frac_spur (the forced points alone moved them by up to 0.023 fC against a 5 ps cap, note "Pulsed pump run stopped by a collapsing time step") |
| larger step caps | the tuning cap of 3 ps is set by the stop at ff (note "Tuning sweep of the model bench stops on its time step at ff"), and the kick runs are below the 200 steps a cycle of the Sign-off and simulator notes already |
| shorter plateaus at tt and ff | a plateau's mean period depends on where its periods start (note "Band sweep plateaus move with the codes swept before them"), so fewer periods change it |
| one lead-in for the three kick runs | a run restarted from saved node voltages lacks the integration history of the whole run, so its edges differ, and the kicks are placed from the plan run's edges |

The kick runs of the noise measurement take a 2 ps cap and keep to it for 97% of their time points, which gives 143 steps a cycle at 3.50 GHz against the 200 a cycle that the Sign-off and simulator notes give for jitter (section 3). FUJOR loop model, section 7.1, records that a 1 ps cap moved the first five shifts of 0.5 fC kicks by 0.6% or less. A 1.4 ps cap would cost about 40% more CPU time in those runs and was not run, so this stands open.
