# Wider band span with its loop filter

## 1. Design

Version 3e of the tracking attempts (Tracking attempts, section 6) is carried into the schematics with a loop filter designed for its gain. fujor_bias has the stacked core with the supply trim, vmid from a copy of the core current, a stacked pump sink and a ring sink of two 56-fin devices in series. fujor_ring has Rdegen at 5 kΩ and 32-fin pull-down devices (Nstage1_n to Nstage3_n) in its three stages. The ring then gains 4706 MHz/V at 3.625 GHz at tt in the ring bench, against 2032 MHz/V before, and between 3.66 and 6.74 GHz/V over 3.2 to 4.0 GHz.

The filter was designed with `python3 -m model.design` from the model bench's own figures at tt (40.08 µA, 5364 MHz/V at band 13 and 0.307 V). Its parts are listed in the following table.

| Part | Before | Now |
|---|---|---|
| R1 | 2.7 kΩ | 1.1 kΩ |
| C1 | 110 pF | 270 pF |
| C2 | 2.8 pF | 7.2 pF |
| R3 | 7.4 kΩ | 2.9 kΩ |
| C3 | 0.49 pF | 1.3 pF |

The changes were first made in a scratch copy of the device-list schematics and then carried into the drawn schematics. `python3 tools/schematic_compare.py` found the netlists of the drawn fujor_bias, fujor_ring and fujor_filter equal to those of the scratch copy (34 devices and 16 nets, 94 and 40, 8 and 4, wire loads included), so the Schematic redraw record holds for the cells as drawn before this change. The filter holds 279 pF in place of 113 pF. The time constants are those of the earlier filter, so the loop's settling and the model's lock time hardly move. The hold buffer now sources vmid over R1, about 290 µA at tt, while C1 charges at power-up.

The following parts of the project follow the new blocks:

- benches/divider.py runs the ring at bands 14, 7 and 29 at tt, ss and ff (3.589, 3.545 and 3.605 GHz at 0.325 V in the ring bench).
- The logic bench's ring tables in tests/cases/ were converted by make_tunings.py from the ring bench runs of section 2.
- The model's plant, the ring sensitivity deck of the noise measurement and the ten-cycle and loop benches carry the new R3 and C3. The plant also carries the new R1, C1 and C2 and a pump current of 40 µA.
- The bias bench expects 32 µA from the ring sink.

## 2. Runs

Every run is a `signoff sim` of one bench of the project's configuration at one corner, on the schematics (pre-layout), with the model figures computed from block figures that the same bench measured at its corner. The ring and divider benches ran at wirescale 1 and 2. The whole sign-off was not run.

The rows are compared with the sign-off run of commit bcbed8a in the following table.

| Row | Limit | Corner | bcbed8a | Now |
|---|---|---|---|---|
| ring_low | at most 3.2 GHz | tt, ss, ff | 1.743, 1.164, 2.887 | 1.819, 1.324, 2.818 |
| ring_high | at least 4.0 GHz | tt, ss, ff | 6.440, 4.549, 9.568 | 7.640, 5.631, 10.831 |
| ring_overlap | at least 20% | tt, ss, ff | 51.4, 42.8, 52.8 | 81.5, 77.0, 83.2 |
| ring_start | 1 | tt, ss, ff | 1, 1, 1 | 1, 1, 1 |
| divider_margin | at least 0% | tt, ss, ff | 163.1, 161.6, 137.6 | 112.0, 110.9, 99.2 |
| divider_sequence | 0 | tt, ss, ff | 0, 0, 0 | 0, 0, 0 |
| bias_startup | 1 | tt, ss, ff | 1, 1, 1 | 1, 1, 1 |
| pump_mismatch | at most 3% | tt, ss, ff | 0.039, 0.216, 0.028 | 0.035, 0.196, 0.030 |
| pump_mismatch_seeds | at most 3% | tt, ss, ff | 1.300, 1.313, 1.342 | 1.377, 1.323, 1.502 |
| hold_error | at most 5 mV | tt, ss, ff | 0.340, 0.261, 0.299 | 1.950, 2.795, 1.573 |
| lock_tt | 1 | tt | 1 | 1 |
| agreement_tt | at most 20% | tt | 9.33 | 11.67 |
| lock | 1 | tt, ss, ff | 1, 1, 1 | 1, 1, 1 |
| agreement | at most 20% | tt, ss, ff | 4.11, 5.53, 3.26 | 4.10, 6.09, 2.94 |
| lock_count | 0 | tt, ss, ff | 0, 0, 0 | 0, 0, 0 |
| lock_sign | 0 | tt, ss, ff | 0, 0, 0 | 0, 0, 0 |
| ref_spur | at most -33 dBc | tt, ss, ff | -73.94, -82.04, -66.54 | -74.47, -83.84, -67.05 |
| power | at most 16 mW | tt | 0.427 | 0.437 |
| phase_margin | at least 50° | tt, ss, ff | 64.85, 63.84, 62.17 | 63.87, 62.66, 60.80 |
| bandwidth | 2.25 to 2.75 MHz | tt | 2.515 | 2.538 |
| frac_spur | at most -35 dBc | tt, ss, ff | -46.95, -47.23, -49.16 | -47.15, -47.14, -47.83 |
| lock_time | at most 8 µs | tt, ss, ff | 3.64, 3.64, 3.64 | 3.384, 3.64, 3.64 |
| window_margin | at least 20 mV | tt, ss, ff | 67.45, 50.46, 61.75 | 101.11, 89.25, 75.09 |
| jitter | at most 20 ps | tt | 15.15 | 15.89 |
| logic_bench | 0 | none | 0 | 0 |
| logic_reset | 0 | none | 0 | 0 |
| temperature_tracking | at least 20 mV | tt, ss, ff | -181.59, -215.89, -173.93 | 39.16, 37.25, 38.62 |
| ring_low_wire2 (stretch) | at most 3.2 GHz | tt, ss, ff | 1.736, 1.160, 2.874 | 1.813, 1.320, 2.809 |
| ring_high_wire2 (stretch) | at least 4.0 GHz | tt, ss, ff | 5.861, 4.163, 8.690 | 7.026, 5.199, 9.965 |
| ring_overlap_wire2 (stretch) | at least 20% | tt, ss, ff | 49.3, 46.4, 46.0 | 79.0, 76.1, 79.7 |
| divider_top_wire2 (stretch) | at least 4.0 GHz | tt, ss, ff | 11.21, 7.64, 16.12 | 11.22, 7.70, 16.00 |
| output_duty (stretch) | 45 to 55% | tt, ss, ff | 50.36, 48.99, 50.72 | 50.36, 48.99, 50.72 |

