# Crossings of the corners

This page is written by `make crossings` (tools/crossings.py) and is not edited by hand.

## 1. Points

Each block bench of the sign-off configuration ran once at each point of the table below, on the schematics (pre-layout) with single wire loads (wirescale = 1). Resistors and capacitors scale by rscale and cscale.

| Point | Process | Temperature (°C) | Supply (V) | rscale, cscale |
|---|---|---|---|---|
| slow cold | ss | -40 | 0.665 | 1.2 |
| slow cold, fast passives | ss | -40 | 0.665 | 0.8 |
| fast hot low supply | ff | 125 | 0.665 | 0.8 |
| fast hot, slow passives | ff | 125 | 0.665 | 1.2 |

Every bench ran at a corner of the scratch configuration for each point. The gate bench takes its clock rate from a table of the standard corners, so at each point it ran at the fastest rate that the ring bench gave there (f_high_ghz, printed again by the gate bench as clock_ghz). Rows that sweep the wire loads were held at wirescale = 1, so each bench ran once a point. The header of every run was read back, and a run whose models, temperature or parameters differ from its point counts as failed.

## 2. Summary

24 of 24 runs gave their figures. Beside the failed runs, 1 binding row and 0 stretch rows were missed or not measured. The runs took 52.4 CPU-minutes in all.

These rows were missed or not measured.

| Point | Row | Kind | Limit | Value |
|---|---|---|---|---|
| fast hot, slow passives | bias_current | binding | at most 20 % | 22.221 % |

## 3. Rows

The table gives the verdict of every row of the specification that the block benches judge, at each point.

| Row | Limit | slow cold | slow cold, fast passives | fast hot low supply | fast hot, slow passives |
|---|---|---|---|---|---|
| ring_low | at most 3.2 GHz | 1.2284 met | 2.0023 met | 2.9608 met | 1.8008 met |
| ring_high | at least 4 GHz | 5.7049 met | 7.9846 met | 10.122 met | 7.2797 met |
| ring_overlap | at least 20 % | 79.518 met | 83.733 met | 80.724 met | 75.428 met |
| ring_gain | no limit | 4780.1 measured (stretch) | 5743.8 measured (stretch) | 4527 measured (stretch) | 3522.1 measured (stretch) |
| ring_power | no limit | 107.96 measured (stretch) | 131.39 measured (stretch) | 157.52 measured (stretch) | 149.43 measured (stretch) |
| ring_start (own row) | at least 1 | 1 met | 1 met | 1 met | 1 met |
| divider_margin | at least 0 % | 126.65 met | 62.395 met | 72.236 met | 135.72 met |
| divider_power | no limit | 4.884 measured (stretch) | 4.884 measured (stretch) | 6.328 measured (stretch) | 6.328 measured (stretch) |
| divider_sequence (own row) | at most 0 | 0 met | 0 met | 0 met | 0 met |
| pump_mismatch | at most 3 % | 0.0263 met | 0.036 met | 0.214 met | 0.4748 met |
| pump_mismatch_seeds | at most 3 % | 1.4542 met | 1.6208 met | 1.3758 met | 1.2889 met |
| hold_error | at most 5 mV | 1.4376 met | 1.3849 met | 1.8128 met | 2.1129 met |
| hold_rail (own row) | at most 5 mV | 1.4614 met | 1.8696 met | 2.054 met | 2.0556 met |
| bias_startup | at least 1 | 1 met | 1 met | 1 met | 1 met |
| bias_current (own row) | at most 20 % | 3.0638 met | 17.042 met | 3.5806 met | 22.221 missed |
| output_duty | at least 45, at most 55 % | 51.462 met (stretch) | 51.462 met (stretch) | 51.427 met (stretch) | 51.427 met (stretch) |
| gate_pulse (own row) | at least 40 % | 47.71 met | 40.92 met | 43.36 met | 47.17 met |
| gate_disabled_edges (own row) | at most 0 | 0 met | 0 met | 0 met | 0 met |

These rows set other conditions and were not run at these points: ring_low_wire2 (wirescale = 2), ring_high_wire2 (wirescale = 2), ring_overlap_wire2 (wirescale = 2), divider_top_wire2 (wirescale = 2).

## 4. Figures

### 4.1 Ring

The table gives every figure that the ring bench printed at each point.

| Figure | slow cold | slow cold, fast passives | fast hot low supply | fast hot, slow passives |
|---|---|---|---|---|
| f_low_ghz | 1.2284 | 2.0023 | 2.9608 | 1.8008 |
| f_high_ghz | 5.7049 | 7.9846 | 10.122 | 7.2797 |
| overlap_pct | 79.518 | 83.733 | 80.724 | 75.428 |
| kvco_mhz_per_v | 4780.1 | 5743.8 | 4527 | 3522.1 |
| kvco_least_mhz_per_v | 3814.6 | 3795.8 | 3454.2 | 2889.6 |
| kvco_most_mhz_per_v | 6516.4 | 7495.3 | 5795.6 | 5377.4 |
| power_uw | 107.96 | 131.39 | 157.52 | 149.43 |
| power_3625_uw | 69.884 | 130.79 | 130.76 | 148.6 |
| started | 1 | 1 | 1 | 1 |
| start_ps | 175.97 | 149.56 | 58.724 | 74.363 |

