# Jitter estimate above its limit from the ring's bias line

## 1. Seen

The first model bench run with the noise figures gave jitter_ps = 27.50 at tt, against the specification's 20 ps (L = 14, K = 3, dithered, 10 kHz to 100 MHz, estimate from the loop model fed by schematic sensitivities and .noise, pre-layout). The ring gave 27.40 ps of it, the pump with its bias 1.81 ps, the modulator 1.11 ps and the loop filter 0.96 ps. The closed-loop phase noise was -73.3 dBc/Hz at 1 MHz.

The ring's part was split by device in a scratch computation on the model (the run's sensitivity and noise figures, with the loop of the typical block figures in tests/cases, which gives 27.53 ps for the whole ring against the bench's 27.40). The devices of fujor_bias and of the ring's own current mirror and control path (Ndiode_lower, Ndiode_upper, Ncontrol_input, Ncontrol_switch and Rdegen of fujor_ring) gave 26.8 ps on their own. The rest of the ring, that is the stages, their current sources and the level restorer, gave 6.3 ps. The largest single devices were Ncore_diode, Nmirror_copy, Nmirror_diode and Ncopy_ring of fujor_bias, at 13.0, 11.8, 11.7 and 9.7 ps each.

## 2. Cause

The stages are starved, so the charging current sets the frequency nearly in proportion. The kicks show it: through most of each rising ramp the shift per unit charge is flat at about 7e14 rad/C, which is the reciprocal of a constant charging current of about 32 µA. The beta multiplier's output current and the ring mirror reach all three stages at once and with no filter, so their noise acts as frequency noise. Ncore_diode of fujor_bias alone puts about 7 pA/√Hz into each stage node at 1 MHz while that stage charges, 2e-7 of the charging current per √Hz. Around and above the 2.5 MHz loop bandwidth the loop cannot take it out.

## 3. Fix

A filter on the bias line was not taken, because a corner well below 1 MHz settles in microseconds and the ring must start within 200 ns of the bias. The control current of the loop also shares the ring's mirror diode, so a filter there would put a pole inside the loop.

The bias core of fujor_bias (Nmirror_copy, Nmirror_diode, Ncore_diode, Ncore_degen, Rcore, the start-up pull Nstart_pull and Nstart_enable) and its ring output Ncopy_ring are four times as wide, with Rcore at a quarter, so the same current densities give four times the current (40 µA to the ring, 10 µA still to the pump through Ncopy_pump). The ring's mirror diode (Ndiode_lower, Ndiode_upper), its control device Ncontrol_input, switch Ncontrol_switch and Rdegen are scaled the same way, so the stage currents, the gain and the temperature behaviour keep their operating points. The current noise of each scaled device falls by half relative to its current, in its white and flicker parts alike.

The model bench at tt with these schematics (`signoff sim` of the model bench on scratch copies of the netlists that match the committed schematics, schematic, pre-layout) gave jitter_ps = 15.24, an estimate, with 15.12 ps from the ring, 1.22 ps from the pump, 1.10 ps from the modulator and 0.96 ps from the filter. The model bench of the sign-off run on the committed schematics gave 15.15 ps. The bias core still gives about 11.6 ps of the ring's part (split by device in a scratch computation on the scratch run's figures). Scaling further, or a bias with less current noise per ampere, is the next step if margin is needed. The bias draws about 0.1 mA more than before, which is small against the power row.

Note that the wider core also leaks more while off. With en low the ring output of the bias carried 3.36 µA at ss and 125 °C (bias bench at ss, schematic, pre-layout), 2.1 nA at ff and -40 °C. No row judges the off current, and no pull-down holds ngate while off.

With the wider band span the ring's sink is a stacked pair (Ncopy_ring and Ncopy_ring_stack, 56 fins each) giving about 32 µA, and the core is stacked with a supply trim (doc/runs/tracking_landing.md).
