# Tracking attempts

Device names on this page are those of the schematics before the redraw in the Schematic redraw record, and the following table gives the name each had after the redraw. Version 3e has since landed (Wider band span with its loop filter), which removed the vmid divider and added the stacked devices Nmirror_copy_stack, Ncore_degen_stack, Ncopy_pump_stack, Ncopy_ring_stack, Rtrim, Nvmid_copy, Nvmid_copy_stack and Rvmid.

| Cell | Name on this page | Present name |
|---|---|---|
| fujor_bias | N1 | Nmirror_copy |
| fujor_bias | N4 | Ncore_degen |
| fujor_bias | R1 | Rcore |
| fujor_bias | N5, N6 | Ncopy_pump, Ncopy_ring |
| fujor_bias | N8 | Nkick_n |
| fujor_bias | N9, N10 | Nstart_pull, Nstart_enable |
| fujor_bias | R2, R3, N12 of the vmid divider | Rvmid_top, Rvmid_bottom, Nvmid_switch |
| fujor_bias | N12, N13, R2 of the vmid copy | Nvmid_copy_stack, Nvmid_copy, Rvmid (landed with version 3e) |
| fujor_ring | R1 | Rdegen |
| fujor_ring | N8, N19, N28 | Nstage1_n, Nstage2_n, Nstage3_n |
| fujor_ring | N9 | Nenable |

## 1. Runs

The tracking bench (benches/tracking.py, unchanged) measures all 32 bands of fujor_ring fed by fujor_bias at five supply and temperature conditions of the corner's process, runs the band search at each condition and settles at each other one, and prints the least distance margin_mv of the settled vctrl from the 0.2 to 0.45 V window. The temperature_tracking row of the project's configuration asks for at least 20 mV. Every run below is a `signoff sim` of that bench on scratch copies of the leaf netlists, schematic and pre-layout, each attempt with its own configuration:

```
signoff sim build/drift/attemptN/attemptN.toml tracking --corner tt
```

The configuration includes the project's limits, points its library at the attempt's netlists and holds the tracking and ring benches as the project's configuration has them. The CPU time is the bench's own cpu_s, the ngspice runs of one corner on two threads.

The starting design is the one of the note on ring tracking drift: a 12-fin mirror diode in fujor_ring with R1 at 60k, 16-fin pull-down devices and a 3.5 fF fixed load a stage, and a fujor_bias core of 4, 4, 6 and 2 fins with R1 at 8k and vmid from a 90k over 80k divider. That design gave the margins in the following table.

| Corner | margin_mv | Search at | Settled at |
|---|---|---|---|
| tt | -182.42 | -40 °C, 0.735 V | 25 °C, 0.665 V |
| ss | -226.08 | -40 °C, 0.735 V | 125 °C, 0.665 V |
| ff | -177.29 | -40 °C, 0.735 V | 125 °C, 0.665 V |

## 2. Attempt 1: vmid from the bias current

The divider R2, R3 and its switch N12 were replaced by a stacked copy of the core's PMOS current into a resistor, so that vmid no longer follows vdd. The changes are listed below.

| Device | Before | Attempt 1 |
|---|---|---|
| R2, R3, N12 | 90k over 80k from vdd, lvt switch of 4 fins | removed |
| N12, N13 | | pmos_slvt, 8 fins each, in series, gates on pgate |
| R2 | | 34.5k·rscale from vmid to vss |

The copy draws no current while en is low, so vmid then falls to vss instead of rising to vdd. At tt the run gave the vmid values in this table.

| Condition | Before | Attempt 1 |
|---|---|---|
| -40 °C, 0.735 V | 0.3485 V | 0.3354 V |
| 125 °C, 0.665 V | 0.3160 V | 0.3201 V |
| -40 °C, 0.665 V | 0.3154 V | 0.3198 V |
| 125 °C, 0.735 V | 0.3491 V | 0.3365 V |
| 25 °C, 0.665 V | 0.3157 V | 0.3157 V |

