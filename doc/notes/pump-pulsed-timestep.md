# Pulsed pump run stopped by a collapsing time step

## 1. Seen

The pulsed run of the blocks bench (fujor_pfd, fujor_pump, fujor_filter and fujor_bias, with ref, div and hold through 1 kΩ and kit inverters) ran through at tt with a 5 ps step cap. Two decks of 21 lags and 24 cycles each then took about 800 CPU-seconds, which is more than the whole bench may take. With a larger cap every run stopped with "Timestep too small ... trouble with node ref_r" (scratch runs at tt, schematic, pre-layout).

| Step cap | Stop |
|---|---|
| 10 ps | 36.03 ns, 25 ps after a reference edge |
| 20 ps | 4.021 ns, 11 ps after the first reference edge |
| 50 ps | 2.22 ns, 0.2 ns after the hold release |

The 20 ps run stopped at the same time with rshunt removed, with trtol 20, xmu 0.4, reltol 1e-4, itl4 100, vntol 1e-5 with abstol 1e-10, and with KLU. It stopped at 2.224 ns with Gear integration, and at 4.021 ns with 0.15 fF on each inverter input or with a two-device inverter in place of the kit inverter on ref.

## 2. Cause

ref_r is the first node after the sources in the matrix, so the name only says that the solution failed everywhere. The stops come in the first long step that spans a fast change, either an edge or the hold line, which falls slowly because one kit inverter drives the 2400-fin gate of Nhold_switch. The step at the stop was 1.25e-12 of the cap in every run, so the step had been cut down to its floor and Newton failed at every size. The failure inside the device models was not traced.

## 3. Fix

The reference source carries extra points, and ngspice takes a time point at every point of a source. The points are placed every 10 ps from 20 ps before the first rising edge of each cycle (reference or divider) to 120 ps after the last, then every 20 ps to 200 ps, every 20 ps from 20 ps before to 60 ps after each falling edge, and every 10 ps for 1.5 ns after the hold release. The step stays at a few ps while the PFD and pump switch and grows to a 100 ps cap in the quiet rest of the cycle. A first version without points at the falling edges stopped at ff at 6.004 ns, where the first falling reference edge is.

The runs below compare the charge per cycle with runs at a fixed cap, each with 3 cycles at every lag (scratch runs at tt, schematic, pre-layout).

| Run | Lag -0.6 ns | Lag 0 | Lag +0.6 ns | Time points |
|---|---|---|---|---|
| 1 ps cap | -26.294 fC | -0.883 fC | 24.303 fC | 60278 |
| 2 ps cap | -26.295 fC | -0.883 fC | 24.301 fC | 30279 |
| 5 ps cap | -26.276 fC | -0.902 fC | 24.286 fC | 12280 |
| forced points, 100 ps cap | -26.296 fC | -0.879 fC | 24.305 fC | 5295 |

The forced points keep the charge within 0.005 fC of the 1 ps run, far below the step at zero lag that the curve must resolve. The same short run at ff reached its end.
