# Pump: hold drive

## 1. Design

While hold is high, a fixed sink pulls the idle node down and the idle buffer sources the rest through a wider output stage, so vcp can be pulled to vmid from either rail. The devices added to fujor_pump are listed in this table. Every one of them is off while hold is low.

| Group | Devices | Function in hold |
|---|---|---|
| hold bias | Rhold_bias, Nhold_bias_source, Nhold_bias_enable, Nhold_bias_diode, Rhold_diode, Nhold_bias_off | copies the 10 µA of Nmirror_diode into a degenerated diode, whose gate is vbh |
| hold sink | Nhold_sink, Rhold_sink | sinks 90 times the diode current from the idle node |
| hold output | Nhold_output, Nhold_gate_n, Nhold_gate_p, Nhold_gate_off | 1280 fins beside Nbuffer_output, gate passed from ob |
| replica diode | Nhold_replica | joins rep to vbn, so that Ndown_replica carries the replica current as a diode |

Out of hold, Nhold_bias_off grounds vbh and Nhold_gate_off pulls the gate of Nhold_output to vdd. The cell now holds 38 transistors.

The sink is a plain mirror of the bias current, so it does not depend on vcp, and it is sized so that the buffer sinks at least 2.7 times (vdd - vmid)/R1 at every corner. With vcp forced to vdd the whole buffer sinks 883 µA at ss, 1006 µA at tt and 1244 µA at ff. The buffer must then source the sink current and the current that charges C1 at once, about 1.24 and 0.37 mA at ff. The balance of the first stage (ob equal to od) sets the output current at which the buffer has no systematic error, and with Nhold_output beside Nbuffer_output that current lies near the middle of the range needed in hold. Nhold_replica holds vbn at its value for vcp = vmid whatever vcp is, so the buffer tail, Nbuffer_sink and the down sink keep their currents in hold and no slow recovery of vbn falls inside the search's count. After hold falls, vbn comes within 0.3 mV of its value in the old design 20 ns later and matches it by 50 ns at tt (the first pulsed deck of the model bench on both netlists, scratch runs, schematic, pre-layout).

Nothing new is connected to vcp. In lock the new devices add their drain capacitance and their leakage to the idle node, and Nhold_replica adds an off device between rep and vbn.

## 2. Bench

The pump bench runs hold twice, with vc1, vcp and vctrl preset to 0 V and to vdd, the bias running and the PFD clocked at 250 and 500 MHz as in the hold run. hold is asserted through the kit inverter 2 ns into the run, and its rise is timed where it crosses vdd/2. The search takes its first count 8 reference cycles after hold rises and counts for 64 cycles, so the error is taken from 32 to 288 ns after hold, the whole of that first count.

The figures are given in this table.

| Figure | Definition |
|---|---|
| hold_rail_error_mv | largest \|v(vcp) - v(vmid)\| over the first count, worst of the two starts |
| hold_rail_low_error_mv, hold_rail_high_error_mv | the same for each start |
| hold_rail_settle_ns | longest time from hold to the last sample with an error above 5 mV |
| hold_source_ua | current into vcp at vcp = 0 V, DC sweep in hold |
| hold_sink_ua | current out of vcp at vcp = vdd, DC sweep in hold |

The DC sweep runs from 0 to vdd in 1 mV steps with the PFD in reset. The row hold_rail holds hold_rail_error_mv to 5 mV at every corner.

## 3. Results

The figures below come from `signoff sim` of the pump bench at tt, ss and ff on the landed schematic (schematic, pre-layout). The figures before the change come from the same bench on the signed-off schematic, except those marked scratch, which come from scratch runs of the new rail deck and of the hold sweep on the signed-off netlist.

