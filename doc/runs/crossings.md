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

The deck benches (ring, bias, buffer) ran at a corner of the scratch configuration for each point. The command benches (divider, pump) ran at the standard corner of their process (ss or ff) with the point's temperature, supply, rscale and cscale given by --at, because the divider bench chooses its band code by the corner's name. Rows that sweep the wire loads were held at wirescale = 1, so each bench ran once a point. The header of every run was read back, and a run whose models, temperature or parameters differ from its point counts as failed.

## 2. Summary

18 of 20 runs gave their figures. Beside the failed runs, 2 binding rows and 0 stretch rows were missed or not measured. The runs took 42.0 CPU-minutes in all.

These runs failed.

| Point | Bench | Reason |
|---|---|---|
| slow cold, fast passives | divider | the command of bench divider exited with 1: divider.py: band code 3 runs the ring at 5.516 GHz, outside 3.2 to 3.8 GHz; see build/crossings/slow_cold_fast_passives/divider/spec/divider/ss_cscale_0.8_rscale_0.8_temp_-40.0_vdd_0.665_wirescale_1.0/command.log |
| fast hot, slow passives | divider | the command of bench divider exited with 1: divider.py: band code 25 runs the ring at 1.977 GHz, outside 3.2 to 3.8 GHz; see build/crossings/fast_hot_slow_passives/divider/spec/divider/ff_cscale_1.2_rscale_1.2_temp_125.0_vdd_0.665_wirescale_1.0/command.log |

These rows were missed or not measured.

| Point | Row | Kind | Limit | Value |
|---|---|---|---|---|
| fast hot low supply | ring_start | binding | at least 1 | 0 |
| fast hot, slow passives | bias_startup | binding | at least 1 | 0 |

## 3. Rows

The table gives the verdict of every row of the specification that the block benches judge, at each point.

| Row | Limit | slow cold | slow cold, fast passives | fast hot low supply | fast hot, slow passives |
|---|---|---|---|---|---|
| ring_low | at most 3.2 GHz | 1.1876 met | 1.9569 met | 2.6412 met | 1.5889 met |
| ring_high | at least 4 GHz | 4.7913 met | 6.825 met | 8.4093 met | 5.931 met |
| ring_overlap | at least 20 % | 48.821 met | 59.121 met | 53.24 met | 39.305 met |
| ring_gain | no limit | 2092.2 measured (stretch) | 2289.4 measured (stretch) | 1611 measured (stretch) | 1750.6 measured (stretch) |
| ring_power | no limit | 83.651 measured (stretch) | 83.577 measured (stretch) | 137.25 measured (stretch) | 108.23 measured (stretch) |
| ring_start (own row) | at least 1 | 1 met | 1 met | 0 missed | 1 met |
| divider_margin | at least 0 % | 177.5 met | failed | 111.23 met | failed |
| divider_power | no limit | 4.884 measured (stretch) | failed | 6.328 measured (stretch) | failed |
| divider_sequence (own row) | at most 0 | 0 met | failed | 0 met | failed |
| pump_mismatch | at most 3 % | 0.0283 met | 0.036 met | 0.2957 met | 0.5754 met |
| pump_mismatch_seeds | at most 3 % | 1.4587 met | 1.6107 met | 1.334 met | 1.3786 met |
| hold_error | at most 5 mV | 0.4585 met | 0.7186 met | 0.1154 met | 0.3814 met |
| bias_startup | at least 1 | 1 met | 1 met | 1 met | 0 missed |
| output_duty | at least 45, at most 55 % | 50.338 met (stretch) | 50.338 met (stretch) | 50.394 met (stretch) | 50.394 met (stretch) |

These rows set other conditions and were not run at these points: ring_low_wire2 (wirescale = 2), ring_high_wire2 (wirescale = 2), ring_overlap_wire2 (wirescale = 2), divider_top_wire2 (wirescale = 2).

## 4. Figures

### 4.1 Ring

The table gives every figure that the ring bench printed at each point.