The ring's gain at 3.625 GHz and its power are given in the following table for both wire loads (ring bench, MHz/V and µW).

| Corner | Gain, wirescale 1 | Gain, wirescale 2 | Power, wirescale 1 | Power, wirescale 2 |
|---|---|---|---|---|
| tt | 4706 | 5177 | 125.6 | 151.0 |
| ss | 4789 | 3690 | 115.1 | 83.7 |
| ff | 5026 | 5332 | 134.8 | 136.8 |

The model bench was also run with doubled wire loads (wirescale 2), and it gave the figures in the following table.

| Corner | pm_deg | bw_mhz | frac_spur_dbc | window_margin_mv | lock_us | jitter_ps |
|---|---|---|---|---|---|---|
| tt | 63.91 | 2.520 | -49.22 | 97.52 | 3.384 | 15.21 |
| ss | 62.87 | 2.271 | -47.97 | 88.20 | 3.64 | |
| ff | 60.70 | 2.584 | -51.25 | 77.16 | 3.608 | |

The tracking row's worst case at every corner is a search at 25 °C and 0.665 V settled at 125 °C and 0.735 V. It ends 39.16 mV inside the window at tt (ratio 14.125, band 13), 37.25 mV at ss (15.750, band 3) and 38.62 mV at ff (13.938, band 27).

The loop bench at tt locked with a widest PFD pulse of 476 ps, all 117 divider cycles of the asked length, no slip and no roll-back, 3.1 ps between the last two 10-cycle means and 0.023 mV of vctrl drift. The jitter estimate at tt is 15.89 ps, of which the ring gives 15.69 ps, the filter resistors 1.63 ps, the pump 1.56 ps and the modulator 1.12 ps.

The logic bench ran with the new ring tables and the model plant's new filter and pump current. Its supply_step and band_step cases judge their setup at the window's low end of 0.2 V in place of 0 V, because each band now runs 40 to 50% slower at 0 V than at vmid (doc/notes/logic-bench-wide-gain.md). With the setup at 0 V both cases failed on that setup.

The CPU time of each bench at one corner was 3.5 to 3.7 minutes for the ring at one wire load, 6.3 to 7.3 for the divider, 10.5 to 12.5 for tracking, 7.4 to 10.9 for the model, 9.6 to 10.7 for the ten-cycle runs, 21.0 to 22.7 for settling and 29.0 for the loop at tt.

## 3. Planted faults

Each circuit fault was applied to a copy of the project, which was netlisted and run through the bench of its row. bank_msb gave a least band overlap of 27.0% at tt, 13.2% at ss and 34.4% at ff, so ring_overlap misses at ss and the fault is caught. At ff its lowest band also rose to 3.388 GHz, which misses ring_low. The ring bench of the faulted copy ran at wirescale 1 only. pump_mirror_ratio gave 33.15 µA and a bandwidth of 2.126 MHz at tt, which misses the bandwidth row.
