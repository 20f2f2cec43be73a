# Logic bench around the loop plant

## 1. Plant

fujor_logic runs in Icarus with its loop closed by an event-driven model of the analog blocks (model/plant.py). The logic drives bias_en, ring_en, hold, band and modulus, and the plant answers with the divider edges. The reference rises every 4 ns.

The ring runs only while bias_en and ring_en are both high. Its frequency is read from a ring tuning table at the band in use and the present vctrl, interpolated linearly between the points of that band and extrapolated along its end segments, so the band edges and the gain of each band are those of the ring bench and not a single Kvco. The slope is taken at the start of each interval between events, where vctrl has moved by a few millivolts at most.

The divider is modelled as two edges a cycle. mclk (div_clk of the logic) rises when the ring phase has advanced by the modulus less 2.8 ring periods, which is where the divider's logic clock sits for every modulus (divider-program-window.md). The divider output rises when the phase has advanced by the whole modulus, and the PFD sees that edge. The word that the logic presents after an mclk edge sets the length of the cycle that begins at the next output edge, as in the divider's contract. The plant reads the word at that output edge.

The tristate PFD sets up on a reference edge and down on a divider output edge, and clears both a reset delay after both are set. Between events the pump current is constant and the filter (R1-C1 and C2 at vcp, R3 to C3 and the ring input at vctrl) is moved exactly through its modes, with the ring phase integrated alongside. Every filter node is clipped to 0 and vdd after each interval. Without bias_en there is no pump current, no hold buffer and no ring. All nodes start at 0 V.

While hold is high the PFD is held in reset and the hold buffer drives vcp with its measured DC current at the present vcp, read from the corner's hold table. The table is piecewise linear in vcp, so each segment adds a current and a conductance at vcp, and the filter is moved exactly through the modes of that segment. The segment is chosen from vcp on a fixed grid of 0.5 ns and kept to the next grid point, so the result does not depend on how the logic's edges split the time. Where the buffer's sink falls as vcp rises, the segment's conductance is negative and its mode grows, as it does in the circuit. vcp settles where the table's current falls through zero (the hold point), and C1 and vctrl follow through R1 and R3. A buffer that cannot sink leaves vcp, C1 and vctrl high after an event that rails them.

The plant's default figures are given in this table. The model bench may pass its own measured figures in their place.

| Figure | Default | Key |
|--------|---------|-----|
| Pump current, up and down | 40.0 µA | icp_up, icp_down |
| R1, C1, C2 | 1.1 kΩ, 270 pF, 7.2 pF | rscale, cscale |
| R3, C3 | 2.9 kΩ, 1.3 pF | rscale, cscale |
| Ring control input | 20 fF | cin |
| Hold buffer current against vcp | tests/cases/hold_buffer_tt.txt | the plant's hold argument |
| PFD reset delay | 50 ps | reset_delay |
| Supply for the rails | 0.70 V | vdd |
| Ring tuning | tests/cases/tuning_typical.txt | tuning |

The keys charge_curve, divider_delay and vmid are accepted and not used. A constant divider delay only moves the locked phase, the charge curve serves the spur runs, and vcp is held at the hold point of the buffer's own table.

The hold table is read by one reader (HoldBuffer.read in model/plant.py). It holds comment lines starting with '#', among them exactly one '# vmid = <V>' and one '# vdd = <V>', and rows of vcp in V and the current into vcp in A, positive when the buffer sources. The rows must rise in vcp and span 0 V to vdd within 1 mV, and the table's vdd must be the plant's within 1 mV. A missing file, a missing vmid or vdd line, an unparsed row or a table that breaks these rules stops the case with an error that names the file and line.

## 2. Harness

model/logic_loop.py compiles the sources listed in rtl/fujor_logic.f with benches/logic/fujor_logic_bench.sv through the cocotb 2.1 runner for Icarus (`-g2012`). The bench top makes the reference clock and packs the outputs into one word, so the plant reads the logic once a stop. benches/logic/closed_loop.py is the cocotb test. One simulator process runs a list of cases. Each case starts from reset with a new plant on a reference edge, and `run_cases` returns a record for each: the changes of every reference-domain output by cycle, register reads, marks, vctrl at each reference edge, and the modulus and phase error of every divider cycle. An exception in one case is kept in its record and the next case still runs. A missing simulator, a missing source or a compile error raises an error.

Reset is held for four reference cycles and released. The harness then waits four more cycles before the first step, because a write on either of the first two edges after release is lost (logic-register-reset-release.md). Lock times count from the release.

A case is a list of steps, given in this table.

| Step | Action |
|------|--------|
| run | run a count of reference cycles |
| until | run until an output takes a value, within a count of cycles, and mark the cycle |
| write | one write strobe of one reference cycle |
| read | set the address and read reg_data_out on the next cycle |
| slip | drop the next divider cycle's mclk and output edges |
| retune | switch the plant to another tuning table, and optionally another supply |
| mark | note the cycle |

