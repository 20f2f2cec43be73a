# Bias bench: start-up row missed at fast hot with slow passives

## 1. Seen

At ff, 125 °C and 0.665 V with rscale and cscale at 1.2, the bias bench printed started = 0 and restarted = 0 (make crossings, schematic, pre-layout). The bias had started. Both outputs gave 10.151 µA after the fast ramp, after the enable cycle and after the slow ramp, and vmid was 0.315 V. The same bench gave started = 1 at the other three crossings and at tt, ss and ff.

The bench was run again at the same point on the present bias, the stacked core with its supply trim (bias bench under `tools/crossings.py --points fast_hot_slow_passives --benches bias`, schematic, pre-layout). It still printed started = 0. The pump output gave 9.865 µA and the ring output 32.59 µA at all three measuring times, 18.4% and 22.2% above 10 µA/rscale and 32 µA/rscale.

## 2. Cause

The bench counted a start only when both currents lay within 20% of 10 µA/rscale and 32 µA/rscale. The bias does not follow that law, and nothing in the specification asks it to. The current of the core is set by Rcore and Rtrim, but the gate voltage difference of Ncore_diode and the stacked Ncore_degen grows as the current falls, so the current moves roughly as rscale to the power -0.6. Its flat temperature coefficient and its supply trim were chosen for the ring's temperature tracking (the project's row temperature_tracking), not for a fixed product of current and resistance.

The currents of the present bias at every point are given in the following table (bias bench through `signoff sim` at tt, ss and ff, and in `make crossings` at the crossings, schematic, pre-layout).

| Point | ibias_cp | ibias_ring | ibias_cp times rscale | ibias_ring times rscale | Shut-down current |
|---|---|---|---|---|---|
| tt, 25 °C, 0.70 V, 1.0 | 9.759 µA | 32.23 µA | 9.759 µA | 32.23 µA | 0.026 µA |
| ss, 125 °C, 0.665 V, 1.2 | 8.329 µA | 27.52 µA | 9.995 µA | 33.02 µA | 0.858 µA |
| ff, -40 °C, 0.735 V, 0.8 | 12.19 µA | 40.24 µA | 9.749 µA | 32.19 µA | 0.002 µA |
| ss, -40 °C, 0.665 V, 1.2 | 8.078 µA | 26.67 µA | 9.694 µA | 32.01 µA | 0.001 µA |
| ss, -40 °C, 0.665 V, 0.8 | 10.37 µA | 34.25 µA | 8.296 µA | 27.40 µA | 0.001 µA |
| ff, 125 °C, 0.665 V, 0.8 | 12.54 µA | 41.43 µA | 10.03 µA | 33.15 µA | 1.338 µA |
| ff, 125 °C, 0.665 V, 1.2 | 9.865 µA | 32.59 µA | 11.84 µA | 39.11 µA | 1.292 µA |

The specification's rows that rest on these currents are judged by the benches of the blocks that draw them, with this bias in each deck, and every one of them was met at every crossing in the same `make crossings` run: ring_low, ring_high and ring_overlap (ring bench), pump_mismatch, pump_mismatch_seeds and hold_error (pump bench, Icp 32.1 to 52.9 µA). The row bias_startup asks that the bias starts on fast and slow supply ramps, and its bench also held the level of the current to 20%. A bias that had started therefore read as one that had not, and the two questions were mixed in one figure.

## 3. Fix

The bias bench now judges start-up alone. A third copy of the bias runs from a steady supply with its enable tied high through 1 kΩ, and its currents are the on state at the run's conditions. A ramp counts as a start when both of its currents lie within 1% of the reference. The reference must carry at least ten times the current measured while the bias is shut down, because a bias stuck in its zero state would otherwise match a reference stuck in the same state. The level of the current is printed (ibias_cp_ua, ibias_ring_ua, ref_cp_ua, ref_ring_ua), and the larger deviation of the two reference currents from 10 µA/rscale and 32 µA/rscale is held to the former 20% by a row of its own, bias_current (current_error_pct). It reads 2.41% at tt, 3.19% at ss and 2.51% at ff (`signoff sim` of the bias bench) and 22.22% at ff, 125 °C, 0.665 V with passives at 1.2 (`make crossings`), where it is missed and stands in signoff/pending. The circuit was not changed.

At every point of the table the ramps matched the reference to the printed five digits, and the reference of each output stood at least 25 times above its own shut-down current (32.59 µA against 1.292 µA for the ring output at ff, 125 °C, 0.665 V, 1.2). bias_startup read 1 at tt, ss and ff and at the four crossings. The third copy raised the bench's CPU time at tt from 28.2 s to 42.8 s.

tests/test_bias.py runs the bench's own .control section in ngspice on ideal current sources in place of the bias and its loads, with ramps 0.6% and 1.5% away from the reference, a reference 15 and 7 times the shut-down current, a slow ramp that stays off, a failed restart, a bias and reference stuck together, and a missing reference.
