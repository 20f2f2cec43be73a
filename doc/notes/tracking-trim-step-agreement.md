# Trim step in lock against the linear model

## 1. Seen

The settle bench's trim-step run (`benches/settle.py --trim-step`, bias, PFD, pump and filter on transistors, behavioural ring and divider fitted to the corner's ring runs, L = 14, K = 128) was first run at tt through `signoff sim` with the step given as the design values, 0.3% of the frequency through a lag of 2 µs (`--trim-pct 0.3 --trim-tau 2e-6`), on the working tree's fujor_ring and fujor_trim while they were still being drawn (schematic, pre-layout, run folder build/work/loop/trimstep_design_values_tt). The fitted ring ran in band 0 at vlock 0.316 V with a gain of 12.3 GHz/V. The lock judge passed the run, but the error after the step, less the modulator's steps and the level before the step and averaged over 10 cycles, peaked at -12.98 ps against -9.02 ps for the linear model of the same lagged step, 44% apart.

## 2. Cause

The ring runs of that version started from uic, which lifted the fixed branch's filter node above the supply (note "Fixed branch lifted above the supply in runs started from uic"). The fitted ring therefore had its fixed current mostly off, a gain of 12.3 GHz/V where the settled ring gives about 4.9 GHz/V, and a hit of only 9 ps. That is a few times the 2.6 ps rms by which single cycles of the run scatter before the step, so both the fit and the peak were poor grounds for the comparison. The run did not isolate how much of the 44% came from each.

## 3. Fix

The ring runs of the settle bench now start the fixed branch at its operating point, and the step and its lag are measured at the corner: the step from mid-code to one code up on the ring at the band and vlock of the run, with hold low, and the lag as Rfilter·Cfilter of the netlist. The rerun at tt (`signoff sim` of the trimstep bench, same working tree, schematic, pre-layout) fitted band 14 at vlock 0.327 V with 4893 MHz/V, measured a step of 0.477% (3.54 mV at the oscillator's control) through 2.0 µs, and peaked at -41.31 ps at cycle 217 against -37.71 ps for the model at cycle 219, 9.55% apart. The lock judge passed it (locked 1, 297 divider cycles of the asked length, no slip, widest PFD pulse 331 ps, fitted tail -1.47 ps, vctrl drift -0.23 mV). The ngspice run took 1003 s of CPU and the bench 1149 s.