| Figure | slow cold | slow cold, fast passives | fast hot low supply | fast hot, slow passives |
|---|---|---|---|---|
| f_low_ghz | 1.1876 | 1.9569 | 2.6412 | 1.5889 |
| f_high_ghz | 4.7913 | 6.825 | 8.4093 | 5.931 |
| overlap_pct | 48.821 | 59.121 | 53.24 | 39.305 |
| kvco_mhz_per_v | 2092.2 | 2289.4 | 1611 | 1750.6 |
| kvco_least_mhz_per_v | 1763.5 | 1767 | 1382.5 | 1318.4 |
| kvco_most_mhz_per_v | 2304.7 | 2646.2 | 2128.1 | 2031.8 |
| power_uw | 83.651 | 83.577 | 137.25 | 108.23 |
| power_3625_uw | 69.903 | 92.325 | 136.56 | 107.57 |
| started | 1 | 1 | 0 | 1 |
| start_ps | 121.74 | 98.18 | 174.68 | 39.482 |

### 4.2 Divider

The table gives every figure that the divider bench printed at each point.

| Figure | slow cold | slow cold, fast passives | fast hot low supply | fast hot, slow passives |
|---|---|---|---|---|
| top_ghz | 13.658 | - | 18.072 | - |
| ring_ghz | 4.9215 | - | 8.5555 | - |
| margin_pct | 177.5 | - | 111.23 | - |
| power_uw | 4.884 | - | 6.328 | - |
| sequence_errors | 0 | - | 0 | - |
| mclk_runts | 0 | - | 0 | - |
| ring_sequence_errors | 0 | - | 0 | - |
| ring_sequence_ghz | 3.7241 | - | 3.2526 | - |
| p_earliest_ps | 17.8 | - | 16.8 | - |
| p_latest_ps | 557.8 | - | 556.6 | - |
| p_slack_ps | 213.1 | - | 221.9 | - |
| mclk_lead_ps | 770.8 | - | 778.4 | - |
| top_trials | 3 | - | 7 | - |
| cpu_s | 363.1 | - | 378.3 | - |

### 4.3 Pump

The table gives every figure that the pump bench printed at each point.

| Figure | slow cold | slow cold, fast passives | fast hot low supply | fast hot, slow passives |
|---|---|---|---|---|
| mismatch_pct | 0.0283 | 0.036 | 0.2957 | 0.5754 |
| mismatch_seeds_pct | 1.4587 | 1.6107 | 1.334 | 1.3786 |
| hold_error_mv | 0.4585 | 0.7186 | 0.1154 | 0.3814 |
| icp_ua | 31.996 | 41.587 | 55.462 | 42.84 |

### 4.4 Bias

The table gives every figure that the bias bench printed at each point.

| Figure | slow cold | slow cold, fast passives | fast hot low supply | fast hot, slow passives |
|---|---|---|---|---|
| cp_fast_on | 8.0528e-06 | 1.0418e-05 | 1.3041e-05 | 1.0154e-05 |
| ring_fast_on | 3.2211e-05 | 4.1672e-05 | 5.2163e-05 | 4.0616e-05 |
| cp_fast_off | 2.2726e-10 | 2.2749e-10 | 1.2578e-06 | 8.4773e-07 |
| ring_fast_off | 9.0643e-10 | 9.0677e-10 | 5.031e-06 | 3.3909e-06 |
| cp_fast_again | 8.0528e-06 | 1.0418e-05 | 1.3041e-05 | 1.0154e-05 |
| ring_fast_again | 3.2211e-05 | 4.1672e-05 | 5.2163e-05 | 4.0616e-05 |
| vmid_on | 0.31545 | 0.31669 | 0.31627 | 0.31517 |
| cp_slow_on | 8.0528e-06 | 1.0418e-05 | 1.3041e-05 | 1.0154e-05 |
| ring_slow_on | 3.2211e-05 | 4.1672e-05 | 5.2163e-05 | 4.0616e-05 |
| started | 1 | 1 | 1 | 0 |
| restarted | 1 | 1 | 1 | 0 |
| ibias_cp_ua | 8.0528 | 10.418 | 13.041 | 10.154 |
| ibias_ring_ua | 32.211 | 41.672 | 52.163 | 40.615 |
| off_na | 0.90643 | 0.90677 | 5031 | 3390.9 |
| vmid_v | 0.31545 | 0.31669 | 0.31627 | 0.31516 |