### 4.2 Divider

The table gives every figure that the divider bench printed at each point.

| Figure | slow cold | slow cold, fast passives | fast hot low supply | fast hot, slow passives |
|---|---|---|---|---|
| top_ghz | 13.639 | 13.599 | 18.056 | 17.824 |
| ring_ghz | 6.0175 | 8.3743 | 10.483 | 7.5617 |
| margin_pct | 126.65 | 62.395 | 72.236 | 135.72 |
| power_uw | 4.884 | 4.884 | 6.328 | 6.328 |
| sequence_errors | 0 | 0 | 0 | 0 |
| mclk_runts | 0 | 0 | 0 | 0 |
| ring_sequence_errors | 0 | 0 | 0 | 0 |
| ring_sequence_ghz | 3.5545 | 3.4655 | 3.5042 | 3.4612 |
| ring_band | 6 | 18 | 31 | 14 |
| ring_band_scan_ghz | 3.5548 | 3.4659 | 3.5045 | 3.4615 |
| band_trials | 5 | 5 | 5 | 5 |
| p_earliest_ps | 17.8 | 17.8 | 16.8 | 16.8 |
| p_latest_ps | 557.8 | 557.8 | 556.6 | 556.6 |
| p_slack_ps | 213.1 | 213.1 | 221.9 | 221.9 |
| mclk_lead_ps | 770.8 | 770.8 | 778.4 | 778.4 |
| top_trials | 5 | 9 | 9 | 5 |
| cpu_s | 342.6 | 376.2 | 336.7 | 303.5 |

### 4.3 Pump

The table gives every figure that the pump bench printed at each point.

| Figure | slow cold | slow cold, fast passives | fast hot low supply | fast hot, slow passives |
|---|---|---|---|---|
| mismatch_pct | 0.0263 | 0.036 | 0.214 | 0.4748 |
| mismatch_seeds_pct | 1.4542 | 1.6208 | 1.3758 | 1.2889 |
| hold_error_mv | 1.4376 | 1.3849 | 1.8128 | 2.1129 |
| icp_ua | 32.069 | 41.246 | 52.946 | 41.408 |
| hold_rail_error_mv | 1.4614 | 1.8696 | 2.054 | 2.0556 |
| hold_rail_settle_ns | 9.484 | 7.582 | 3.663 | 6.051 |
| hold_rail_low_error_mv | 1.4023 | 1.2926 | 1.6863 | 2.0556 |
| hold_rail_low_settle_ns | 7.409 | 4.552 | 3.663 | 5.961 |
| hold_rail_high_error_mv | 1.4614 | 1.8696 | 2.054 | 1.549 |
| hold_rail_high_settle_ns | 9.484 | 7.582 | 3.55 | 6.051 |
| hold_source_ua | 35473 | 35410 | 42660 | 41789 |
| hold_sink_ua | 787.79 | 1008 | 1358.4 | 1068 |

### 4.4 Bias

The table gives every figure that the bias bench printed at each point.

| Figure | slow cold | slow cold, fast passives | fast hot low supply | fast hot, slow passives |
|---|---|---|---|---|
| cp_fast_on | 8.078e-06 | 1.037e-05 | 1.2538e-05 | 9.8653e-06 |
| ring_fast_on | 2.6673e-05 | 3.4248e-05 | 4.1432e-05 | 3.2592e-05 |
| cp_fast_off | 3.1076e-10 | 3.1093e-10 | 4.0538e-07 | 3.9145e-07 |
| ring_fast_off | 1.0107e-09 | 1.0116e-09 | 1.3376e-06 | 1.2916e-06 |
| cp_fast_again | 8.078e-06 | 1.037e-05 | 1.2538e-05 | 9.8653e-06 |
| ring_fast_again | 2.6673e-05 | 3.4248e-05 | 4.1432e-05 | 3.2592e-05 |
| cp_ref | 8.078e-06 | 1.037e-05 | 1.2538e-05 | 9.8653e-06 |
| ring_ref | 2.6673e-05 | 3.4248e-05 | 4.1432e-05 | 3.2592e-05 |
| vmid_on | 0.32971 | 0.28677 | 0.31286 | 0.35908 |
| cp_slow_on | 8.078e-06 | 1.037e-05 | 1.2538e-05 | 9.8653e-06 |
| ring_slow_on | 2.6673e-05 | 3.4248e-05 | 4.1432e-05 | 3.2592e-05 |
| started | 1 | 1 | 1 | 1 |
| restarted | 1 | 1 | 1 | 1 |
| ibias_cp_ua | 8.078 | 10.37 | 12.538 | 9.8653 |
| ibias_ring_ua | 26.673 | 34.248 | 41.432 | 32.592 |
| ref_cp_ua | 8.078 | 10.37 | 12.538 | 9.8653 |
| ref_ring_ua | 26.673 | 34.248 | 41.432 | 32.592 |
| current_error_pct | 3.0638 | 17.042 | 3.5806 | 22.221 |
| off_na | 1.0107 | 1.0116 | 1337.6 | 1291.6 |
| vmid_v | 0.32971 | 0.28677 | 0.31286 | 0.35908 |

