# Logic bench around the loop plant

## 1. Plant

fujor_logic runs in Icarus with its loop closed by an event-driven model of the analog blocks (model/plant.py). The logic drives bias_en, ring_en, hold, band and modulus, and the plant answers with the divider edges. The reference rises every 4 ns.

The ring runs only while bias_en and ring_en are both high. Its frequency is read from a ring tuning table at the band in use and the present vctrl, interpolated linearly between the points of that band and extrapolated along its end segments, so the band edges and the gain of each band are those of the ring bench and not a single Kvco. The slope is taken at the start of each interval between events, where vctrl has moved by a few millivolts at most.

The divider is modelled as two edges a cycle. mclk (div_clk of the logic) rises when the ring phase has advanced by the modulus less 2.8 ring periods, which is where the divider's logic clock sits for every modulus (divider-program-window.md). The divider output rises when the phase has advanced by the whole modulus, and the PFD sees that edge. The word that the logic presents after an mclk edge sets the length of the cycle that begins at the next output edge, as in the divider's contract. The plant reads the word at that output edge.

The tristate PFD sets up on a reference edge and down on a divider output edge, and clears both a reset delay after both are set. Between events the pump current is constant and the filter (R1-C1 and C2 at vcp, R3 to C3 and the ring input at vctrl) is moved exactly through its modes, with the ring phase integrated alongside. Every filter node is clipped to 0 and vdd after each interval. While hold is high the PFD is held in reset, vcp is set to vmid at once, and the C1 node and vctrl settle towards vmid through R1 (297 ns) and R3 (3.8 ns). Without bias_en there is no pump current, no hold buffer and no ring. All nodes start at 0 V.

The plant's default figures are given in this table. The model bench may pass its own measured figures in their place.

| Figure | Default | Key |
|--------|---------|-----|
| Pump current, up and down | 40.0 µA | icp_up, icp_down |
| R1, C1, C2 | 1.1 kΩ, 270 pF, 7.2 pF | rscale, cscale |
| R3, C3 | 2.9 kΩ, 1.3 pF | rscale, cscale |
| Ring control input | 20 fF | cin |
| vmid | 0.33 V | vmid |
| PFD reset delay | 50 ps | reset_delay |
| Supply for the rails | 0.70 V | vdd |
| Ring tuning | tests/cases/tuning_typical.txt | tuning |

The keys charge_curve and divider_delay are accepted and not used. A constant divider delay only moves the locked phase, and the charge curve serves the spur runs.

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

`lock_time_us(tuning, L, K, dither_en, figures=None)` runs one case from reset to the locked bit and returns the time in microseconds. It raises an error when lock is not declared within 20 µs. Under the sign-off tool every run works in its own $SIGNOFF_DIR.

## 3. Ring tables

tests/cases/tuning_slow.txt, tuning_typical.txt and tuning_fast.txt hold 0.2, 0.325 and 0.45 V for every band. benches/logic/make_tunings.py runs the ring bench at ss, tt and ff under its own scratch configuration and writes them, and each file names it in its first line. The plant takes the corner's supply and passive scaling with each table, as listed below. The pump current and the PFD delay stay at their typical figures, because the bench has no pump run of its own.

| Table | Corner | vdd | rscale, cscale | Band for 3.625 GHz |
|-------|--------|-----|----------------|--------------------|
| slow | ss | 0.665 V | 1.2 | 2 |
| typical | tt | 0.70 V | 1.0 | 9 |
| fast | ff | 0.735 V | 0.8 | 24 |

## 4. Cases

A case locks when all of the following hold from its start (reset, an apply, a release or a loss of lock):
- locked is asserted within 8 µs (2,000 reference cycles) and stays asserted to the end of the case;
- cal_fail is never set;
- the band in use reaches the target inside the control window of 0.2 to 0.45 V, and its frequency at vmid lies within half a band step plus one search count (31.25 MHz) of the target;
- the mean vctrl over the last 64 cycles lies within 0.2 to 0.45 V;
- the divider gives one edge a reference cycle after lock, within one;
- the sum of the moduli after lock lies within 3 of their count times L + K/256.

The cases are listed in this table.