### 4.5 Buffer

The table gives every figure that the buffer bench printed at each point.

| Figure | slow cold | slow cold, fast passives | fast hot low supply | fast hot, slow passives |
|---|---|---|---|---|
| rise_at | 1.8343e-09 | 1.8343e-09 | 1.8173e-09 | 1.8173e-09 |
| fall_at | 1.9601e-09 | 1.9601e-09 | 1.9433e-09 | 1.9433e-09 |
| next_at | 2.0843e-09 | 2.0843e-09 | 2.0673e-09 | 2.0673e-09 |
| ck_rise | 1.7711e-09 | 1.7711e-09 | 1.7686e-09 | 1.7686e-09 |
| ck_fall | 1.8968e-09 | 1.8968e-09 | 1.8941e-09 | 1.8941e-09 |
| ck_next | 2.0211e-09 | 2.0211e-09 | 2.0186e-09 | 2.0186e-09 |
| duty_pct | 50.338 | 50.338 | 50.394 | 50.394 |
| ck_duty_pct | 50.258 | 50.258 | 50.175 | 50.175 |

## 5. Runs

The table gives the exit code, the CPU time and the run folder of each run. The CPU time is that of signoff sim and every process that it waited for, and the folders are under build/crossings/POINT/BENCH/spec/BENCH/.

| Point | Bench | State | Exit | CPU (s) | Run folder |
|---|---|---|---|---|---|
| slow cold | ring | ran | 0 | 196 | slow_cold_wirescale_1.0 |
| slow cold | divider | ran | 0 | 366 | ss_cscale_1.2_rscale_1.2_temp_-40.0_vdd_0.665_wirescale_1.0 |
| slow cold | pump | ran | 0 | 30 | ss_cscale_1.2_rscale_1.2_temp_-40.0_vdd_0.665 |
| slow cold | bias | ran | 0 | 26 | slow_cold |
| slow cold | buffer | ran | 0 | 3 | slow_cold |
| slow cold, fast passives | ring | ran | 0 | 191 | slow_cold_fast_passives_wirescale_1.0 |
| slow cold, fast passives | divider | failed | 1 | 408 | - |
| slow cold, fast passives | pump | ran | 0 | 27 | ss_cscale_0.8_rscale_0.8_temp_-40.0_vdd_0.665 |
| slow cold, fast passives | bias | ran | 0 | 31 | slow_cold_fast_passives |
| slow cold, fast passives | buffer | ran | 0 | 4 | slow_cold_fast_passives |
| fast hot low supply | ring | ran | 1 | 194 | fast_hot_low_supply_wirescale_1.0 |
| fast hot low supply | divider | ran | 0 | 381 | ff_cscale_0.8_rscale_0.8_temp_125.0_vdd_0.665_wirescale_1.0 |
| fast hot low supply | pump | ran | 0 | 28 | ff_cscale_0.8_rscale_0.8_temp_125.0_vdd_0.665 |
| fast hot low supply | bias | ran | 0 | 32 | fast_hot_low_supply |
| fast hot low supply | buffer | ran | 0 | 2 | fast_hot_low_supply |
| fast hot, slow passives | ring | ran | 0 | 168 | fast_hot_slow_passives_wirescale_1.0 |
| fast hot, slow passives | divider | failed | 1 | 369 | - |
| fast hot, slow passives | pump | ran | 0 | 26 | ff_cscale_1.2_rscale_1.2_temp_125.0_vdd_0.665 |
| fast hot, slow passives | bias | ran | 1 | 32 | fast_hot_slow_passives |
| fast hot, slow passives | buffer | ran | 0 | 3 | fast_hot_slow_passives |
