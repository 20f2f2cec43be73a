# Block figures for the loop model

## 1. Design

benches/blocks.py measures on transistors the block figures that the loop model takes at a corner. `measure(folder, header, netlist, vdd, corner_params)` runs its decks in folder through the header and netlist that signoff supplies, one ngspice run at a time, and returns a dict. signoff gives a command bench one core while it runs the corners side by side, so a second run inside the bench would only share that core. Resistors, capacitors and wire loads scale through the header's rscale, cscale and wirescale, which measure() checks against corner_params where these are given. Run as a command bench, the script prints every figure as `name = number` and exits non-zero on any failed run, missing file or value that is not finite. The deck templates are in benches/blocks/.

The figures are listed in this table.

| Key | Unit | Run |
|---|---|---|
| tuning | V, Hz | ring band sweep, every code at 0.2, 0.325 and 0.45 V |
| charge_curve | s, C | pulsed PFD and pump, mean net charge into vcp per reference cycle against lag |
| charge_scatter | s, C | the same run, sample standard deviation of the 20 cycles at each lag |
| icp_up, icp_down | A | DC, PFD state set by one edge, vcp held at vmid |
| vmid | V | operating point in hold |
| reset_delay | s | pulsed run at zero lag, time with both PFD outputs above vdd/2 |
| divider_delay | s | divider chain at modulus 14, clocked at 3.6 GHz |
| cin | F | charge into the ring control input over two voltage steps |

charge_scatter is not one of the model's inputs. It is there to judge the curve.

## 2. Pulsed charge curve

The fixture holds fujor_pfd, fujor_pump, fujor_filter and fujor_bias as they are joined in fujor_pll. Reference, divider and hold each come from a source with 20 ps edges through 1 kΩ and a kit inverter (INVx2_ASAP7_75t_R), at 250 MHz. A capacitor of the measured cin stands in for the ring input at vctrl, and 35 kΩ to vdd for the ring's bias diode at ibias_ring, as in the pump bench. A 0 V source between the pump output and the filter gives the current into vcp.

The run starts from its operating point in hold, with the PFD in reset and vcp at vmid. Hold is released at 2 ns and the first reference edge comes at 4 ns. The divider edge is placed at lags of 0, ±50, ±100, ±150, ±200, ±400 and ±600 ps from the reference edge, in two decks. Each lag is followed by its negative, so vcp stays within a few mV of vmid. Every lag gets 1 settling cycle and 20 measured cycles, after 4 cycles of lead-in at the first lag of the deck.

The charge of a cycle is the integral of the pump current over one reference period centred on the reference edge at the PFD input. The lag of a cycle is the divider edge less the reference edge, both at the PFD inputs at vdd/2. Each point of the curve is the mean lag and mean charge of its 20 cycles. The script stops unless the latest lag gives net up charge and the earliest net down charge.

The run forces time points around every edge and lets the step grow to 100 ps in between, as described in the note on the pulsed run's time step.

## 3. Other runs

The pump currents come from the same fixture with a source holding vcp at vmid. One clock edge in a 2 ns transient sets the PFD to up or dn, and an operating point started from the end of that transient gives the current, as in the pump bench. The script checks that the PFD kept its state. vmid is read from the operating point in hold, which starts the pulsed run, and is found as described in the note on the pump's operating point in hold.

The divider delay is taken from fujor_divider at modulus 14, set by tie cells, clocked at 3.6 GHz through 200 Ω and a kit inverter. Its output drives the div input of a fujor_pfd held in reset and 0.5 fF times wirescale, and mclk drives a kit buffer in place of the modulator's clock pin. The run starts from uic and the first two output edges are left out. The delay is the time from the last rising edge of the clock before each rising output edge, and the script checks that every cycle counts 14 clock edges. The output rises on the falling edge of the clock, so the delay is half a clock period plus the delay from that edge (about 16 ps at tt).

The control input capacitance comes from fujor_ring at band 16 with its bias, the output buffer into 50 fF and a divider cell as load, as in the ring bench. A source drives vctrl from 0.25 V to 0.40 V and back, each step in 0.5 ns, while the ring runs. The running charge from the source on the flat stretch before and after each step is fitted with a line, which averages out the ripple of the ring and takes out the leakage, and the two lines are compared at the step. cin is the mean of the two steps, which gave 0.374 and 0.375 fF in a first run at tt. The figure includes the ring's own wire load on vctrl (0.15 fF times wirescale), and the gate of Ncontrol_input is the only device there. It is far below the 20 fF that the filter design counted in C3 (0.51 pF with the ring control input).

