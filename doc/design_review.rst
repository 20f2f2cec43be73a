.. ----------------------------------------------------------------------------
.. design_review.rst    FUJOR plan review findings and their cover
.. ----------------------------------------------------------------------------

=====================
FUJOR design review
=====================

1. Scope
========

The plan was reviewed before design work by reading it against the
specification and its limits. The reviewers worked cases by hand and in short
Python scripts with a linear loop, a PFD event count and a bit-exact MASH with
LFSR dither. No circuit was simulated in the review. A second reading of the
plan added three cases, which are listed in section 3 with what simulation has
since shown of them.

2. Findings of the first review
===============================

Each finding is given with its failing case, its severity, the fix taken into
the plan and the test or run that covers it. A run that does not exist yet is
named as an open row of the pending list in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A first-cut C3 of 2 pF (0.71 of C2) adds to C2 and pulls the shunt
       pole down to 6.4 MHz, so fc is 2.21 MHz at tt with 50.9 degrees, and
       40 degrees at ss with 1.41 times the loop gain and passives +20%.
     - serious
     - C3, with the ring's control input counted, stays under C2/5. The
       filter is recomputed from the measured oscillator gain.
     - Model tests in tests/test_model*.py; rows phase_margin and
       bandwidth (model bench at tt, ss and ff, and the fault
       pump_mirror_ratio on bandwidth).
   * - 2
     - The lock detector compared the closed-loop window with the search
       target and sampled the divider on the reference rising edge, where
       the dithered modulator moves the divider edge by up to 0.56 ns, so
       fractional lock was never declared.
     - serious
     - The closed-loop window expects 64 +/- 1 edges, and a toggle copy of
       the divider is sampled on the reference falling edge.
     - Logic bench on the model at K = 0, 3 and 128 with a forced slip
       (logic bench, and tests/test_logic_rtl.py in Icarus).
   * - 3
     - The binary search stops on one side of the target, so with 20%
       band overlap the lock point can settle near 0.1 or 0.52 V, outside
       the control window. Code 0 is never counted.
     - serious
     - The search counts the final code and its neighbour and keeps the
       nearer. The bank is designed for 40% overlap. A search whose lock is
       not declared within the budget is repeated in any band, and cal_fail
       is set after the third attempt.
     - Row ring_overlap (ring bench); row window_margin (model bench);
       logic bench cases with the target in the end bands and beyond the
       ring's range.
   * - 4
     - At modulus 8 in hold the running PFD draws 26 to 36 uA from vcp and
       C1 charging adds 58 uA, so a preset from the bias node sags by tens
       of mV.
     - serious
     - The PFD is held in reset during hold, both pump currents go to the
       idle node, and the buffer, switched to vmid, drives vcp.
     - Row hold_error (pump bench, every corner).
   * - 5
     - After a large change of L and K the band cannot reach the new
       frequency, lock is lost, and the sequencer has no way back to the
       search.
     - serious
     - Apply and loss of lock re-enter hold and search, and a write during
       a search restarts it.
     - Logic bench on the model (ratio range and back, K from 255 to 0
       and back, a write in every search trial, a band step after lock).
   * - 6
     - The whole transistor loop at a 1 ps cap was estimated at 20 to 40
       minutes for 0.6 us, and too short for the lock bit.
     - serious
     - The run is sized from a timed short run, judges lock from its own
       waveforms, and checks a 2 ps cap against 1 ps.
     - Row lock_tt (loop bench); the recorded CPU time in the README.
   * - 7
     - A divider clocked by the ring alone can show no top rate above the
       ring.
     - minor
     - The divider bench sweeps a clock through kit inverters past the
       ring's range and takes only the ring's fastest frequency from the
       ring.
     - Row divider_margin (divider bench).

3. Cases of the second reading
==============================