### 4.5 Buffer

The table gives every figure that the buffer bench printed at each point.

| Figure | slow cold | slow cold, fast passives | fast hot low supply | fast hot, slow passives |
|---|---|---|---|---|
| rise_at | 1.8376e-09 | 1.8376e-09 | 1.8204e-09 | 1.8204e-09 |
| fall_at | 1.9662e-09 | 1.9662e-09 | 1.949e-09 | 1.949e-09 |
| next_at | 2.0876e-09 | 2.0876e-09 | 2.0704e-09 | 2.0704e-09 |
| ck_rise | 1.7711e-09 | 1.7711e-09 | 1.7686e-09 | 1.7686e-09 |
| ck_fall | 1.8968e-09 | 1.8968e-09 | 1.8941e-09 | 1.8941e-09 |
| ck_next | 2.0211e-09 | 2.0211e-09 | 2.0186e-09 | 2.0186e-09 |
| duty_pct | 51.462 | 51.462 | 51.427 | 51.427 |
| ck_duty_pct | 50.258 | 50.258 | 50.175 | 50.175 |

### 4.6 Gate

The table gives every figure that the gate bench printed at each point.

| Figure | slow cold | slow cold, fast passives | fast hot low supply | fast hot, slow passives |
|---|---|---|---|---|
| clock_ghz | 5.705 | 7.985 | 10.12 | 7.28 |
| pulse_min_pct | 47.71 | 40.92 | 43.36 | 47.17 |
| crossing_pulse_min_pct | 47.71 | 40.92 | 43.36 | 47.17 |
| disabled_edges | 0 | 0 | 0 | 0 |
| runts | 0 | 0 | 0 | 0 |
| pulses | 236 | 234 | 234 | 236 |
| enable_edges | 66 | 66 | 66 | 66 |
| disabled_periods | 90.91 | 90.95 | 90.87 | 90.85 |
| latency_periods | 5 | 5 | 5 | 5 |
| enable_latency_max | 3.2 | 3.311 | 3.265 | 3.194 |
| disable_latency_max | 2.655 | 2.727 | 2.706 | 2.656 |
| rise_phase_gap_pct | 5.959 | 6.09 | 5.95 | 5.903 |
| fall_phase_gap_pct | 6.136 | 6.11 | 6.121 | 6.09 |
| cpu_s | 83 | 61 | 45.6 | 62.1 |

## 5. Runs

The table gives the exit code, the CPU time and the run folder of each run. The CPU time is that of signoff sim and every process that it waited for, and the folders are under build/crossings/POINT/BENCH/spec/BENCH/.

| Point | Bench | State | Exit | CPU (s) | Run folder |
|---|---|---|---|---|---|
| slow cold | ring | ran | 0 | 234 | slow_cold_wirescale_1.0 |
| slow cold | divider | ran | 0 | 345 | slow_cold_wirescale_1.0 |
| slow cold | pump | ran | 0 | 98 | slow_cold |
| slow cold | bias | ran | 0 | 43 | slow_cold |
| slow cold | buffer | ran | 0 | 5 | slow_cold |
| slow cold | gate | ran | 0 | 85 | slow_cold |
| slow cold, fast passives | ring | ran | 0 | 229 | slow_cold_fast_passives_wirescale_1.0 |
| slow cold, fast passives | divider | ran | 0 | 379 | slow_cold_fast_passives_wirescale_1.0 |
| slow cold, fast passives | pump | ran | 0 | 105 | slow_cold_fast_passives |
| slow cold, fast passives | bias | ran | 0 | 41 | slow_cold_fast_passives |
| slow cold, fast passives | buffer | ran | 0 | 6 | slow_cold_fast_passives |
| slow cold, fast passives | gate | ran | 0 | 62 | slow_cold_fast_passives |
| fast hot low supply | ring | ran | 0 | 222 | fast_hot_low_supply_wirescale_1.0 |
| fast hot low supply | divider | ran | 0 | 339 | fast_hot_low_supply_wirescale_1.0 |
| fast hot low supply | pump | ran | 0 | 112 | fast_hot_low_supply |
| fast hot low supply | bias | ran | 0 | 47 | fast_hot_low_supply |
| fast hot low supply | buffer | ran | 0 | 6 | fast_hot_low_supply |
| fast hot low supply | gate | ran | 0 | 47 | fast_hot_low_supply |
| fast hot, slow passives | ring | ran | 0 | 214 | fast_hot_slow_passives_wirescale_1.0 |
| fast hot, slow passives | divider | ran | 0 | 306 | fast_hot_slow_passives_wirescale_1.0 |
| fast hot, slow passives | pump | ran | 0 | 103 | fast_hot_slow_passives |
| fast hot, slow passives | bias | ran | 1 | 48 | fast_hot_slow_passives |
| fast hot, slow passives | buffer | ran | 0 | 6 | fast_hot_slow_passives |
| fast hot, slow passives | gate | ran | 0 | 64 | fast_hot_slow_passives |