vmid still rises by about 16 mV over the supply range because the core current itself rises by about 5%. The margin at tt was -170.58 mV (search at -40 °C and 0.735 V, settled at 25 °C and 0.665 V, ratio 14.934, band 12, vctrl 0.390 V at the search and 0.621 V settled, a move of -10.54%), 11.8 mV better than before. The ring's figures did not move. CPU time was 441 s. The attempt was not run at ss or ff, because the drift of the ring is left as it was.

## 3. Attempt 2: supply rejection of the bias and stronger pull-down

Operating points of fujor_bias and the ring's mirror showed that the ring follows vdd through ibias_ring, which rose by 10.8% from 0.665 to 0.735 V, while the copy ratio of the starving stacks stayed within 1% (note on ring drift through the bias current). Attempt 2 keeps the vmid copy of attempt 1 and makes the following changes.

| Block | Device | Before | Attempt 2 |
|---|---|---|---|
| fujor_bias | N1 | pmos_slvt, 4 fins | two pmos_slvt of 8 fins in series, gates on pgate |
| fujor_bias | N4 | nmos_slvt, 2 fins | two nmos_slvt of 4 fins in series, gates on ngate |
| fujor_bias | R1 | 8k·rscale | 6k·rscale |
| fujor_bias | supply trim | | 120k·rscale from vdd to tail |
| fujor_bias | N5, N6 | nmos_rvt, 6 fins | two nmos_rvt of 17 fins in series, gates on ngate |
| fujor_bias | N8 | nmos_lvt, 2 fins | nmos_lvt, 4 fins |
| fujor_bias | R2 (vmid) | 34.5k·rscale | 43k·rscale |
| fujor_ring | N8, N19, N28 | nmos_rvt, 16 fins | nmos_rvt, 32 fins |

The stacks raise the output resistance of the core's mirror, of the degenerated device and of the two sinks. The resistor into the tail takes out the slope that the stacked core still has. N8 was widened because the start-up inverter's output reached 0.19 V at 125 °C and 0.735 V with the stacked core. The stronger pull-down devices of the ring were chosen from scratch tuning runs of band 11 at tt with the original bias, where they cut the step from -40 to 125 °C at 0.735 V from -4.25% to -1.60% and left the supply step at -40 °C near -7% (-7.17% before, -7.48% after). N9, the enable device in series with N8 of stage 1, stayed at 32 fins.

The margin at tt was -58.53 mV (search at -40 °C and 0.735 V, settled at 25 °C and 0.665 V, ratio 15.809, band 11, vctrl 0.373 V at the search and 0.509 V settled, a move of -6.90%). CPU time was 492 s. The following table gives the frequency at vctrl = 0.325 V over the bands in use at each condition, relative to -40 °C and 0.735 V, with the gain of those bands.

| Condition | Before | Attempt 2 |
|---|---|---|
| 125 °C, 0.665 V | -9.07 to -8.54% | -3.47 to -2.81% |
| -40 °C, 0.665 V | -7.28 to -7.05% | -4.06 to -3.73% |
| 125 °C, 0.735 V | -4.45 to -4.00% | -1.96 to -1.45% |
| 25 °C, 0.665 V | -10.67 to -10.42% | -7.07 to -6.58% |
| Gain of the bands in use | 49 to 56%/V | 52 to 61%/V |

The spread fell from about 10.5% to 7%. What remains is the ring's own supply step of about 4% and a temperature curve that is slowest near 25 °C, about 3% below both -40 and 125 °C at 0.665 V. A linear temperature term cannot take out such a curve. The attempt was not run at ss or ff.

## 4. Attempt 3: wider band span

Scaling the tuning slope of the attempt 2 tables about 0.325 V (a computation on the tt tables, not a simulation) gave a margin of 0.1 mV at 1.5 times the gain and 17.9 mV at 1.75 times, so R1 of the ring was lowered on top of attempt 2. Five versions were run, and their margins are listed in this table.

