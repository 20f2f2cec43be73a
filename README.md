# FUJOR

FUJOR is a fractional-N clock synthesiser IP for the general clock generator of a system on chip. It multiplies a 250 MHz reference to 3.2 to 4.0 GHz on ASAP7 FinFETs at 0.7 V ±5%, -40 to 125 °C. The output is F = (L + K/256)·Fref, a ratio of 12.8 to 16.0 in steps of 0.98 MHz. An 8-bit MASH 1-1-1 swings the divider over L-3 to L+4, and an 8-bit LFSR replaces the carry-in of its second stage, which breaks the periodicity that dither at the last stage leaves. It is a pre-layout design on the kit's predictive models, so every figure below comes from schematics or from the loop model.

## 1. Block diagram

The loop is a type-II charge-pump PLL with a third-order passive filter and a banked ring oscillator.

```
 ref ──►┌─────┐ up/dn ┌──────┐  vcp  ┌────────┐ vctrl ┌─────────────┐ ck ┌────────┐
        │ PFD ├──────►│ pump ├──────►│ filter ├──────►│ ring + bank ├─┬─►│ outbuf ├──► clk_out (50 fF)
 div ──►└──▲──┘       └──┬───┘       └────────┘       └──────▲──────┘ │  └────────┘
  ▲        │ hold        │ hold, vmid, ibias                 │ band[4:0]
  │        │          ┌──┴───┐                               │        │
  │        │          │ bias ├─► ibias_cp, ibias_ring, vmid  │        │
  │        │          └──────┘                               │        ▼
  │   ┌────┴───────────────────── logic ─────────────────────┴──┐ ┌──────────┐
  └───┤ modulator (MASH 1-1-1, LFSR dither), clocked by mclk    │◄┤ divider  │
      └──────────────────────────── p[4:0] ─────────────────────►│ 4 × 2/3  │
                                                                 └──────────┘
```

The leaf blocks are listed in this table.

| Block | Source | Function |
|---|---|---|
| fujor_pfd | xschem/fujor_pfd.sch | tristate PFD of its own flip-flops, held in reset by hold |
| fujor_pump | xschem/fujor_pump.sch | current-steering pump, idle node held by a buffer, hold drives vcp to vmid from either rail |
| fujor_filter | xschem/fujor_filter.sch | R1-C1 with C2 at vcp, R3-C3 to vctrl |
| fujor_ring | xschem/fujor_ring.sch | three current-starved stages with a 5-bit bank and a level restorer, starved by an RC-filtered fixed branch and an unfiltered control branch |
| fujor_trim | xschem/fujor_trim.sch | 7-bit current DAC into the ring's fixed branch |
| fujor_window | xschem/fujor_window.sch | two continuous-time comparators on vctrl, the window detector of the tracking |
| fujor_div23 | xschem/fujor_div23.sch | TSPC 2/3 cell |
| fujor_bias | xschem/fujor_bias.sch | beta multiplier with start-up, pump, ring, trim and window currents, vmid |
| fujor_outbuf | xschem/fujor_outbuf.sch | tapered inverter chain into 50 fF, glitch-free enable synchronised to ck |
| fujor_divider | spice/fujor_divider.sp | four 2/3 cells, moduli 8 to 31, logic clock mclk |
| fujor_pll | spice/fujor_pll.sp | analog top |
| fujor_logic | rtl/ | registers, start-up sequencer with band search and lock detection, edge counter, drift tracking of the trim, clock-domain crossings |
| fujor_mash, fujor_lfsr | rtl/ | modulator in SystemVerilog |

## 2. Results

The table gives each row of the specification that has a bench, with its limit, the worst value over the corners run, the corner of that value, its status and the run that made it. Transistor figures come from the schematics (pre-layout) and model figures from the loop model fed by block figures that the same bench measured on the schematics at its corner. The figures come from the CI run of commit ae4b2a2 on a clean clone, at tt, ss and ff unless the row names one corner, the reference spur at ff from the cycles bench run with `signoff sim` on the tree of commit 65f3ef4, whose only change to a bench is the fixed-branch preset of that bench, and the power at tt from the same bench run with `signoff sim` on the tree of commit ae4b2a2 (section 2.8). Rows not yet built or not met are in signoff/pending with their reasons, which CI prints.

