# Ring input run of the model bench stops on its time step at ff

## 1. Seen

In the CI run of commit 5df5779 on a clean clone the model bench stopped at ff in its block measurement: "doAnalyses: TRAN: Timestep too small; time = 6.23e-09, timestep = 5e-24: trouble with node "xring.diode"" in input.sp, the run that steps the ring's control input from 0.25 to 0.40 V and back to measure its capacitance. phase_margin, frac_spur, lock_time and window_margin then had no value at ff, and the sign-off ended in error. The same deck passed at tt and ss. It had last passed at ff before fujor_outbuf gained its enable, and the model bench was not run at ff between that change and this CI run.

## 2. Cause

The run loads ck with the gated output buffer, whose flip-flops and latch now switch on every ck edge, and it ran at a 4 ps cap with the ring near its band-16 frequency at 0.40 V. A copy of the failing deck (scratch runs at ff, schematic) ran to its end with the buffer replaced by 0.5 fF, and with the buffer at a 3 ps and at a 2 ps cap. The device state that blocked the step was not traced.

## 3. Fix

The input run takes a 3 ps cap (INPUT_STEP in benches/blocks.py), the cap of the tuning sweeps. In the scratch copies the two capacitance steps at 3 ps were 1.2169 and 1.2158 fF at ff against 1.2149 and 1.2157 fF at 2 ps, and 1.1650 and 1.1668 fF at tt against 1.1657 and 1.1669 fF at 2 ps (1.1617 and 1.1670 fF at 4 ps), so the cap moves the figure by under 0.2%.