The second reading gave three cases. Each was checked with the shortest run
that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Case
     - Severity
     - Outcome
     - Test or run
   * - 1
     - The band is fixed at start-up, and a PTAT starving current moves the
       ring by about 13 MHz per degree, so a locked loop warming by 10 to
       25 degrees leaves the control window.
     - serious
     - Partly fixed, still open. The bias current was made nearly flat over
       temperature (10.37, 10.39 and 10.84 uA at -40, 25 and 125 C), and
       the ring's bias diode has a higher-threshold part, so at a fixed band
       and vctrl the ring moves by 4.2% over the range (3.626, 3.480 and
       3.517 GHz, tt, scratch runs on the schematic). At 2.0 GHz/V that is
       73 mV of vctrl, inside the 0.25 V window, but a lock made near a
       window edge can still leave it. No row yet searches at one extreme
       and settles at the other, because the search needs the sequencer.
     - Pending row temperature_tracking.
   * - 2
     - The fourth divider cell, bypassed while the modulus is below 16,
       returns in a state that depends on how long it was bypassed.
     - serious
     - Fixed. Every cell reads its p bit only while out is high, p4 changes
       only while the fourth cell's clock is high, and a bypassed fourth
       cell parks with o high and modout asserted, which is the state it
       holds at out when in use.
     - Row divider_sequence (divider bench: a sequence that returns to 16
       and above after one to four cycles below 16, every corner).
   * - 3
     - A supply step during the search leaves an inner band that can't
       lock, and the sequencer neither retries nor flags it.
     - serious
     - Fixed. Breaks act only after lock, a search whose lock is not
       declared within 2.56 us of release is repeated in any band, and
       cal_fail is set after the third attempt.
     - Logic bench case supply_step (the ring table moves from slow to fast
       during the search, the first search keeps an inner band that can't
       lock, the second locks); tests/test_logic_rtl.py.

4. Findings on the first loop
=============================

The first loop was read again once it had landed: its netlists, decks,
measurement code and waveforms, with short copies of the loop deck at tt, ss
and ff, a charge-transfer run of PFD and pump, a linear model of the built
filter and the lock judge fed with cut and made-up waveforms. Each finding is
given with its failing case, the repair and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Repair
     - Test or run
   * - 1
     - The loop deck preset vcp, vctrl and the C1 node to 0.33 V, about
       9.5 mV above the tt lock point, so C1 drained through R1 for the
       whole 320 ns run and the mean error of -182 ps was that tail.
     - serious
     - The loop, settling and ten-cycle benches find the band and control
       voltage of their frequency at their own corner with short ring
       runs, and preset the filter there with the bias and pump nodes at
       their operating point.
     - Rows lock_tt (loop bench), lock and agreement (settle bench),
       lock_count, lock_sign and ref_spur (cycles bench).
   * - 2
     - The lock judge took no slip, no count error and short PFD pulses
       over 40 cycles as lock, so a run cut inside its settling, a slow
       exponential tail and an undamped 2.5 MHz oscillation were all
       called locked.
     - serious
     - Lock also needs a window of at least 60 cycles, the last 10-cycle
       mean error within 5 ps of the 10 before, with the modulator's own
       steps taken out, and a vctrl drift under 0.5 mV.
     - tests/test_lockjudge.py, with a real tt run cut at 180 ns.
   * - 3
     - The loop deck stopped on a collapsing time step during changes of
       the modulus word, at tt, ss and ff, with a moved preset too.
     - serious
     - At ff a step of the full 4 ps cap carried p4 and three other bits
       through their whole kit-inverter edge, and no later step converged.
       The loop deck runs at 3 ps at ff and 4 ps at tt and ss. A 10 ps
       buffer stage and a 20 ps d_cosim delay ahead of the bridges removed
       the roll-backs. The device state that blocks the later steps was not
       traced.
     - make loop-sweep: 33 of 33 runs reached 150 ns with no roll-back
       on the design of that review, and again on the present design
       (doc/runs/loop_start_sweep.md).
   * - 4
     - mclk drove only an ideal bridge, div carried 0.5 fF, the modulus
       bits came from ideal 5 ps ramps and every preset was a tt value.
     - serious
     - mclk drives a kit buffer with the clock tree's load, div drives the
       PFD, the modulus bits come through 1 kOhm and kit inverters, and
       presets come from the corner's own measurement.
     - Row divider_sequence at tt, ss and ff (divider bench); loop and
       cycles benches.
   * - 5
     - The loop ran at a 4 ps step cap that had only been compared with
       2 ps on a short run of an earlier divider cell.
     - minor
     - The phase-step response was compared at 2 ps and 4 ps at tt. The
       4 ps run differs by 8.86% of the step, against the 1% that must hold
       before the cap is relaxed, so the finding stays open.
     - doc/runs/loop_step_cap.md (make loop-step-cap); pending row
       loop_step_cap.
   * - 6
     - The modulator moves the divider edge over about -420 to +540 ps, so
       every cycle crosses the zero of the pump's charge curve, whose
       pulsed slopes differ by 1.5% at tt against 0.04% in the DC bench.
     - serious
     - The model's spur runs use the charge per reference cycle against
       lag measured on transistors at the run's corner, never the DC
       mismatch.
     - Row frac_spur (model bench at tt, ss and ff).
   * - 7
     - The top band at ss reaches 4.228 GHz, and 3.884 GHz with doubled
       wire loads.
     - serious
     - The fixed load is 3.5 fF a stage instead of 4 fF. Code 0 at ss
       reaches 4.549 GHz, and 4.163 GHz with doubled wire loads, while the
       bottom band at ff stays at 2.887 GHz and the least overlap at
       42.8% (ring bench with the widened bias of the jitter repair). The
       filter was kept, because the gain at 3.625 GHz moved by under 2% at
       tt.
     - Rows ring_high_wire2, ring_low and ring_overlap at tt, ss and ff,
       wirescale 1 and 2 (ring bench); the model bench at wirescale 1 and 2.