`lock_time_us(tuning, L, K, dither_en, figures=None, hold=None)` runs one case from reset to the locked bit and returns the time in microseconds. A ring table named by its corner brings that corner's hold table, and any other table needs hold. It raises an error when lock is not declared within 20 µs. The model bench passes the hold table of its corner. Under the sign-off tool every run works in its own $SIGNOFF_DIR. `benches/logic.py --hold-tables FOLDER` reads the hold tables from another folder, which served the run with the first design's tables in section 5.

## 3. Ring tables

tests/cases/tuning_slow.txt, tuning_typical.txt and tuning_fast.txt hold 0.2, 0.325 and 0.45 V for every band. benches/logic/make_tunings.py runs the ring bench at ss, tt and ff under its own scratch configuration and writes them, and each file names it in its first line. tests/cases/hold_buffer_ss.txt, _tt.txt and _ff.txt hold the hold buffer's DC current against vcp at the same corners, written by benches/logic/make_hold_tables.py from the pump bench's hold sweep. The plant takes the corner's supply, passive scaling and hold table with each ring table, as listed below. The pump current and the PFD delay stay at their typical figures, because the bench has no pump run of its own.

| Table | Corner | vdd | rscale, cscale | Hold table | Band for 3.625 GHz |
|-------|--------|-----|----------------|------------|--------------------|
| slow | ss | 0.665 V | 1.2 | hold_buffer_ss.txt | 6 |
| typical | tt | 0.70 V | 1.0 | hold_buffer_tt.txt | 14 |
| fast | ff | 0.735 V | 0.8 | hold_buffer_ff.txt | 29 |

## 4. Cases

A case locks when all of the following hold from its start (reset, an apply, a release or a loss of lock):
- locked is asserted within 8 µs (2,000 reference cycles) and stays asserted to the end of the case;
- cal_fail is never set;
- the band in use reaches the target inside the control window of 0.2 to 0.45 V, and its frequency at the hold point of the hold table in use, where the search counts, lies within half a band step plus one search count (31.25 MHz) of the target;
- the mean vctrl over the last 64 cycles lies within 0.2 to 0.45 V;
- the divider gives one edge a reference cycle after lock, within one;
- the sum of the moduli after lock lies within 3 of their count times L + K/256.

In every case but output_force, output_en must equal locked at every reference cycle from reset, so it is never asserted before lock or after cal_fail and falls with locked on a loss of lock and on an apply.

The cases are listed in this table.

| Case | Set-up | Passes when |
|------|--------|-------------|
| lock_slow_k128, _k3, _k0 | slow table, L = 14 and K = 128, 3 or 0, dithered | lock, held for 20,000 cycles, and a constant modulus at K = 0 |
| lock_typical_k128, _k3, _k0 | typical table, as above | as above |
| lock_fast_k128, _k3, _k0 | fast table, as above | as above |
| range_low, range_high | typical table, 12 + 205/256 and 16 + 0/256 applied after reset | lock |
| band_0_low, band_31_high | typical table scaled to put the target in band 0 at 0.25 V (16.0) or in band 31 at 0.42 V (12.8) | lock, and no cal_fail although the nearest band at vmid may be the next one |
| band_0_mid, band_31_mid | as above with the target at the typical hold table's hold point | lock in the end band |
| outside_high, outside_low | typical table scaled to put the target 200 MHz above band 0 at vdd or below band 31 at 0 V | cal_fail set, locked and output_en never asserted, end band kept |
| supply_step | slow table, replaced by the fast table with its supply and hold table after three trials of the first search | an inner band kept, no lock there, a new search, then lock |
| supply_drop | fast table, replaced by the slow table with its supply and hold table after three trials of the first search, so the kept band cannot reach the target below the supply | an inner band kept, vctrl within 50 mV of the supply when the retry starts, no lock before it, then lock within 8 µs of the retry |
| slow_slip, slow_slip_ff | typical or fast table scaled to put the target on one band at the hold point; after lock the table falls in steps of 0.25% every 32 cycles until that band needs vctrl 25 mV below the supply, then one divider cycle is dropped | lock held through the drift, vctrl within 50 mV of the supply at the slip, then lock within 8 µs of the slip |
| band_step | typical table, scaled after lock so that the slowest band the search can end on is 5% fast at 0.2 V | locked cleared, loss_of_lock set, new search and lock |
| slip | one divider cycle dropped 500 cycles after lock | locked and output_en cleared, loss_of_lock set and sticky through relock, lock again, loss_of_lock cleared by writing 1 |
| search_write | a write in each of the seven trials of a search, staged ratio_integer and apply in turn | band back to 16 after each write, no lock until the last, then lock |
| ratio_edges | after lock at 14.5: 16 + 1/256, 12 + 204/256, 16 + 0/256, 12 + 205/256, 16 + 0/256 | refused values set ratio_error and leave lock and the ratio in force alone, accepted values relock within 8 µs |
| integer_mode | K = 255, 0 and 255 in turn after lock | relock each time, modulus L alone at K = 0 |
| override | band_override_en and the band nearest the target at the hold point applied after reset | no search, band_in_use reads that band, lock |
| output_force | force_on in the search, both forces, force_off through lock, forces cleared, force_on with an apply of 15 + 3/256, forces cleared | output_en 1, 0, 0 while locked, equal to locked, 1 through the search, equal to locked, status bit 5 set after the relock |
| dither_period | 65,536 divider cycles after lock at K = 128, dithered | no period of the modulus up to half the record after its first 16 cycles |

