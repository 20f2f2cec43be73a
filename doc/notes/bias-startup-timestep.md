# fujor_bias: timestep errors in the start-up bench

## 1. What was seen

The bias bench stops with "Timestep too small ... trouble with node en_fast" (or enf_in) at an edge of en or during the 10 ns supply ramp. The error follows the step cap and not the circuit. A 10 ns cap fails at tt, and a 100 ps cap passes at tt and ss. At ff, and at tt with the temperature at -40 °C, the run still fails with a 100 ps cap (at 14 ns in the fast ramp and at the en edge at 1.005 µs). With a 1 ps cap the same circuit starts cleanly, so the bias itself works and the failure is numerical.

## 2. Causes found

The first start-up circuit fed its weak pull-up PMOS from en rather than from vdd. That device sat at a drain-source voltage near zero while both of its terminals moved with en, and every run failed at the en edges. The pull-up now sits on vdd and the start-up pull-down has its own enable device (Nstart_enable), which removed the failure at tt.

A kit inverter (INVx2_ASAP7_75t_R) between the enable source and en also fails at its input node with caps of 100 ps or more, even with 5 fF on that node. The same inverter passes alone with a 1 ps cap. The bench therefore drives en through 1 kOhm from a PWL source with 10 ns edges, and the enable ramp is the supply ramp itself.

Gear integration, rshunt, gmin, itl4, trtol, chgtol, KLU and a larger wire load (wirescale up to 100) did not help. Turning off gate tunnelling in a scratch copy of the models removed the timestep error, but the fast instance then diverged to kilovolts, so the models were not changed.

## 3. Status

The fast ramp and the enable cycle now run in their own 0.9 µs transient with a 20 ps cap, and the 10 µs ramp runs in a second transient with a 10 ns cap. This passes at tt, ss and ff in about 37 s of CPU each. The tt bench at -40 °C has not been run again with the 20 ps cap. The root cause in the model or the simulator is not known, so a later change of the deck's timing can bring the error back.
