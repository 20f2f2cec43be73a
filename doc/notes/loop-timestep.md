# Whole loop stopped by a collapsing time step

## 1. Seen

The whole transistor loop stopped with "Timestep too small; ... timestep = 5e-24: cause unrecorded" at some corners and start times, and ngspice exited 0. Every stop that was examined came during a change of the modulus word. The last step, 5e-24 s, is one eighth of ngspice's least step for a 4 ps cap (1e-11 of the cap), so the step had been cut by eight for non-convergence at every size down to that floor.

A copy of the loop deck as it then stood (ff, band 11000, vctrl 0.356 V, first reference edge at 3.90 ns, 4 ps cap, without the tt presets of the bias nodes) stopped at 11.456 ns, 4.4 ps into the 5 ps bridge edges of a change from 16 to 13, after p4 had overshot to 0.82 V. The loop bench at ff (band 10111, vctrl 0.2990 V from its own lock point, 4 ps cap) stopped in every one of the eleven starts of the sweep, ten of them between 11.685 and 11.696 ns, where the word went from 16 to 13 as well, and one at 9.855 ns. In the start at 4.00 ns the last accepted step took p4 from 0.70 V to 0.28 V and p0, p2 and p3 from 0.02 V to 0.37 V in one step of the full 4 ps, and every later step failed.

## 2. Cause

A step of the full cap is accepted across a whole output edge of the kit inverters that drive the modulus bits, and from the state at its end no further step converges. At ff the inverters are fastest, and where the word changes from 16 to 13 four of them switch at once, with p4 against the other three. The test on the truncation error does not hold the step back on these nodes. Which device state blocks the later steps was not traced.

The same ff deck, stopped at 11.694 ns under the 4 ps cap, ran through 30 ns under a 3 ps cap (146 CPU-seconds) and under a 2 ps cap (181 CPU-seconds). Under 2 ps the falling edge of p4 took four steps (0.75, 0.67, 0.44, 0.14 and 0.01 V).

Before this was found, short runs of the first copy were made with one change each (15 ns at ff, schematic, pre-layout). They are listed below. Any change that moves the time points moves the stop, so a pass in one short run shows little.

| Change to the copy | Result |
|---|---|
| none | stop at 11.456 ns |
| the same five bit waveforms from PWL sources, no logic and no bridges | 15 ns reached |
| 100 ohm between each bridge and its kit inverter | stop at 11.456 ns |
| `.option itl4=200` | stop at 11.456 ns |
| abstol 1e-11 and vntol 1e-5 | stop at 7.053 ns, the first word change (14 to 16) |
| a fixed list of words from a d_state stepped by the bridged mclk, in place of d_cosim | 15 ns reached |
| modulator compiled at a 1 ps tick | 15 ns reached, one roll-back and one time reversal |
| a 10 ps d_buffer between d_cosim and the bridges | 15 ns reached |

The stops came while clock3 was high and the header of cell 3 was off, so the loss of its supply while p4 is low was not in play at the moment of a stop.

## 3. Fix

The loop bench caps the step at 3 ps at ff and at 4 ps at the other corners (STEPS in benches/loop.py), and every run of a corner, the ring runs that find its lock point included, uses that corner's cap. At tt the 4 ps cap is kept because eleven starts and the 480 ns bench run went through, and at 3 ps the tt bench would cost about 1.5 times its 24 CPU-minutes.

The modulator of the loop deck (benches/loop/modulator.sp) was changed as well, for the roll-backs. Every output bit of d_cosim passes a d_buffer of 10 ps before its bridge, which stands for the clock-to-output delay of the logic, and the d_cosim delay is 20 ps, more than one 10 ps tick of the compiled logic plus one step. d_cosim then never finds a pending output in the past and never cuts the step back to it, which is the path by which ngspice steps back after the logic has taken an edge ("XSPICE time is behind vtime"). The bridges have 20 ps edges and drive each kit inverter through 1 kohm. The bits change 93 to 102 ps after mclk rises (ff), far inside the divider's window of two input periods. The whole loop at tt ran 480 ns with no roll-back, against 14 in 320 ns before.

## 4. Check

`make loop-sweep` runs the loop deck for 150 ns at tt, ss and ff from the corner's own lock point, with the first reference edge at 3.80 to 4.00 ns in 20 ps steps, and records every run in doc/runs/loop_start_sweep.md, runs that stop and starts not run included.

With the caps above (4 ps at tt and ss, 3 ps at ff) all 33 runs of the sweep reached 150 ns with no roll-back. Under a 4 ps cap at ff all eleven had stopped.