A period of P divider cycles puts lines every 250 MHz/P, so a record of 65,536 cycles with no period up to half its length leaves none above 7.6 kHz, under the 10 kHz edge of the specification's fractional-spur row. The period search follows tests/test_mash.py.

## 5. Results

`signoff sim` of the logic bench (run folder build/signoff/logic.sim.logic) ran the 29 cases against the logic in rtl/ with the three ring tables and the hold tables of the redesigned hold path (tests/cases/hold_buffer_*.txt, which sink 0.85 to 1.24 mA from the hold point up to the supply, schematic, pre-layout) and printed `failures = 0` and `lock_us = 3.384`, in 162 CPU-seconds on one core. The figures below come from that run and the plant (model).

| Case | Lock | Band | Settled vctrl | Other |
|------|------|------|---------------|-------|
| lock_slow_k128, _k3, _k0 | 3.64, 3.38, 3.64 µs | 6, 7, 7 | 0.305, 0.316, 0.315 V | |
| lock_typical_k128, _k3, _k0 | 3.38, 3.64, 3.64 µs | 14 | 0.333, 0.308, 0.308 V | |
| lock_fast_k128, _k3, _k0 | 3.64, 3.38, 3.38 µs | 29, 30, 30 | 0.329, 0.321, 0.321 V | |
| range_low, range_high | 3.38 µs | 17, 11 | 0.314, 0.320 V | |
| band_0_low, band_31_high | 3.64, 3.38 µs | 2, 26 | 0.323 V | |
| band_0_mid, band_31_mid | 3.10, 3.64 µs | 0, 31 | 0.318 V | |
| outside_high, outside_low | none | 0, 31 | | cal_fail 13.27 µs after reset, output_en never set |
| supply_step | 3.07 µs from the new search | 8, then 29 | 0.329 V | new search 2.56 µs after the first release |
| supply_drop | 3.07 µs from the new search | 27, then 6 | 0.305 V | vctrl 0.658 V when the new search starts |
| slow_slip | 3.07 µs from the loss | 4 | 0.320 V | 154 drift steps, vctrl 0.675 V at the slip |
| slow_slip_ff | 3.33 µs from the loss | 12 | 0.313 V | 172 drift steps, vctrl 0.711 V at the slip |
| output_force | 3.08 µs from the apply | 12 | 0.306 V | forces as listed in section 4 |
| band_step | 3.33 µs from the loss | 20 | 0.314 V | lock cleared 3 cycles after the step |
| slip | 3.33 µs from the loss | 13 | 0.307 V | lock cleared 3 cycles after the slip |
| ratio_edges | 3.08, 3.33, 3.08 µs from each accepted apply | | | |
| dither_period | 3.64 µs | 14 | 0.333 V | no period in 65,536 moduli |

With the hold tables of the first hold path, whose sink falls from about 85 µA at 0.55 V to 1.3 µA at 0.70 V (tt), supply_drop and slow_slip_ff failed and the other 27 cases passed (logic-relock-railed-vcp.md).

A copy of the logic with tests/faults/dither_last_stage.patch fails dither_period, with the modulus repeating every 1,020 divider cycles (tests/test_logic_loop.py, and a run of the case on the patched copy with the tables above). Two other faults were tried once, each on a scratch copy and not kept: a sequencer that gives up after one attempt failed supply_step, and a ratio check that accepts 12 + 204/256 failed ratio_edges.

The harness runs all cases in one simulator process, and the synchroniser model draws its old-or-new choices from one seeded sequence, so a case run alone or in another list can take other choices and end with other lock times than in the full bench.

## 6. Limits

The plant has no metastability. Icarus settles an edge of div_clk that coincides with a reference edge by its event order. In lock mclk leads the divider output by 2.8 ring periods (about 0.77 ns), so it keeps about 0.2 ns or more from the reference rising edge. A scratch copy of the logic that sampled its count and toggle copy on the rising edge passed the three typical lock cases (with lock held for 3,000 cycles), so the bench does not guard the falling-edge sampling of the plan. The pump is ideal and matched, and the PFD has no dead zone beyond its reset delay. The same pump current is used with all three tables. The hold buffer is a DC table, so the buffer's own settling after hold rises and its current while hold is low are not modelled.