5. Findings on the signed-off design
====================================

The design that first reached SIGNOFF PASS was read again with short runs: the
pump's hold buffer against a charged C1, DC sweeps of the pump current over
vcp, a linear loop of the built filter from a preset error, the lock judge fed
with made-up tails, the spur run against an independent phase-domain model on
the same charge curves, and a whole CI run on a clean clone. Each finding is
given with its failing case, the repair and the test, row or run that covers
it, or the open item that waits for it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Repair
     - Test or run
   * - 1
     - The hold buffer's only pull-down was biased from the matching
       amplifier, whose output collapses with vcp above about 0.55 V. With C1
       near the supply, vcp was still 286 to 403 mV from vmid when the search
       took its first count, so a retry after a railed vcp searched at the
       wrong control voltage.
     - serious
     - In hold, a sink mirrored from the bias current (90 times a 10 uA copy)
       pulls the idle node down, a wider output device sources beside the
       buffer's own, and the replica node is tied to vbn so that vbn keeps
       its value whatever vcp is. Every added device is off out of hold. The
       logic bench's plant drives vcp with the buffer's measured current
       against vcp.
     - Row hold_rail (pump bench, hold from C1 at 0 V and at vdd, every
       corner, and at the crossings); logic bench cases supply_drop,
       slow_slip and slow_slip_ff with the tables of make hold-tables; with
       the former buffer's tables supply_drop and slow_slip_ff fail
       (doc/notes/logic-relock-railed-vcp.md).
   * - 2
     - The lock judge took a 10-cycle settling test and a vctrl drift for
       settled, which the slow mode near R1*C1 passes: tails of 67 ps and
       25 ps left at 480 ns, and a linear loop 37 ps from its end point,
       were judged locked. The whole transistor run ended 37 ps from the
       pump's static offset, unexplained.
     - serious
     - The judge fits a*exp(-t/tau) + b over its window with tau, the
       slowest closed-loop time constant of the linear loop at the corner,
       and requires the fitted tail at the end under 5 ps. The settling and
       loop benches take their run length from the model from the same
       start. The loop deck starts from an operating point instead of a uic
       start. The offset came from the divider's slow output edge at the
       PFD, which the model's charge curve, measured with kit-inverter edges,
       did not carry.
     - tests/test_lockjudge.py (both tails and the linear loop give 0, a
       settled tt record gives 1); rows lock_tt, agreement_tt, lock and
       agreement; doc/runs/loop_static_offset.md (make loop-offset);
       doc/runs/loop_step_cap.md with pending row loop_step_cap.
   * - 3
     - clk_out followed the ring at every moment, up to about 9.6 GHz at ff
       in the fastest band while the ring started and the search tried
       bands, and with no loop after cal_fail.
     - serious
     - fujor_outbuf gates its third stage with an enable that passes two
       flip-flops on ck and a latch open while ck is low. The logic drives
       output_en from locked, with force bits at address 6, and the ring
       starts in band 31, the slowest.
     - Rows gate_pulse and gate_disabled_edges (gate bench, every corner,
       and at the crossings); fault gate_sync_removed; logic bench checks of
       output_en at every cycle and case output_force; reset test.
   * - 4
     - The temperature row is held by ring gain (3.6 to 7.0 GHz/V), which
       sets the jitter estimate near 14 ps, a loop-gain spread near 4 times
       and a 279 pF filter.
     - serious
     - Not repaired yet. Background tracking of the drift and a quieter ring
       at lower gain are planned.
     - Pending row ring_gain_noise.
   * - 5
     - The fractional spur is set by the pump's charge step at zero lag
       (0.07 to 0.20 fC), which folds the shaped noise onto the fraction's
       own tone, near the stretch limit at 0.2 fC.
     - serious
     - Not repaired yet. An offset current that keeps every pulse on one
       side of zero lag is the design option, and it comes with the lower
       gain.
     - Rows frac_spur and frac_spur_stretch (model bench, every corner,
       with the corner's measured charge curve).
   * - 6
     - The crossings, the start sweep, the step cap and the static offset
       were measured on the design before the wider band span, and CI took
       about 69 minutes against its aim of 30.
     - minor
     - Each was run again on the present design; the sweep's band scan
       now takes a band with one edge in its window as a bound, which the
       ss corner needed (doc/notes/loop-sweep-ss-band-scan.md). The settling and loop
       benches take only the cycles that their judgement needs, the
       tracking bench sweeps only the bands that its figures read, and the
       flow stops after routing and its own extraction.
     - doc/runs/crossings.md (make crossings), doc/runs/loop_start_sweep.md
       (make loop-sweep), doc/runs/loop_step_cap.md (make loop-step-cap);
       pending rows crossing_bias_current and ci_wall_time (45.8 and 56.1
       minutes in the CI runs of commits e0021f3 and c0117be on a clean
       clone).
   * - 7
     - The modulus bit p4 supplies the header devices of the last divider
       cell, and no constraint of the flow says so.
     - minor
     - Not repaired yet.
     - Pending row modulus_p4_supply.
   * - 8
     - The ring bench drove vctrl through the 16 kOhm R3 of the first filter.
     - minor
     - Every deck that drives vctrl through a resistor uses the present R3,
       2.9 kOhm times rscale.
     - Ring, divider and model benches.

6. Findings on the low-noise plan
=================================

The plan for background tracking and a quieter ring at lower gain was reviewed
before either step was built, by reading, by calculation with the loop model
and by short ngspice runs of the present ring and of a clocked comparator
pair. Its five findings are listed with the part of the plan that answers each
and the row, test or open item that covers it. The tracking step is built, and
the quiet ring at lower gain is not.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Repair
     - Test or run
   * - 1
     - At a lower gain the fixed current sets more of the frequency, so power
       alone cannot bring the ring's noise down to its budget.
     - serious
     - fujor_ring is starved by a fixed branch whose mirror gate sits behind
       an RC filter of 2 us at tt (1 MOhm and 2 pF) and by an unfiltered
       control branch, and the trim feeds the fixed branch ahead of the
       filter. The power is not spent yet.
     - Jitter by source in the model bench, which now takes the filter into
       the ring's noise; pending row ring_gain_noise for the step at lower
       gain.
   * - 2
     - A clocked comparator pair on vctrl kicks C3 once a reference cycle and
       puts a reference spur near -43 dBc.
     - serious
     - fujor_window uses two continuous-time comparators with about 5 mV of
       hysteresis, never clocked.
     - Window bench rows window_threshold_margin, window_offset,
       window_hysteresis and window_power at every corner; the cycles
       bench's reference-spur run holds the detector on vctrl (row
       ref_spur); pending row window_reference_mismatch for the spread of
       the bias current that sets the thresholds.
   * - 3
     - A trim of +/-8% is short of the drift plus the search residual.
     - serious
     - fujor_trim has 7 bits and reaches more than 20% each way about
       mid-code, and reaching an end is reported in the status register.
     - Trim bench rows trim_step_min, trim_step_max, trim_monotonic and
       trim_range at every corner; tracking bench row trim_headroom at every
       corner; logic bench cases trim_end_high and trim_end_low.
   * - 4
     - The present ring moves 1.9 to 3.8% over the supply range, which a slow
       tracking cannot follow at a lower gain.
     - serious
     - The tracking steps faster once a flag has held through four slow
       steps. The ring's supply sensitivity is printed by the trim bench, and
       its limit comes with the quiet ring.
     - Logic bench cases supply_cold and supply_hot (+/-70 mV at both
       temperature ends); trim bench figure supply_move_pct; pending row
       ring_gain_noise.
   * - 5
     - Each trim step is a phase hit, 155 ps at tt for 0.3% unfiltered.
     - serious
     - Each step reaches the ring through the fixed branch's filter.
     - Bench trimstep at tt (rows trim_step_lock and trim_step_agreement,
       transistor loop against the model); the tracking term of the jitter
       estimate in the model bench; pending row tracking_step_jitter.