| Row | Limit | Worst value | Corner | Status | Run |
|---|---|---|---|---|---|
| ring_low | at most 3.2 GHz | 2.800 GHz | ff | met | ring bench |
| ring_high | at least 4.0 GHz | 5.659 GHz | ss | met | ring bench |
| ring_overlap | at least 20% | 76.85% | ss | met | ring bench |
| ring_start (own row) | 1 | 1 | every corner | met | ring bench, ck within 0.5 ns of the enable edge |
| divider_margin | at least 0% | 110.9% | ss | met | divider bench |
| divider_sequence (own row) | 0 cycles | 0 | every corner | met | divider bench |
| bias_startup | 1 | 1 | every corner | met | bias bench |
| pump_mismatch | at most 3% | 0.187% | ss | met | pump bench |
| pump_mismatch_seeds | at most 3% | 1.501% | ff | met | pump bench, 16 fixed seeds |
| hold_error | at most 5 mV | 1.987 mV | ss | met | pump bench |
| hold_rail (own row) | at most 5 mV | 2.001 mV | ss | met | pump bench, hold from C1 at 0 V and at vdd, error at the search's first count |
| bias_current (own row) | at most 20% | 3.195% | ss | met | bias bench, pump and ring bias currents against their nominals over rscale |
| lock_tt | 1 | 1 | tt | met | loop bench, whole loop on transistors |
| agreement_tt | at most 20% | 33.30% | tt | missed | loop bench against the model, 140 cycles (562 ns); the 4 ps cap's own error is 5.61% (section 2.1) |
| lock | 1 | 1 | every corner | met | settle bench, behavioural ring and divider |
| agreement | at most 20% | 7.74% | ss | met | settle bench against the model |
| lock_count | 0 cycles | 0 | every corner | met | cycles bench, ten reference cycles on transistors |
| lock_sign | 0 | 0 | every corner | met | cycles bench, divider 40 ps early and late |
| ref_spur | at most -33 dBc | -66.72 dBc | ff | met | cycles bench, 250 MHz ripple of vctrl and measured Kvco |
| power | at most 16 mW | 0.459 mW | tt | met | cycles bench, analog top at 3.999 GHz, output into 50 fF |
| phase_margin | at least 50° | 60.74° | ff | met | model bench (model) |
| bandwidth | 2.25 to 2.75 MHz | 2.653 MHz | tt | met | model bench (model) |
| frac_spur | at most -35 dBc | -48.09 dBc | ff | met | model bench (model), K = 3 and 128, dithered |
| lock_time | at most 8 µs | 3.640 µs | every corner | met | model bench (model and RTL through cocotb) |
| window_margin | at least 20 mV | 69.39 mV | ff | met | model bench (model), targets over 12.8 to 16.0 |
| jitter | at most 20 ps | 13.03 ps | tt | met | model bench (model, an estimate from schematic sensitivities and device noise, with the tracking steps' term of 8.91 ps), L = 14, K = 3, dithered |
| logic_bench | 0 failures | 0 | no corner | met | logic bench (RTL in Icarus around the model's plant) |
| logic_reset | 0 outputs | 0 | no corner | met | reset bench (Icarus) |
| flow_drc | 0 violations | 0 | no corner | met | flow bench, routed logic (ORFS) |
| setup_slow | at least 0 ps | 135.3 ps | slow | met | flow bench, routed logic with its parasitics, 5% derate |
| hold_slow | at least 0 ps | 49.05 ps | slow | met | flow bench, as above |
| setup_fast | at least 0 ps | 356.0 ps | fast | met | flow bench, as above |
| hold_fast | at least 0 ps | 21.14 ps | fast | met | flow bench, as above |
| temperature_tracking (own row) | at least 20 mV | 33.06 mV | ff | met | tracking bench, band search at one supply and temperature condition, tracked there and at another (model search and tracking on schematic tuning and trim) |
| total_power_mw (goal) | at most 16 mW | 0.960 mW | tt | met | power plus logic_power |
| frac_spur_stretch (stretch) | at most -42 dBc | -48.09 dBc | ff | met | model bench (model) |
| gate_pulse (own row) | at least 40% | 44.03% | ff | met | gate bench, output enable toggled at 24 seeded phases of ck, ck at the ring's fastest rate |
| gate_disabled_edges (own row) | 0 | 0 | every corner | met | gate bench, clk_out edges while the enable is off |
| window_threshold_margin (own row) | at least 20 mV | 25.82 mV | ff | met | window bench, 16 fixed seeds at the corner and at five supply and temperature conditions (the detector's own devices) |
| window_offset (own row) | at most 10 mV | 8.158 mV | ss | met | window bench, 3 sigma over 16 fixed seeds |
| window_hysteresis (own row) | at least 2 mV | 4.776 mV | ff | met | window bench, least of both comparators |
| window_power (own row) | at most 20 µW | 14.20 µW | ff | met | window bench, with its reference current |
| trim_step_min (own row) | at least 0.25% | 0.281% | ss | met | trim bench, current at every code by operating points and frequency at seven codes |
| trim_step_max (own row) | at most 0.5% | 0.449% | tt | met | trim bench, as above |
| trim_monotonic (own row) | 0 codes | 0 | every corner | met | trim bench, as above |
| trim_range (own row) | at least 14% | 20.31% | ss | met | trim bench, lesser reach below and above mid-code |
| trim_headroom (own row) | at least 4 codes | 63 | every corner | met | tracking bench, every ratio and ordered pair of conditions |
| trim_step_lock (own row) | 1 | 1 | tt | met | trimstep bench, one trim step in lock, bias, PFD, pump and filter on transistors |
| trim_step_agreement (own row) | at most 20% | 12.34% | tt | met | trimstep bench against the model, peak phase error of one trim step (-35.81 ps in the run) |
| output_duty (stretch) | 45 to 55% | 51.61% | ff | met | buffer bench |
| ring_high_wire2 (stretch) | at least 4.0 GHz | 5.199 GHz | ss | met | ring bench, wirescale = 2 |
| logic_power (stretch) | no limit | 0.516 mW | typical | measured | flow bench, div_clk at 250 MHz as in lock at 4.0 GHz, OpenSTA's default activity |

Every row and goal is met except agreement_tt, which stands in signoff/pending with its figure. The rows of the pump, bias, buffer, flow, logic and reset benches, the hold rows, the stretch rows at doubled wire loads and the logic's power keep the figures of the sign-off run of commit c0117be, because those benches' figures were not taken from the later runs (section 2.8).

### 2.1 Loop on transistors

Three benches close the loop on transistors. Each one finds its own start at its corner: a ring run with the loop's loads picks the band nearest the target and fits the control voltage that gives it, an operating point with vcp held there gives the bias and pump nodes, and vcp, vctrl and the C1 node start at that lock point. None of them takes a preset from another corner or another bench. The loop bench's deck starts from an operating point with the filter nodes, the idle PFD, the ring stages and the divider held, not from a uic start.

The lock judge (tools/lockjudge.py) requires no slip, every divider cycle of the asked length, every PFD pulse under 1 ns and a settled window of 60 reference cycles. In that window the last 10-cycle mean error, with the modulator's own steps taken out, lies within 5 ps of the 10 before, vctrl moves under 0.5 mV, and a fit of a·exp(-t/τ) + b leaves a tail under 5 ps at the end, with τ the slowest closed-loop time constant of the linear loop model at the corner. This fit sees the loop's slow R1·C1 mode, which the 10-cycle test alone passes: made-up tails of 60 ps at τ = 600 ns and 25 ps at τ = 300 ns that end at 480 ns are judged unlocked (tests/test_lockjudge.py). Each bench runs the length that the model, started as the run is, needs to pass the judge's tests within half their limits and keep passing them for 10 cycles more.

The benches are listed in this table with the CPU time of one run on one core, taken from the sign-off run of section 2.8.

| Bench | Blocks on transistors | Run | tt | ss | ff |
|---|---|---|---|---|---|
| loop | every block | 140 cycles (562 ns) from 40 ps of phase error, 4 ps cap | 1835 s | | |
| settle | bias, PFD, pump, filter | 192, 250 and 160 cycles from about 96 ps of phase error, 2 ps cap | 707 s | 870 s | 603 s |
| cycles | every block | three runs of ten cycles at 3.999 GHz, 3 ps cap | 634 s | 606 s | 646 s |

The loop bench runs the whole loop at tt, with the modulator co-simulated in Icarus and its word driven through 1 kΩ and kit inverters into the divider. At tt the run locked with a widest PFD pulse of 488 ps, all 138 divider cycles of the asked length, no slip, 0.22 ps between the last two 10-cycle means, 0.0096 mV of vctrl drift, a fitted tail of -1.00 ps at τ = 208 ns, and no "XSPICE time is behind vtime" message. Its phase-step response agreed with the model's within 10.18% over 140 cycles. That was the ring before its split. With the split ring of commit ae4b2a2 the run locked with a fitted tail of 1.00 ps but agreed within 33.30% only, because it starts about 0.7 MHz off its own lock point (doc/notes/loop-fit-start-transient.md). The fit's settled value is -1.60 ps. The model gives -4.43 ps in lock at K = 128 once its charge curve carries the divider's own output edge, which reaches dn 34.7 ps later than the kit inverter edge of the model bench and moves the pump's zero from +20.29 to -4.08 ps (`make loop-offset`, doc/runs/loop_static_offset.md, doc/notes/loop-static-offset.md).

The 4 ps step cap moves the tt phase-step response by 2.48 ps, 5.61% of the step, against a 2 ps run from its own lock point (`make loop-step-cap`, doc/runs/loop_step_cap.md, present design). That is above the 1% that must hold before the cap is relaxed, so the loop bench prints the cap's error beside agreement_tt and loop_step_cap stands in signoff/pending. A 2 ps loop run takes about twice the CPU (2507 against 1206 s in that record). At ff the loop deck runs at a 3 ps cap, because a full 4 ps step across the kit inverters' edges of the modulus bits left no convergent later step. `make loop-sweep` ran the loop deck for 150 ns from 33 start times at tt, ss and ff on the present design, and every run reached its end with no roll-back message (doc/runs/loop_start_sweep.md). The ss corner needed a fix of the band scan first, which read band 31 at 1.58 GHz with one edge in its window as a failure (doc/notes/loop-sweep-ss-band-scan.md). doc/plots/lock_tt.png shows the tt lock transient of the sign-off run with the model's response to the same step (tools/plot_lock.py).

The settling bench keeps bias, PFD, pump and filter on transistors and replaces the ring and the divider with behavioural blocks fitted to the corner's own ring run, so that it can run the whole slow tail at every corner: its fitted tails were -1.56, -1.93 and -0.94 ps at tt, ss and ff. The ten-cycle bench runs ten reference cycles of the whole transistor loop started in lock at 3.999 GHz (L = 15, K = 255), and twice more with the divider 40 ps early and late to check the sign of the correction. It prints the drift of the phase error and of vctrl over its ten cycles (at most 3.18 ps and 0.18 mV), which shows that it starts at its lock point.

### 2.2 Loop model

The filter was designed with the loop model (`python3 -m model.design --icp 40.08e-6 --kvco 5.364e9 --n 14.5 --cin 1.3e-15`) from the model bench's own block figures at tt for the ring of the wider band span (section 2.6): Icp 40.08 µA and Kvco 5364 MHz/V at its lock point give R1 1.1 kΩ, C1 270 pF, C2 7.2 pF, R3 2.9 kΩ and C3 1.3 pF. The time constants are those of the first filter (R1 2.7 kΩ, C1 110 pF for 1995 MHz/V), and every part moved by the gain ratio (doc/notes/loop-filter-wider-span.md). The filter holds 279 pF. In hold the pump's buffer pulls vcp to vmid from either rail: with vcp at vdd it sinks 0.88 to 1.24 mA over the corners, at least 2.7 times (vdd - vmid)/R1, and vcp lies within 2.0 mV of vmid at the search's first count (row hold_rail, pump bench, doc/notes/pump-hold-drive.md).

The model bench measures, at its corner, the ring's tuning over every band, the pump's net charge per reference cycle against the ref-to-div lag from -0.6 to +0.6 ns (at least 20 cycles at each lag), the pump currents, the PFD reset pulse, the divider delay and the ring's control input. It then computes the phase margin over every band in use and the whole control window, the bandwidth at 3.625 GHz, the fractional spurs from event-driven runs of 524 µs with that charge curve and the bit-exact modulator, the window margin over targets swept through the band search, and the lock time from reset with the RTL in Icarus through cocotb. model/README.md gives the equations and the method of each figure.

The worst fractional spur at every corner is the fraction's own tone at K = 3 (2.93 MHz), at -48.55, -48.66 and -48.57 dBc at tt, ss and ff. In the block measurement of the model bench (`signoff sim` of benches/blocks.py as a command bench of its own at tt, ss and ff, on the schematics of commit e0021f3) the pump's charge curve has a step of 0.06 to 0.20 fC at zero lag (0.117, 0.196 and 0.062 fC at tt, ss and ff), and its up and down slopes differ by 0.02 to 0.23%. These fold that tone into the output although the dither breaks the modulator's period.

### 2.3 Logic

The logic bench runs fujor_logic in Icarus through cocotb with its loop closed by the model's plant, with ring tables measured at ss, tt and ff and the hold buffer's DC current against vcp measured at the same corners (tests/cases/). While hold is asserted the plant drives vcp with the buffer's measured current, so a buffer that cannot sink leaves vcp high. The bench locks at L = 14 with K = 128, 3 and 0 on each table, at both ends of the ratio range, after a band step and after a forced slip, restarts on a write during every search trial, refuses the four ratio edges, sets cal_fail for a target beyond the ring's range, retries after a supply step that leaves the first search in a band too fast or too slow, relocks within 8 µs after a slip taken with vctrl 25 mV below the supply at tt and ff, and finds no period of up to half a record of 65,536 closed-loop moduli at K = 128. In every case output_en equals locked at each reference cycle unless it is forced, and one case forces it on and off through a search, a lock and an apply. The modulator's whole state repeats after 65,280 cycles, which stands as a listed miss in signoff/pending (mash_period_65536). Every synchroniser of the logic is compiled as a bench model that takes an input moving within 100 ps of its sampling edge at random as its old or its new value (doc/notes/logic-sampling-aperture.md). The reset test drives every input unknown and counts output bits that are unknown after reset.

The register map of fujor_logic is given in the following table. doc/notes/logic-control.md describes its ports, sequence and clock-domain crossings.

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | ratio_integer | [4:0] L | rw | 14 |
| 1 | ratio_fraction | [7:0] K | rw | 128 |
| 2 | control | [0] dither_en, [1] band_override_en, [7] apply (reads 0) | rw | 0x01 |
| 3 | band_override | [4:0] band used when band_override_en is set | rw | 0 |
| 4 | status | [0] locked, [1] loss_of_lock (write 1 to clear), [2] cal_fail, [3] searching, [4] ratio_error, [5] output_en | r, w1c bit 1 | 0 |
| 5 | band_in_use | [4:0] | r | 31 |
| 6 | output_control | [0] force_on, [1] force_off | rw | 0 |

Values written to addresses 0 to 3 are staged, and an apply puts them in force together. An apply of a ratio outside 12.8 to 16.0 (256·L + K outside 3277 to 4096) sets ratio_error and keeps the old values. K = 0 gives integer mode. Writes to address 6 act on the next reference edge and are not staged.

The output enable output_en is a flip-flop output of fujor_logic, which the analog top takes as out_en. With both force bits clear it follows locked: it is asserted in the cycle in which lock is declared and cleared in the cycle in which locked falls, on a loss of lock or on an accepted apply, and it is never asserted after cal_fail. force_on holds it asserted and force_off holds it cleared, and force_off wins when both are set. The ring starts in band 31, the slowest, and stays there until the first trial.

The flow bench (flow/flow.py) takes fujor_logic through the kit's OpenROAD-flow-scripts flow for ASAP7 with flow/config.mk and flow/constraint.sdc, from synthesis to a routed block, extracts its wire parasitics with the platform's RCX rules (flow/extract.tcl), and then times the routed block with them at the slow and the fast corner of the kit's Liberty, one corner at a time, with a 5% derate. The flow's final stage, which writes the GDS, runs only for the layout plot (doc/notes/flow-run-time.md). ref_clk is constrained at 250 MHz and div_clk at 836 ps, the divider output at modulus 8 from the fastest band at ff (9.568 GHz in the ring bench). The modulator's accumulators get two div periods, because its word is used only after the search, when a divider cycle is at least 9 ring periods (doc/notes/flow-modulator-setup.md). Every clock-domain crossing is bounded to one div period, or two for the held ratio, with no hold check. output_en is timed as a level output like bias_en, because the output buffer takes it into the ck domain. Power is taken at the typical corner with div_clk at 250 MHz, as in lock at 4.0 GHz, from OpenSTA's default activity. doc/plots/logic_layout.png shows the routed block (tools/plot_layout.py, drawn from the GDS of a run of the flow bench).

### 2.4 Doubled wire loads

Nothing analog is drawn on ASAP7, so the ring with its bank and the first divider cell were run with every local wire load doubled (wirescale = 2) instead of a parasitic extraction. The fixed load of each ring stage is 3.5 fF, lowered from 4 fF so that the top band at ss keeps its range with the doubled loads (doc/notes/ring-top-band-wire-load.md). The following table gives the figures that move, each at wirescale 1 and 2. The ring and divider figures come from the sign-off run of section 2.8, where both benches run at both wire loads. The phase margin and the bandwidth at wirescale 1 come from that run's model bench, and at wirescale 2 from `signoff sim` of the model bench at tt, ss and ff on a scratch copy of the same circuit, whose netlists tools/schematic_compare.py found equal to the drawn ones (doc/runs/tracking_landing.md, model fed by schematic block figures). The table is printed by tools/wire_table.py from those run folders.

| Figure | Corner | Wirescale 1 | Wirescale 2 | Move |
|---|---|---|---|---|
| Lowest frequency (GHz) | tt | 1.819 | 1.813 | -0.3% |
| Lowest frequency (GHz) | ss | 1.324 | 1.320 | -0.3% |
| Lowest frequency (GHz) | ff | 2.818 | 2.809 | -0.3% |
| Highest frequency (GHz) | tt | 7.640 | 7.026 | -8.0% |
| Highest frequency (GHz) | ss | 5.631 | 5.199 | -7.7% |
| Highest frequency (GHz) | ff | 10.831 | 9.965 | -8.0% |
| Least band overlap (%) | tt | 81.5 | 79.0 | -3.1% |
| Least band overlap (%) | ss | 77.0 | 76.1 | -1.1% |
| Least band overlap (%) | ff | 83.2 | 79.7 | -4.3% |
| Gain at 3.625 GHz (MHz/V) | tt | 4706 | 5177 | +10.0% |
| Gain at 3.625 GHz (MHz/V) | ss | 4789 | 3690 | -22.9% |
| Gain at 3.625 GHz (MHz/V) | ff | 5026 | 5332 | +6.1% |
| Least gain in 3.2 to 4.0 GHz (MHz/V) | tt | 3660 | 3661 | +0.0% |
| Least gain in 3.2 to 4.0 GHz (MHz/V) | ss | 3004 | 3008 | +0.2% |
| Least gain in 3.2 to 4.0 GHz (MHz/V) | ff | 4825 | 4789 | -0.8% |
| Most gain in 3.2 to 4.0 GHz (MHz/V) | tt | 6739 | 6680 | -0.9% |
| Most gain in 3.2 to 4.0 GHz (MHz/V) | ss | 5670 | 5218 | -8.0% |
| Most gain in 3.2 to 4.0 GHz (MHz/V) | ff | 6966 | 7019 | +0.8% |
| Ring power at 3.625 GHz (uW) | tt | 148.5 | 126.5 | -14.8% |
| Ring power at 3.625 GHz (uW) | ss | 114.6 | 115.9 | +1.2% |
| Ring power at 3.625 GHz (uW) | ff | 169.2 | 171.2 | +1.2% |
| First cell top rate (GHz) | tt | 17.37 | 11.22 | -35.4% |
| First cell top rate (GHz) | ss | 12.36 | 7.70 | -37.7% |
| First cell top rate (GHz) | ff | 23.82 | 16.00 | -32.8% |
| Divider power at 4.0 GHz (uW) | tt | 6.00 | 8.26 | +37.8% |
| Divider power at 4.0 GHz (uW) | ss | 5.35 | 7.44 | +39.0% |
| Divider power at 4.0 GHz (uW) | ff | 7.10 | 9.59 | +35.0% |
| Phase margin, worst band (deg) | tt | 63.87 | 63.91 | +0.1% |
| Phase margin, worst band (deg) | ss | 62.66 | 62.87 | +0.3% |
| Phase margin, worst band (deg) | ff | 60.80 | 60.70 | -0.2% |
| Bandwidth at 3.625 GHz (MHz) | tt | 2.538 | 2.520 | -0.7% |
| Bandwidth at 3.625 GHz (MHz) | ss | 2.334 | 2.271 | -2.7% |
| Bandwidth at 3.625 GHz (MHz) | ff | 2.624 | 2.583 | -1.5% |

The top band falls by about 9% with the doubled loads and the first cell's top rate by about a third, while the bottom band and the phase margin barely move. The gain, the ring power and the bandwidth are taken at one frequency, in the band and on the plateau that reach it, so they step when the doubled loads move that band (the bandwidth at ss rises from 2.01 to 2.32 MHz, the ring power at ff falls by 13.5%). Every row holds with the doubled loads. The first cell's top rate stays at least 77% above the ring's fastest band (ff), and its lowest value is 7.64 GHz at ss.

### 2.5 Phase noise and jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter is an estimate from simulated sensitivities and device noise. At tt the model bench kicks each of the three ring stage nodes at 12 phases of the cycle with 0.125 fC in one transient and reads the phase shift of each kick from the later edges (a run with doubled kicks agreed within 5.26%). It then runs .noise of every device of the ring and the bias at those bias points, and of the pump and PFD in their on and off states. The PFD's edges are held at the trip point of each stage from the inputs to up and dn and through the reset, and the noise there over the edge slope gives their timing noise. The loop model turns these into the output phase noise of each source and integrates it from 10 kHz to 100 MHz at L = 14, K = 3, dithered. model/README.md section 7 gives the method and its limits.

The estimate from the sign-off run (model bench at tt, schematic, pre-layout) is given in this table.

| Source | Jitter (ps rms) |
|---|---|
| ring, with its bias | 13.85 |
| loop filter resistors | 1.63 |
| pump and its bias | 1.25 |
| modulator quantization | 1.11 |
| PFD, static noise and edges | 0.10 |
| reference inverter | 0.02 |
| total | 14.04 |

The table is the run of commit c0117be, before the ring was split. In the run of commit ae4b2a2 the model bench gives 13.03 ps at tt, with the ring and its bias at 9.20 ps, now that the fixed branch's mirror gate is filtered, and the tracking steps at the tracker's fast interval at 8.91 ps (doc/notes/tracking-step-jitter.md). The ring and its bias line set the figure of c0117be. A first run with the bias at 10 µA gave 27.50 ps. The bias core and the ring's mirror are now four times as wide at the same current densities, which halves their current noise relative to the current (doc/notes/noise-ring-bias-line.md). doc/plots/phase_noise_tt.png shows the phase noise by source from the sign-off run (tools/plot_phase_noise.py).

### 2.6 Temperature tracking

A loop whose band search ran at one temperature and supply extreme must settle inside the control window at the other while the band is held. The tracking bench measures the ring's bands at five conditions of the corner's process (-40 and 125 °C at 0.665 and 0.735 V, and 25 °C at 0.665 V), every band that a search at any condition can try or end on, runs the logic's band search with one condition's tuning and vmid over the whole ratio range, and solves the settled vctrl with every other condition's tuning. Its row asks for 20 mV from both ends of the 0.2 to 0.45 V window.

The first design missed the row at every corner (-181.59 mV at tt, -215.89 mV at ss and -173.93 mV at ff in the sign-off run of commit bcbed8a). The ring moved about 10.4% at a fixed band and vctrl between -40 °C at 0.735 V and 25 or 125 °C at 0.665 V, against a window that spanned about 12.5% of the frequency. Three design attempts are recorded in doc/runs/tracking_attempts.md. A supply-independent vmid gained 12 mV, and a stacked bias with a supply trim cut the move to about 7% (-58.5 mV at tt). The third, a band span about 2.5 times wider with the ring's gain raised to match, met the row and is now the design (doc/runs/tracking_landing.md). fujor_bias has a stacked core with a supply trim, vmid from a copy of the core current and stacked current sinks, and fujor_ring has Rdegen at 5 kΩ and 32-fin pull-down devices. The window of 0.25 V now spans 28 to 37% of the frequency, against a drift of about 9%, and the loop filter was designed again for the higher gain (section 2.2).

Since then the drift is also tracked in lock. The window detector (fujor_window) compares vctrl with two thresholds 30 to 50 mV inside the window (window bench, schematic) at tt, ss and ff and the bench's supply and temperature conditions, but not with the passives against the transistors (signoff/pending), and the logic steps a 7-bit trim (fujor_trim) of the ring's fixed branch, whose mirror gate sits behind a 2 µs RC filter, until vctrl is back between them. The tracking bench now searches at one condition with the trim at mid-code, tracks there, and tracks again on each other condition's tuning with the trim's step measured at that condition, and the row trim_headroom keeps the trim at least four codes from its ends. The datasheet gives the tracking's rule and timing (sections 3 and 5.5).

### 2.7 Crossings

The block benches were run once outside CI at the crossings of the specification's ranges, slow transistors at -40 °C and fast transistors at 125 °C, both at 0.665 V, each with the passives at 0.8 and at 1.2 (`make crossings`, doc/runs/crossings.md, schematic, pre-layout). The ring, divider, pump, bias, buffer and gate benches ran at each point's own corner, and the gate bench at the fastest rate that the ring bench gave there (5.705 to 10.12 GHz). All 24 runs gave their figures, and every row was met at every point, hold_rail among them, except bias_current at ff, 125 °C with passives at 1.2 (22.2% against 20%), which stands in signoff/pending. gate_pulse came closest to its limit among the rows met, at 40.92% against 40% (ss, -40 °C, passives 0.8). The window and trim benches were not in that run. With the passives against the transistors the window detector's thresholds are not held 20 mV inside the control window, and at fast transistors with the passives at 1.2 the upper threshold lies above 0.45 V.

Three faults of the benches were mended on the way, and none of the circuits was changed. The divider bench picked the band of its ring-clocked sequence by the corner's name and stopped where the passives sit at the opposite end from the transistors, so it now takes the band nearest 3.5 GHz from a scan of the ring at the run's own conditions. Its word machine now leaves reset at an edge of out, because an mclk edge inside the release ramp had failed a trial and lowered the top rate at ff, 125 °C with passives at 0.8 from 18.06 to 14.27 GHz. The bias bench counted a start only within 20% of 10 µA/rscale, so at ff, 125 °C with passives at 1.2, where the present bias gives the ring 22.2% above that level while every block that draws the current meets its rows, a bias that had started read as one that had not. It now judges start-up against a copy of the bias on a steady supply, and the level is held to its 20% by a row of its own, bias_current, which is met at tt, ss and ff and missed at that crossing. ring_start, which had read 0 at ff, 125 °C with passives at 0.8 on the design before the wider band span, is met at every point, with the first edge 58.7 to 176 ps after en.

### 2.8 Sign-off run

The last whole sign-off run that ended is the CI run of commit c0117be on a clean clone with an empty HOME, on 8 cores, which ended with this line:

```
SIGNOFF PASS fujor: 3 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt
```

That design had no drift tracking. The tracking (window detector, trim, split ring and tracking logic) came in commit ae4b2a2. Its CI run on a clean clone passed pytest ("1161 passed, 1 xfailed") and ran every bench, and it was stopped during its planted faults, so it gave no verdict. In that run agreement_tt was missed at 33.30% and the cycles bench stopped at ff on the operating point of its first ring deck. Commit 65f3ef4 holds the ring's fixed branch at its operating point in the cycles bench, which then ran at ff (`signoff sim`, schematic), and lists agreement_tt in signoff/pending with its figure (doc/notes/loop-fit-start-transient.md). While agreement_tt stands there, the verdict can be SIGNOFF OPEN at best, which is not a sign-off. A first CI run of commit 65f3ef4 stopped with SIGNOFF ERROR before any bench, because a process of the stopped run had written into its report folder. The figures of section 2 come from the benches of the run of commit ae4b2a2 unless section 2 names another run.

The run of c0117be took 56.1 minutes of wall time against the 30 minutes that CI aims at (ci_wall_time in signoff/pending), and the benches of the run of ae4b2a2 took about 53 minutes, with the tracking bench (1052 to 1681 CPU-seconds a corner, three conditions at a time), the trimstep bench (1027 CPU-seconds at tt) and the loop bench among the last to end.

## 3. Use

Two commands run the project from a clone. The first builds the netlists and the co-simulation, runs the sign-off and prints its table of rows. The second runs the project's own tests and then the same sign-off, and is the command that CI runs.

```
make signoff
make test
```

The sign-off tool `signoff` must be installed (it is not part of this repository). Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stay open in signoff/pending the verdict is SIGNOFF OPEN.

The tools needed are ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under PDK_ROOT, xschem, Icarus Verilog 13, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (its asap7 platform), GNU make and Python 3 with the packages in requirements.txt (cocotb 2.1.0 among them). The layout plot needs the klayout Python module ($PYTHON_EXE). .ci/run installs the packages.

Longer runs are make targets whose results are recorded, not sign-off figures.

| Target | Run |
|---|---|
| make loop-sweep | the loop deck for 150 ns with the first reference edge at 3.80 to 4.00 ns in 20 ps steps at tt, ss and ff (doc/runs/loop_start_sweep.md) |
| make loop-step-cap | the loop's phase-step response at 2 ps and 4 ps step caps at tt (doc/runs/loop_step_cap.md) |
| make staged-loop | the loop deck with behavioural PFD, pump and ring, swapped for transistors one at a time (doc/runs/staged_loop.md) |
| make rtl-test | modulator tests in Icarus and the bit-exact Python copy |
| make cosim-check | the co-simulated modulator against its Python copy |
| make logic-synth | fujor_logic through Yosys with read_slang, with no latch and check -assert (log in build/rtl/logic) |
| make reset-test | the reset test of fujor_logic in Icarus |
| make logic-test | synthesis check, reset test and the directed Icarus cases of the logic |
| make logic-tunings | the logic bench's ring tables from ring runs at ss, tt and ff, and at -40 and 125 °C with 0.665 and 0.735 V of the typical process |
| make hold-tables | the logic bench's hold-buffer tables, the pump's current into vcp against vcp in hold at ss, tt and ff |
| make logic-flow | fujor_logic through the ORFS flow, with its slack, violations and power (flow/flow.py) |
| make logic-layout | the flow, then doc/plots/logic_layout.png from its GDS (tools/plot_layout.py, run with $PYTHON_EXE) |
| make datasheet RUN="..." | the tables of doc/datasheet.md from the sign-off report in build/signoff/fujor |
| make crossings | the ring, divider, pump, bias, buffer and gate benches at ss -40 °C and ff 125 °C, both at 0.665 V, with rscale and cscale at 0.8 and 1.2 (doc/runs/crossings.md) |

### 3.1 Benches

The benches of signoff/fujor.toml are listed in this table with the figures that each prints and the rows that they feed. Every bench prints its figures as `name = value` lines in its run log (command.log, or post.log and run.log for the deck benches).

| Bench | Deck or script | Prints | Rows |
|---|---|---|---|
| ring | benches/ring.sp, post tools/tuning.py | f_low_ghz f_high_ghz overlap_pct kvco_mhz_per_v kvco_least_mhz_per_v kvco_most_mhz_per_v power_uw power_3625_uw started start_ps | ring_low ring_high ring_overlap ring_start, and at wirescale 2 ring_low_wire2 ring_high_wire2 ring_overlap_wire2 ring_gain ring_power |
| divider | benches/divider.py | top_ghz ring_ghz margin_pct power_uw sequence_errors mclk_runts ring_sequence_errors ring_sequence_ghz ring_band ring_band_scan_ghz band_trials p_earliest_ps p_latest_ps p_slack_ps mclk_lead_ps top_trials cpu_s | divider_margin divider_sequence divider_top_wire2 divider_power |
| pump | benches/pump.py | mismatch_pct mismatch_seeds_pct hold_error_mv icp_ua hold_rail_error_mv hold_rail_low_error_mv hold_rail_high_error_mv hold_rail_settle_ns hold_source_ua hold_sink_ua | pump_mismatch pump_mismatch_seeds hold_error hold_rail |
| bias | benches/bias.sp | started restarted ibias_cp_ua ibias_ring_ua ref_cp_ua ref_ring_ua current_error_pct off_na vmid_v | bias_startup bias_current |
| tracking | benches/tracking.py | margin_mv untracked_margin_mv trim_end_codes, the trim's step and reach at each condition, the margin and move of each pair of conditions, the worst case's ratio, band, conditions and voltages, cpu_s | temperature_tracking trim_headroom |
| trim | benches/trim.py, benches/trim/ | step_min_pct step_max_pct nonmonotonic_codes range_pct, the trim's current at every code, the fixed branch's share, supply_move_pct, cpu_s | trim_step_min trim_step_max trim_monotonic trim_range |
| window | benches/window.py | margin_mv offset_3sigma_mv hysteresis_mv power_uw, the four trip points at the corner and at each condition, the input capacitance | window_threshold_margin window_offset window_hysteresis window_power |
| buffer | benches/buffer.sp | duty_pct ck_duty_pct | output_duty |
| gate | benches/gate.py | pulse_min_pct disabled_edges, runts, the enable and disable latencies, the phases used, cpu_s | gate_pulse gate_disabled_edges |
| reset | benches/reset.py | unknown_outputs | logic_reset |
| logic | benches/logic.py | failures lock_us | logic_bench |
| flow | flow/flow.py, flow/config.mk, flow/constraint.sdc, flow/measure.tcl | route_violations setup_slack_slow_ps hold_slack_slow_ps setup_slack_fast_ps hold_slack_fast_ps power_mw | flow_drc setup_slow hold_slow setup_fast hold_fast logic_power, and the goal total_power_mw |
| model | benches/model.py | block figures (icp_ua reset_delay_ps static_lag_ps kvco_mhz_per_v band_3625 vctrl_3625_v), pm_deg bw_mhz window_margin_mv, frac_spur_dbc with the K = 3 and K = 128 spurs, jitter_ps with one figure per noise source, kick and ISF figures, lock_us with one figure per ratio | frac_spur frac_spur_stretch phase_margin bandwidth lock_time jitter window_margin |
| loop | benches/loop.py | locked step_error_pct, the lock judge's figures, the start point, the model's figures, cpu_s | lock_tt agreement_tt |
| settle | benches/settle.py | locked step_error_pct, the fitted block figures, the lock judge's figures, cpu_s | lock agreement |
| trimstep | benches/settle.py --trim-step | locked trim_peak_error_pct, the run's and the model's peak phase error of one trim step, the step and its lag, cpu_s | trim_step_lock trim_step_agreement |
| cycles | benches/cycles.py | count_errors sign_errors ref_spur_dbc power_mw, the start point, the error and pump charge of the locked, late and early runs, roll-backs, cpu_s | lock_count lock_sign ref_spur power |

### 3.2 Adding a block or bench

A new leaf block is drawn as an xschem schematic in xschem/, with the reason for each size beside the device. The Makefile's pattern rule netlists every xschem/*.sch into build/netlist/ with the estimated wire loads, so no rule is added. The cell goes into `cells` of [library] in signoff/fujor.toml, and a level above the leaves (like fujor_divider or fujor_pll) stays hand-written SPICE in spice/ that the decks include. A new bench is a plain ngspice deck or one Python command that reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and prints `name = value` lines. A Python bench runs its decks with tools/ngspice.py, reads their wrdata output and finds edges with tools/waves.py, and fills deck templates with tools/decks.py. It gets a [[bench]] entry with its deck, or its command and the cells it simulates in `cell`, a `post` where a deck needs one, and `minutes`. Its rows go into signoff/fujor.toml as [[spec]] entries with figure, limit, unit and about, and each row stands in signoff/pending with its reason until the run meets it. The tests of a new measurement go in tests/, with their inputs in tests/cases/. Every design failure met on the way gets a short note in doc/notes/, and the bench's source must be added to BENCHES in tools/datasheet.py before the datasheet can be regenerated.

## 4. Documents

The datasheet, doc/datasheet.md, gives the pins, registers, modes, start-up sequence and every characteristic of the IP. Its tables are written by tools/datasheet.py from a sign-off report (`make datasheet RUN="..."`), and each names the run that made it. Design notes, each with a failure seen, its cause and its fix, are in doc/notes/. The review of the plan and of the first loop is doc/design_review.rst. Records of longer runs are in doc/runs/, and the plots in doc/plots/ (tuning curves, the tt lock transient and the phase noise by source). Open rows, parts not yet built and listed misses are in signoff/pending, which CI prints.