| Version | R1 of fujor_ring | Fixed load a stage | Bit 4 of the bank | Ring sink N6 of fujor_bias | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| 3a | 20k·rscale | 3.5 fF | 8.6 fF | 2 × 17 fins | 31.35 mV | 29.99 mV | -15.23 mV |
| 3b | 20k·rscale | 5 fF | 8.6 fF | 2 × 17 fins | | | stopped |
| 3c | 25k·rscale | 4 fF | 8.6 fF | 2 × 17 fins | 25.90 mV | 18.95 mV | 25.83 mV |
| 3d | 20k·rscale | 3.5 fF | 11 fF | 2 × 17 fins | -32.51 mV | 29.72 mV | 31.82 mV |
| 3e | 20k·rscale | 3.5 fF | 8.6 fF | 2 × 14 fins | 39.16 mV | 37.21 mV | 40.03 mV |

Version 3a failed at ff on the lowest ratio. After a search at -40 °C and 0.735 V, band 31 settles at 125 °C and 0.735 V at vctrl 0.185 V, because the higher control current raises that band to 3.27 GHz at 0.2 V. Version 3b added load to lower the bottom band, and its ff run stopped at -40 °C and 0.735 V with "Timestep too small" at node ibias, 67.2 ns into the second tuning deck. A scratch tuning run with 4.5 fF stopped in the same way at 1.22 ns, while 3.5 and 4 fF ran through.

Version 3c raised R1 to 25k, which lowers the control current at the bottom of the window, with 4 fF. It met the row at tt and ff and missed it at ss by 1.05 mV (search at -40 °C and 0.735 V, settled at 25 °C and 0.665 V, ratio 15.746, band 5, vctrl 0.357 V at the search and 0.431 V settled).

Version 3d kept the gain of 3a and lowered only the bands with bit 4 set, by raising that capacitor from 8.6 to 11 fF. It met the row at ss and ff, but at tt the step from band 15 to band 16 had grown so much that a search at 125 °C and 0.735 V ended on band 16 at vctrl 0.396 V, which settled at 0.483 V at 25 °C and 0.665 V (ratio 14.621).

Version 3e keeps the ring of 3a and lowers every band evenly instead, by cutting the ring's sink in fujor_bias from 17 to 14 fins a device, about 18% less current. In a scratch tuning run at ff this moved band 31 at 125 °C and 0.735 V from 3.27 to 3.02 GHz at 0.2 V. The lower fixed current also raises the gain in %/V, because the control current is then a larger share of the mirror current.

Version 3e meets the row at all three corners. Its worst cases are listed in the following table. At every corner the worst case is a search at 25 °C and 0.665 V that settles at 125 °C and 0.735 V, so the ring now runs fastest hot at the high supply.

| Corner | margin_mv | Ratio | Band | vctrl at search | Settled vctrl | Move | CPU |
|---|---|---|---|---|---|---|---|
| tt | 39.16 | 15.313 | 11 | 0.300 V | 0.239 V | +8.86% | 344 s |
| ss | 37.21 | 15.813 | 3 | 0.295 V | 0.237 V | +8.29% | 354 s |
| ff | 40.03 | 15.438 | 23 | 0.300 V | 0.240 V | +8.62% | 420 s |

The drift is no smaller than in attempt 2. What changed is the gain, as the following table shows for the bands in use at tt, with the frequency at vctrl = 0.325 V relative to -40 °C and 0.735 V.

| Condition | Before | Attempt 3e |
|---|---|---|
| 125 °C, 0.665 V | -9.07 to -8.54% | +0.64 to +1.63% |
| -40 °C, 0.665 V | -7.28 to -7.05% | -4.36 to -3.76% |
| 125 °C, 0.735 V | -4.45 to -4.00% | +2.94 to +3.63% |
| 25 °C, 0.665 V | -10.67 to -10.42% | -5.24 to -4.61% |
| Gain of the bands in use | 49 to 56%/V | 111 to 146%/V |
| Kvco of the bands in use | 1.5 to 2.3 GHz/V | 3.2 to 6.7 GHz/V |

The window of 0.25 V now spans 28 to 37% of the frequency, against a spread of about 9% and steps between adjacent bands in use of 1.9 to 6.2% over the three corners.

