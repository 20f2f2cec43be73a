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
       bandwidth (pending until the model bench runs).
   * - 2
     - The lock detector compared the closed-loop window with the search
       target and sampled the divider on the reference rising edge, where
       the dithered modulator moves the divider edge by up to 0.56 ns, so
       fractional lock was never declared.
     - serious
     - The closed-loop window expects 64 +/- 1 edges, and a toggle copy of
       the divider is sampled on the reference falling edge.
     - Logic bench on the model at K = 0, 3 and 128 with a forced slip
       (pending: logic bench not built).
   * - 3
     - The binary search stops on one side of the target, so with 20%
       band overlap the lock point can settle near 0.1 or 0.52 V, outside
       the control window. Code 0 is never counted.
     - serious
     - The search counts the final code and its neighbour and keeps the
       nearer. The bank is designed for 40% overlap. cal_fail is set only
       for an end band that fails to lock.
     - Row ring_overlap (ring bench); row window_margin (pending: model
       bench not built); logic bench cases (pending).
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
     - Logic bench on the model (pending: sequencer not built).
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
     - Not built yet. The rule is part of the sequencer's description in
       the pending list: breaks act only after lock, a search whose lock is
       not declared within the budget is repeated, and cal_fail is set after
       a fixed number of attempts.
     - Pending row fujor_sequencer, with an inner-band failure case for the
       logic bench.
