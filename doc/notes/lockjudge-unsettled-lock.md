# Lock judge called unsettled runs locked

## 1. Seen

The loop bench at tt, stopped at 180 ns (benches/loop.sp with only tstop changed, 8.3 CPU-minutes), was judged locked by the first judge. Its last 40 reference cycles held no slip and no wrong divider cycle, and the widest PFD pulse was 533 ps. Over the same cycles vctrl fell from 330.2 mV to 321.5 mV and the oscillator period moved from 274.6 ps to 275.9 ps, so the loop was still pulling in. A made-up error of -300·exp(-t/250 ns) ps and an undamped ±300 ps oscillation at 2.5 MHz were also judged locked.

## 2. Cause

The judge asked only for no slip, no count error and every PFD pulse under 1 ns over a 40-cycle window. That window is 160 ns, under half of one loop period at fc of about 2.5 MHz, and none of the three conditions depends on the phase or the control voltage still moving.

## 3. Fix

A run is now locked only when it has also settled. The added conditions are listed in the following table.

| Condition | Default |
|---|---|
| Judged window | 60 reference cycles or more (a shorter window is never locked) |
| Change of the mean phase error between the last two blocks of 10 cycles (settle_ps) | 5 ps at most |
| vctrl averaged over the last 10 whole reference cycles less vctrl averaged over the first 10 (vctrl_drift_mv) | under 0.5 mV |

Both new figures are signed. settle_ps is positive when the divider edge is still moving later, and vctrl_drift_mv is positive when vctrl is rising. Each block average of vctrl runs from one reference edge to another, so ripple at the reference rate drops out. The phase error is taken without the modulator's own steps (lockjudge-modulator-steps.md). A run that is too short for the window, or a file that is missing, garbled or lacks a column, stops the judge with exit code 2.

The 180 ns run, judged over its last 40 cycles, now gives locked = 0 with settle_ps = -7.8 and vctrl_drift_mv = -8.0. It cannot be judged over 60 cycles, because it holds only 45 reference edges. A cut of its waveforms is kept as tests/cases/loop_tt_180ns.dat, written by tests/cases/make_loop_cut.py, which keeps every row that brackets a crossing of vdd/2 and gives the same figures as the full file within 0.01 ps and 0.01 mV. The made-up decay and the oscillation at eight starting phases give locked = 0 in tests/test_lockjudge.py.

The loop bench as it stands (tt, 320 ns, 13.0 CPU-minutes) is also judged unlocked now. Over its last 60 cycles it gives settle_ps = 25.7 and vctrl_drift_mv = -3.4, with no slip, no wrong cycle and a widest PFD pulse of 634 ps. Over its last 160 ns the oscillator ran at 14.490 to 14.494 times the reference against a mean modulus of 14.5, so the divider edge was still moving later by about 2.5 ps a cycle.

These tests still miss a tail of the loop's slow mode, in which vctrl hardly moves. The judge now also fits that tail (lockjudge-tail.md).
