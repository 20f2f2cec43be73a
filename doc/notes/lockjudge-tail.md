# Lock judge blind to the loop's slow tail

## 1. Seen

The lock judge called runs locked while their phase error was still tens of picoseconds from its settled value. The cases in the following table are the ones of the review of the signed-off design, section 2, rebuilt in tests/test_lockjudge.py (model and made-up records, 480 ns, 60 judged cycles).

| Record | Mean error of the judged window | settle_ps | vctrl_drift_mv | Left at 480 ns |
|---|---|---|---|---|
| Linear loop of the built filter at tt (40.08 µA, 5364 MHz/V), C1 alone 1 mV high | -37.4 ps | 4.59 | 0.069 | -20.5 ps |
| Made-up error settling on 0 ps, -60 ps left with a time constant of 600 ns | -74.5 ps | 4.32 | 0.002 | -60 ps |
| Made-up error settling on 0 ps, -25 ps left with a time constant of 300 ns | -39.1 ps | 3.89 | 0.002 | -25 ps |

Every one of them passed the old tests of 5 ps between the last two 10-cycle means and 0.5 mV of vctrl drift.

## 2. Cause

With this filter the slowest closed-loop mode decays near R1·C1 (215 ns at tt in the loop model, 350 ns at ss and about 150 ns at ff with the corner's passives). In that mode the charge left on C1 is drained by an offset of the pump's mean current, so the rise of vc1 and the fall of R1 times that current cancel at vctrl, and vctrl hardly moves. A C1 held 1 mV off lock needs a phase error of Tref/(R1·Icp) per volt, about -91 ps at tt, so a tenth of a millivolt already leaves 9 ps. Over the 40 ns between two block means such a tail moves by only a few picoseconds, under the settling limit.

## 3. Fix

The judge now also fits the slow mode over its judged window. The phase error of each judged cycle, with the modulator's steps taken out about their mean over the window, is fitted by least squares with a·exp(-(t - t0)/τ) + b, where t0 is the first judged reference edge and τ is fixed. The fitted tail a·exp(-(t_end - t0)/τ), with t_end the last time point of the run, must stay under 5 ps for a lock. τ is the slowest closed-loop time constant of the linear loop with the built filter and the corner's measured pump current and oscillator gain (`slowest_time_constant` in model/loop.py, the envelope's time constant where that mode is a complex pair). It comes from the model because a free fit of τ over 60 cycles of a mode that decays by half in that time is too poorly conditioned to hold 5 ps against the modulator's pattern.

The judge's inputs and figures are listed below.

| Name | Kind | Meaning |
|---|---|---|
| --tau, tau | input, required | time constant of the slow mode at the corner, s; a missing, zero, negative or non-finite τ stops the judge with exit code 2 |
| --tail-limit, tail_limit | input | largest fitted tail, 5 ps by default |
| tail_ps | figure | fitted tail at the end of the run, signed |
| offset_ps | figure | fitted b, the settled plain phase error with the modulator's steps averaged over the window |
| tau_ns | figure | τ as given |

Under the new judge the three records of the table give locked = 0 with tail_ps of -18.3, -60.0 and -25.0. A ramp of 0.4 ps a cycle, which the old tests judged locked, now gives a tail of about 19 ps and is not locked, because a phase that keeps moving at a constant rate is not settled. A settled made-up run with the modulator's words and 3 ps of scatter on each divider edge gives a tail under 2.5 ps and stays locked. The settling bench runs of 1.2 µs at tt and ss (`signoff sim` of the settling bench as it stood at commit dd79c6f, schematic, pre-layout, judged again from their records) give tail_ps of -0.61 and -1.89 and stay locked.

## 4. Limits

The fit assumes that the faster modes have died out before the window starts. Where one is left the fit reads less than the true remainder, by 2.2 ps in the C1 case above and by more than half in the model's 80 ps step response at tt cut at 480 ns (2.8 ps fitted against 6.3 ps left). A bench must therefore run long enough for its own start, and the settling bench picks its length from the model (settle-run-length.md). At ff the corner's slow mode is a complex pair (-8.2e6 ± 4.9e6j per second in the settling bench's loop), a damped cosine with a period of 1.27 µs, and τ is the 121 ns of its envelope, so the exponential follows it only over the end of a run. The fitted tail also carries the modulator's pattern, whose slow part the transistor pump moves by a few picoseconds from window to window (up to about 3 ps at ss in the runs above).