| Figure | tt | ss | ff | Before, tt, ss, ff |
|---|---|---|---|---|
| hold_rail_error_mv | 1.733 | 2.001 | 1.459 | 380.5, 336.8, 409.3 (scratch) |
| hold_rail_low_error_mv | 1.175 | 1.934 | 0.933 | 1.83, 2.74, 1.43 (scratch) |
| hold_rail_high_error_mv | 1.733 | 2.001 | 1.459 | as hold_rail_error_mv |
| hold_rail_settle_ns | 6.61 | 9.21 | 4.78 | not settled in 290 ns |
| hold_source_ua | 45133 | 26317 | 73423 | 10051, 6006, 16329 (scratch) |
| hold_sink_ua | 1005.8 | 883.0 | 1244.0 | 1.31, 13.3, 0.25 (scratch) |
| hold_error_mv | 1.229 | 1.987 | 1.005 | 1.950, 2.795, 1.573 |
| mismatch_pct | 0.0331 | 0.1871 | 0.0293 | 0.0345, 0.1956, 0.0304 |
| mismatch_seeds_pct | 1.3758 | 1.3214 | 1.5005 | 1.3771, 1.3229, 1.5016 |
| icp_ua | 40.008 | 34.893 | 49.539 | 40.008, 34.893, 49.540 |

From vdd, vcp undershoots vmid by about 15 mV at ss and rings once before it settles. In every run the error then falls steadily through the count as C1 charges towards vmid, so the largest error lies at the start of the count. The bench took 104 s of CPU at tt, 129 s at ss and 123 s at ff.

The bench was also run once at the four crossings of the specification's ranges, all at 0.665 V (`signoff sim` of the pump bench with --at, schematic, pre-layout), with the results in this table.

| Point | hold_rail_error_mv | hold_rail_settle_ns | hold_error_mv | hold_sink_ua |
|---|---|---|---|---|
| ss, -40 °C, passives 1.2 | 1.461 | 9.48 | 1.438 | 787.8 |
| ss, -40 °C, passives 0.8 | 1.870 | 7.58 | 1.385 | 1008 |
| ff, 125 °C, passives 0.8 | 2.054 | 3.66 | 1.813 | 1358 |
| ff, 125 °C, passives 1.2 | 2.056 | 6.05 | 2.113 | 1068 |

The pump currents did not move, and the mismatch moved by under 0.01 percentage points. The charge curve was measured with the pulsed decks of the model bench (benches/blocks.py, 20 fF ring input, scratch runs on both netlists, schematic, pre-layout). It moved as this table gives.

| Corner | Largest change over -0.6 to +0.6 ns | Step at zero lag | Up and down slopes |
|---|---|---|---|
| tt | 0.013 fC | -0.121 to -0.118 fC | within 0.04% |
| ss | 0.035 fC | -0.200 to -0.197 fC | within 0.05% |
| ff | 0.015 fC | -0.063 to -0.062 fC | within 0.04% |

The change at ss is an offset of about -0.027 fC at every lag, which is 0.8 ps of static phase offset at 35 µA.

The model bench was run at tt on the landed schematic and, as a scratch run with the same code, on the signed-off netlist of the pump (`signoff sim`, model fed by schematic block figures). Its figures are given in this table. The model bench was not run at ss or ff.

| Figure | Before | After |
|---|---|---|
| bw_mhz | 2.5377 | 2.5377 |
| pm_deg | 63.87 | 63.87 |
| window_margin_mv | 101.11 | 101.11 |
| jitter_ps | 14.044 | 14.043 |
| lock_us | 3.640 | 3.640 |
| charge_gain_ua | 39.435 | 39.460 |
| static_lag_ps | 21.30 | 21.28 |
| frac_spur_k3_dbc | -47.15 | -48.56 |
| frac_spur_k128_dbc | -60.63 | -60.75 |

The fractional spur at K = 3 fell by 1.4 dB, the one at K = 128 by 0.12 dB, and every other figure moved by under 0.1%. The K = 3 spur is set by the charge curve within a few tens of ps of zero lag, where the change above is largest in relative terms (about 0.7% at ±50 ps at tt).

## 4. Tables for the logic bench

`make hold-tables` runs the pump bench's hold sweep alone (benches/pump.py --hold-sweep, under a scratch configuration) at ss, tt and ff and writes tests/cases/hold_buffer_ss.txt, hold_buffer_tt.txt and hold_buffer_ff.txt. Each gives vmid, vdd and the current that the buffer drives into vcp against vcp, positive when it sources. vmid is the median over the sweep, because v(vmid) falls by about 1 mV as vcp nears 0 V (0.3136 V against 0.3146 V at ss), for a reason not traced.