The tuning table comes from the stimulus of the ring bench, every code held at each control level for 0.78 ns plus 41 ps per code, in two decks (codes 0 to 18 and 19 to 31) with a 5 ps step cap, now 3 ps (note "Tuning sweep of the model bench stops on its time step at ff"). tuning_deck can stop a deck after any of its codes with the deck otherwise unchanged, which keeps every plateau before the stop to the last digit, and the tracking bench stops its second deck this way. The ring is enabled through a kit inverter, as in the ring bench. The plateaus are read by the ring bench's own tools/tuning.py. Against the ring bench's run with a 2 ps cap at tt, the frequencies differ by at most 0.19% over all codes and 0.1% in the bands in use, and the span of a band in use over the control window by at most 0.35%.

## 4. Results

The figures below come from `signoff sim` of a scratch configuration that runs benches/blocks.py as a command bench at each corner (schematic, pre-layout).

| Figure | Unit | tt | ss | ff |
|---|---|---|---|---|
| icp_up | µA | 42.56 | 35.43 | 55.27 |
| icp_down | µA | 42.56 | 35.43 | 55.26 |
| vmid | V | 0.3322 | 0.3160 | 0.3486 |
| reset_delay | ps | 43.4 | 62.4 | 31.4 |
| divider_delay | ps | 154.9 | 162.8 | 150.0 |
| cin | fF | 0.374 | 0.365 | 0.385 |
| charge at lag 0 | fC | -0.861 | -0.833 | -0.893 |
| lag of zero charge | ps | +21.1 | +24.8 | +16.4 |
| bands in use (3.2 to 4.0 GHz) | | 6 to 13 | 0 to 5 | 18 to 31 |

The charge curve at tt is given in the following table.

| Lag | Charge | Scatter |
|---|---|---|
| -600 ps | -26.390 fC | 0.063 fC |
| -400 ps | -17.839 fC | 0.042 fC |
| -200 ps | -9.284 fC | 0.022 fC |
| -150 ps | -7.151 fC | 0.016 fC |
| -100 ps | -5.041 fC | 0.011 fC |
| -50 ps | -2.936 fC | 0.005 fC |
| 0 | -0.861 fC | 0.003 fC |
| +50 ps | 1.176 fC | 0.003 fC |
| +100 ps | 3.267 fC | 0.004 fC |
| +150 ps | 5.411 fC | 0.015 fC |
| +200 ps | 7.536 fC | 0.016 fC |
| +400 ps | 15.975 fC | 0.032 fC |
| +600 ps | 24.377 fC | 0.048 fC |

The curve crosses zero at +21.1 ps at tt, which is the static offset of the pulsed PFD and pump in lock. Straight lines fitted to each half of the curve (lag 0 left out) meet at zero lag with a step and with different slopes, as given in the following table.

| Figure | tt | ss | ff |
|---|---|---|---|
| step at zero lag | -0.130 fC (-3.1 ps) | -0.197 fC (-5.6 ps) | -0.066 fC (-1.2 ps) |
| up slope (positive lags) | 42.21 µA | 35.19 µA | 54.64 µA |
| down slope (negative lags) | 42.61 µA | 35.36 µA | 55.06 µA |
| up slope against down slope | -0.94% | -0.48% | -0.76% |

A negative step means that the positive half, carried back to zero lag, lies below the negative half.

Review of the first loop (section 6) gives a step of about 0.18 fC (4 ps) at tt within a scatter of ±0.17 fC, from five lags, and slopes 1.5% apart at tt and 0.9% at ss. The runs here give a step of the same size at tt (0.13 fC) and slope differences of 0.94% at tt and 0.48% at ss, with the up slope the smaller at every corner. The scatter of the 20 cycles at one lag stays under 0.09 fC at every lag and corner, so the step is resolved. The scatter grows with the lag, because at ±0.6 ns vcp moves by about 4 mV over the 20 cycles.

## 5. Run time

The CPU time of all runs of measure() at each corner is given below. The machine was shared with other runs, at load averages of about 7 to 15 on its 8 cores.

| Corner | CPU time |
|---|---|
| tt | 344 s |
| ss | 263 s |
| ff | 389 s |

Earlier versions of the decks, with more time points, gave 240 to 410 s per corner, depending on the load, so the figure is not a property of the bench alone. At ss the pulsed decks took 80,200 time points, the band sweep 28,400 and the divider chain 5,800.