The ring bench (benches/ring.sp, `signoff sim` of the attempt's configuration) gave the figures below for version 3e, with single and doubled wire loads, against the figures of the starting design in the note on the top band with doubled wire loads.

| Figure | Starting design | Version 3e, ss | Version 3e, ff |
|---|---|---|---|
| Lowest frequency, limit at most 3.2 GHz | 2.903 GHz (ff) | 1.327 GHz, 1.323 GHz | 2.835 GHz, 2.827 GHz |
| Highest frequency, limit at least 4.0 GHz | 4.179 GHz (ss, wirescale 2) | 5.657 GHz, 5.221 GHz | 10.915 GHz, 10.031 GHz |
| Least band overlap, limit at least 20% | 42.7% (ss) | 76.6%, 76.0% | 83.2%, 79.6% |
| Gain at 3.625 GHz | 1938 MHz/V (ss) | 3682 MHz/V, 3702 MHz/V | 5337 MHz/V, 5350 MHz/V |
| Ring power | | 81.8 µW, 63.1 µW | 130.5 µW, 109.4 µW |
| Start after enable | | 183 ps, 173 ps | 181 ps, 170 ps |

Every ring row, the start row included, holds at ss and ff with both wire loads. The wall time was 3.4 minutes at ss and 3.1 minutes at ff, with the two wire loads run side by side. At tt the same bench gave 1.826 GHz at the bottom, 7.691 GHz at the top, 81.2% least overlap, a start 199 ps after enable and 4709 MHz/V at 3.625 GHz (5197 MHz/V with doubled wire loads), against the 1995 MHz/V the loop filter was designed for.

## 5. Cost of the wider span

The loop filter was designed for 1995 MHz/V at tt, and version 3e raises the gain of the bands in use to 3.2 to 6.7 GHz/V at tt, about 2.5 times, and the ring bench gives 4709 MHz/V at 3.625 GHz. The filter must be redesigned before the loop can run with it. At the same pump current the bandwidth would rise in proportion, far above the 2.25 to 2.75 MHz of the specification, so the pump current must fall by the same factor or R1 of the filter must fall with C1 and C2 raised to keep the zero and the phase margin. The reference spur from the ripple on vctrl rises with the gain, by about 8 dB. The noise of vctrl and of the ring's control path reaches the output with the higher gain, which counts against the jitter row. The wider spread of the gain over the bands (3.2 to 6.7 GHz/V against 1.5 to 2.3) also widens the spread of the loop bandwidth over the bands. None of these was run.

The fujor_bias of attempts 2 and 3 also changes the pump's current source (N5 is stacked) and vmid, which the pump holds vcp at. The bias bench, the pump bench, the ring tables of the logic bench, the model bench and every loop bench would have to be rerun with the new blocks.

## 6. Present schematics

All runs above used the netlists in which the bias core ran at 10 µA. The bias core and the ring's mirror and control path have since been made four times as wide with their resistors at a quarter, for the same current densities and four times the current. Version 3e was carried over by the same rule: the stacked devices of the core and the ring's sink four times as wide, R1 of the core at 1.5k, the trim at 30k and R1 of the ring at 5k, while the pump sink, the vmid copy and N8 keep the sizes of section 3 and the start-up pull N9 and N10 keeps its present 8 fins. The netlists were made from scratch copies of the schematics with xschem and tools/netlist.py, and the tracking bench gave the margins in this table.

| Corner | margin_mv | Ratio | Band | vctrl at search | Settled vctrl | CPU |
|---|---|---|---|---|---|---|
| tt | 39.16 | 14.125 | 13 | 0.301 V | 0.239 V | 580 s |
| ss | 37.25 | 15.750 | 3 | 0.296 V | 0.237 V | 558 s |
| ff | 38.62 | 13.938 | 27 | 0.300 V | 0.239 V | 699 s |

At each corner the worst case is again a search at 25 °C and 0.665 V settled at 125 °C and 0.735 V. The tt margin equals that of version 3e to the second decimal, although the case and the tables differ, and the other pairs of conditions differ by up to 3 mV. The ring bench was not run on these netlists.