| Case | Set-up | Passes when |
|------|--------|-------------|
| lock_slow_k128, _k3, _k0 | slow table, L = 14 and K = 128, 3 or 0, dithered | lock, held for 20,000 cycles, and a constant modulus at K = 0 |
| lock_typical_k128, _k3, _k0 | typical table, as above | as above |
| lock_fast_k128, _k3, _k0 | fast table, as above | as above |
| range_low, range_high | typical table, 12 + 205/256 and 16 + 0/256 applied after reset | lock |
| band_0_low, band_31_high | typical table scaled to put the target in band 0 at 0.25 V (16.0) or in band 31 at 0.42 V (12.8) | lock, and no cal_fail although the nearest band at vmid may be the next one |
| band_0_mid, band_31_mid | as above with the target at vmid | lock in the end band |
| outside_high, outside_low | typical table scaled to put the target 200 MHz above band 0 at vdd or below band 31 at 0 V | cal_fail set, locked never asserted, end band kept |
| supply_step | slow table, replaced by the fast table and its supply after three trials of the first search | an inner band kept, no lock there, a new search, then lock |
| band_step | typical table, scaled after lock so that band 9 is 5% fast at 0 V | locked cleared, loss_of_lock set, new search and lock |
| slip | one divider cycle dropped 500 cycles after lock | locked cleared, loss_of_lock set and sticky through relock, lock again, loss_of_lock cleared by writing 1 |
| search_write | a write in each of the seven trials of a search, staged ratio_integer and apply in turn | band back to 16 after each write, no lock until the last, then lock |
| ratio_edges | after lock at 14.5: 16 + 1/256, 12 + 204/256, 16 + 0/256, 12 + 205/256, 16 + 0/256 | refused values set ratio_error and leave lock and the ratio in force alone, accepted values relock within 8 µs |
| integer_mode | K = 255, 0 and 255 in turn after lock | relock each time, modulus L alone at K = 0 |
| override | band_override_en and the band nearest the target applied after reset | no search, band_in_use reads that band, lock |
| dither_period | 65,536 divider cycles after lock at K = 128, dithered | no period of the modulus up to half the record after its first 16 cycles |

A period of P divider cycles puts lines every 250 MHz/P, so a record of 65,536 cycles with no period up to half its length leaves none above 7.6 kHz, under the 10 kHz edge of the specification's fractional-spur row. The period search follows tests/test_mash.py.

## 5. Results

`python3 benches/logic.py` ran the 25 cases against the logic in rtl/ with the three ring tables (schematic, pre-layout) and printed `failures = 0` and `lock_us = 3.640`, in 115 CPU-seconds on one core. The figures below come from that run and the plant (model).

| Case | Lock | Band | Settled vctrl | Other |
|------|------|------|---------------|-------|
| lock_slow_k128, _k3, _k0 | 3.38, 3.64, 3.64 µs | 2 | 0.349, 0.281, 0.279 V | |
| lock_typical_k128, _k3, _k0 | 3.64, 3.64, 3.38 µs | 9, 10, 10 | 0.322, 0.336, 0.335 V | |
| lock_fast_k128, _k3, _k0 | 3.38, 3.38, 3.64 µs | 24, 25, 25 | 0.356, 0.333, 0.332 V | |
| range_low, range_high | 3.38 µs | 12, 7 | 0.322, 0.338 V | |
| band_0_low, band_31_high | 3.64 µs | 1, 29 | 0.360, 0.331 V | |
| band_0_mid, band_31_mid | 3.35, 3.64 µs | 0, 31 | 0.330 V | |
| outside_high, outside_low | none | 0, 31 | | cal_fail 13.27 µs after reset |
| supply_step | 3.33 µs from the new search | 4, then 24 | 0.356 V | new search 2.56 µs after the first release |
| band_step | 3.07 µs from the loss | 15 | 0.298 V | lock cleared 3 cycles after the step |
| slip | 3.33 µs from the loss | 9 | 0.322 V | lock cleared 3 cycles after the slip |
| ratio_edges | 3.08, 3.08, 3.33 µs from each accepted apply | | | |
| dither_period | 3.64 µs | 9 | 0.322 V | no period in 65,536 moduli |

A copy of the logic with tests/faults/dither_last_stage.patch fails dither_period, with the modulus repeating every 1,020 divider cycles (tests/test_logic_loop.py). Two other faults were tried once, each on a scratch copy and not kept: a sequencer that gives up after one attempt failed supply_step, and a ratio check that accepts 12 + 204/256 failed ratio_edges.

## 6. Limits

The plant has no metastability. Icarus settles an edge of div_clk that coincides with a reference edge by its event order. In lock mclk leads the divider output by 2.8 ring periods (about 0.77 ns), so it keeps about 0.2 ns or more from the reference rising edge. A scratch copy of the logic that sampled its count and toggle copy on the rising edge passed the three typical lock cases (with lock held for 3,000 cycles), so the bench does not guard the falling-edge sampling of the plan. The pump is ideal and matched, and the PFD has no dead zone beyond its reset delay. The same pump current is used with all three tables.
