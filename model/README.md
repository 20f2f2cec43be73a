# FUJOR loop model

## 1. Linear loop

The loop is a type-II charge-pump PLL with a third-order passive filter. R1 and C1 in series and C2 load the pump output (vcp), and R3 feeds C3 at the ring's control input (vctrl). The ring's own input capacitance (cin) is counted in C3 but does not follow cscale. The open-loop gain is

    G(s) = Icp · Kvco · Z(s) / (N · s) · exp(-s · Tref / 2)

where Z(s) is the transimpedance from the pump current to vctrl, Kvco is in Hz/V and Tref = 4 ns. The exponential stands for the PFD sampling delay. The bandwidth fc is the frequency where |G| = 1, and the phase margin is taken there. The closed-loop response from reference phase to output phase is N·G/(1+G). The time response to a reference phase step uses a third-order Padé form of the delay, which is exact to far beyond fc.

Corner scaling multiplies R1 and R3 by rscale and C1, C2 and C3 by cscale. The loop-gain spread is applied to Icp. The worst margin is searched over a loop gain of 0.71 to 1.41 and passives of 0.8 to 1.2, with R and C moving together as they do at the corners.

The plan's filter gives these figures, computed by the model (tests/test_model_loop.py).

| Quantity | Value |
|---|---|
| R1, C1, C2, R3, C3 | 5.8 kΩ, 60 pF, 1.4 pF, 16 kΩ, 0.25 pF (ring input included) |
| fc at typical (Icp 40 µA, Kvco 1.0 GHz/V, N 14.5) | 2.49 MHz |
| Phase margin at typical | 66.0° |
| Worst phase margin (gain 1.41, passives 1.2) | 56.3° |

## 2. Filter design

`python3 -m model.design --icp ICP --kvco KVCO --n N --cin CIN` prints the filter for a measured pump current and oscillator gain. The options `--fc` (2.5 MHz), `--pm` (56°, worst over the spread) and `--fref` (250 MHz) have defaults. The zero, the shunt pole and the R3-C3 pole (at twice the shunt pole) are placed so that the phase peaks at fc, and the peak is raised until the worst margin over the spread meets `--pm`. C3 with the ring input is kept at 0.18 of C2, under the limit of C2/5. Values are rounded to two significant digits, and the figures are recomputed from the rounded parts. The command exits with 1 when the rounded filter misses the margin and with 2 on bad input.

The command gives this filter for the plan's first-cut loop (`--icp 40e-6 --kvco 1.0e9 --n 14.5 --cin 50e-15`), computed by the model.

| Part or figure | Value |
|---|---|
| R1 | 5.8 kΩ |
| C1 | 51 pF |
| C2 | 1.3 pF |
| R3 | 16 kΩ |
| C3 placed (240 fF with the ring input) | 190 fF |
| fc at typical | 2.498 MHz |
| Phase margin at typical | 64.9° |
| Worst phase margin (gain 0.71, passives 0.8) | 56.3° |

## 3. Event-driven simulation

`model.events.simulate` steps the loop from one edge to the next. The tristate PFD sets up on a reference edge and down on a divider edge, and clears both after the reset delay once both are set. Between events the pump current is constant, so the filter and the oscillator phase are moved exactly by a matrix exponential. The oscillator runs at f0 + Kvco·(vctrl − v0), and the divider edge falls where its phase has advanced by the current modulus. Up and down currents can be set apart to model pump mismatch.

The inputs and outputs are listed below.

| Name | Direction | Meaning |
|---|---|---|
| loop | in | `Loop` with filter, Icp, Kvco, N, fref and reset delay (50 ps) |
| cycles | in | reference cycles to run |
| modulus | in | whole number, or a callable that gives the next modulus at each divider edge |
| phase_error | in | initial divider edge time less reference edge time, s |
| vctrl, v0, f0 | in | initial control voltage, and the oscillator's f0 at v0 (0.33 V, N·fref) |
| up_current, down_current | in | pump currents, Icp by default |
| ref_times, div_times | out | edge times, s |
| phase_error | out | divider edge less reference edge, per reference cycle, s |
| vctrl | out | control voltage at each reference edge |
| moduli | out | modulus used for each divider cycle |

A positive phase error means a late divider and gives an up pulse. The pairing of edges by index holds while the loop does not slip a cycle.

## 4. Spur runs

`model.events.simulate_pulsed` runs the same loop with the pump's pulsed charge curve in place of constant currents. The curve is the net charge into vcp in one reference cycle against the lag (divider edge less reference edge), measured on the PFD and pump at the corner over -0.6 to +0.6 ns and interpolated linearly. Once both edges of a cycle have come, the charge for their lag flows as a constant current for the PFD reset delay from the later edge. The end segments are carried on for 0.2 ns past the measured span, because the modulator alone swings the lag over nearly all of it, and a lag beyond that stops the run as unlocked. The filter modes and the oscillator phase move in closed form between events, since the network matrix has real eigenvalues (one of them zero). This is as exact as the matrix exponential of section 3, and a 200-cycle phase step ran about 200 times faster than with it.

`model.spur.spur_run` drives the divider from the bit-exact modulator of model/mash.py and starts in lock at the curve's zero. It throws away 5,000 reference cycles (20 µs) and records 131,072 cycles (524 µs). The oscillator phase less the carrier's is sampled twice in each reference period, so 125 MHz lies inside the spectrum and not on its Nyquist edge.

The spectrum and the spur are defined as follows.

| Step | Rule |
|---|---|
| Sequence | oscillator phase less carrier phase, rad, at 500 MHz, mean and slope removed |
| Window | Hann, 1.9 kHz bins, so 10 kHz lies five bins from the carrier |
| Level of a line | power summed over the peak bin and three bins on each side, scaled so that a phase tone of peak β rad gives (β/2)², given as 20·log10(β/2) dBc by narrowband FM |
| Local floor | median of the bins 9 to 72 bins away on both sides, divided by ln 2, times seven bins |
| Line | a local maximum within ±3 bins whose level is at least 10 dB above its local floor, reported with the floor subtracted |
| Spur figure | the strongest line from 10 kHz to 125 MHz; with no line standing, the strongest peak is given as a bound and marked as no line |

A tone between bins loses under 0.01 dB in this sum, where the peak bin alone would lose up to 1.4 dB. A record too short to resolve 10 kHz, a phase with a value that is not finite, and an empty band are refused.

## 5. Band search and window margin

`model.window` repeats the logic's band search on the tuning table with vctrl held at vmid. The divider runs at modulus 8, and each trial counts its edges over 64 reference cycles against the target (256·L + K)/32. A trial code is kept when its count is above the target, because code 0 is the fastest band. After five trials the final code and its neighbour on the target's side are counted, and the neighbour is kept only when it is strictly nearer. A window holding x divider periods counts floor(x) or floor(x) + 1 edges, depending on where the first edge falls. The search is therefore followed along both counts wherever they lead to different decisions, and every band it can settle on is kept.

For each target the settled vctrl is solved from the tuning of each band the search can keep, extrapolated linearly past the table. The margin is the distance of that vctrl from the nearer of 0.2 and 0.45 V, negative outside the window. Every target from 12 + 205/256 to 16 + 0/256 in steps of 1/256 is swept, so a target that no band reaches shows as a negative margin and is never left out.

## 6. Model bench

benches/model.py is the command bench `model`. At its corner it calls `measure()` of benches/blocks.py for the block figures, reads R1, C1, C2, R3 and C3 from the fujor_filter subcircuit of the corner's netlist, and scales them by the corner's rscale and cscale. The ring input and the wire load at vctrl are added to C3 unscaled. With `--figures FILE` it reads a block figures file instead, for work on the model alone.

The bench prints the figures below. A failed block measurement or spur run stops it with a non-zero exit. A lock run that cannot be made leaves lock_us unprinted, with its error in the log, so the lock_time row fails as not measured while the other figures stand.

| Figure | Computed from |
|---|---|
| icp_ua | mean of the up and down pump currents at vmid, used in the linear loop |
| icp_up_ua, icp_down_ua, reset_delay_ps, vmid_v | block figures as measured |
| charge_gain_ua, static_lag_ps | mean slope of the charge curve over ±100 ps about its zero, and that zero |
| kvco_mhz_per_v, band_3625, vctrl_3625_v | slope, band and settled vctrl that the search gives for L = 14, K = 128, with every count rounded down |
| pm_deg | least margin over every band and vctrl in 0.2 to 0.45 V that gives 3.2 to 4.0 GHz, with Kvco the table's slope there (both sides of a table point), N = frequency / 250 MHz, the PFD delay of Tref/2 and the divider delay; pm_band, pm_vctrl_v and pm_ghz name the point |
| bw_mhz | fc at band_3625 and vctrl_3625_v |
| window_margin_mv | least margin of section 5; window_ratio and window_band name the target |
| frac_spur_k3_dbc, frac_spur_k128_dbc | spur runs at L = 14, dithered, each at the band and vctrl that the search gives, with their offsets, line flags and lag spans |
| frac_spur_dbc | the higher of the two |
| lock_us | the longest of `lock_time_us` in model/logic_loop.py at 12 + 205/256, 14 + 102/256 and 16 + 0/256, dithered, with the corner's tuning, currents, rscale and cscale (model/plant.py holds its own copy of the filter values) |

The jitter figure waits for the ring's sensitivity function and the pump and PFD noise sources, so the bench does not print it.

## 7. Results

The model bench was run through `signoff sim` at each corner on the schematic netlists (pre-layout), with the block figures that `measure()` made in the same run. Every figure in this table comes from the model fed by those schematic figures. benches/blocks.py was still changing between the runs, so the corners did not all see the same version of it.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| icp_ua | 42.56 | 35.43 | 55.26 | |
| kvco_mhz_per_v | 2008.6 | 1621.7 | 1881.5 | |
| band_3625, vctrl_3625_v | 9, 0.3215 | 2, 0.3492 | 24, 0.3566 | |
| pm_deg (band, vctrl) | 64.88 (10, 0.200) | 63.99 (2, 0.200) | 62.12 (23, 0.450) | at least 50 |
| bw_mhz | 2.487 | 1.987 | 2.511 | 2.25 to 2.75 at tt |
| window_margin_mv (target) | 64.83 (15.621) | 49.13 (15.438) | 59.84 (14.059) | at least 20 |
| frac_spur_k3_dbc (offset) | -47.76 (2.930 MHz) | -48.41 (2.930 MHz) | -48.63 (2.930 MHz) | |
| frac_spur_k128_dbc (offset) | -61.52 (15.43 MHz) | -58.95 (0.479 MHz) | -58.95 (30.87 MHz) | |
| frac_spur_dbc | -47.76 | -48.41 | -48.63 | at most -35, stretch -42 |
| lock_us | 3.64 | 3.64 | 3.64 | at most 8 |
| CPU of the whole bench, block figures included | 428 s | 398 s | 312 s | |

At K = 3 the worst line at every corner is the fraction's own tone at K·Fref/256. The first MASH stage is not dithered and repeats every 256 cycles, and its error cancels only while the pump is linear, so the step and slope difference of the charge curve at zero lag fold that period back into the output. With a straight charge curve of about the same gain in place of the measured one, a shorter scratch run (32,768 cycles, from 100 kHz) on the tt case figures of tests/cases put the strongest K = 3 line at -60 dBc. At K = 128 the strongest lines lie 10 to 14 dB below the K = 3 figure and move between corners. Lock times come in whole windows of the sequencer (64 or 72 reference cycles), so the three corners give the same worst figure.

The planted fault tests/faults/pump_mirror_ratio.patch doubles the fins of the pump's mirror input. On a patched copy of the project the bench at tt gave pump currents of 35.6 µA and bw_mhz = 2.106, outside 2.25 to 2.75 MHz, while every other row held (signoff sim of the model bench, schematic).

## 8. Verification

The model tests run with `python3 -m pytest -q tests/test_model_*.py`. Their main results are given in this table.

| Check | Result |
|---|---|
| Phase step of 100 ps at lock, event-driven against linear, first 1 µs, N = 14 and 15 | within 1.8% of the step (limit 3%) |
| Static phase offset with up current 10% above down, reset delay 50 ps | 5.0 ps, divider early |
| Resistive filter, fc against Icp·Kvco·R/(2π·N) | within 0.01% |
| First plan's filter, reconstructed as 5.7 kΩ, 45 pF, 2.8 pF, 2 kΩ, 2 pF | 2.21 MHz, 50.9°, 40° at gain 1.41 with passives 1.2 |
| Phase tone of 0.01 rad at 10 kHz to 125 MHz, on and between bins | 20·log10(β/2) within 0.01 dB (limit 0.5 dB) |
| Tone index doubled | +6.02 dB within 0.1 dB |
| Two tones of unequal level, in both orders | the stronger is reported |
| Charge-curve run against the constant-current run, 100 ps step | within 1% of the step |
| Divider taking 15 once in 200 or 1000 cycles, spur against the linear closed loop | within 0.5 dB |
| Open loop 1 MHz above the carrier | output phase slope of 1e6 cycles/s within 1e-6 |
| Charge curve offset of ±0.85 fC | loop settles at the curve's zero within 0.05 ps |
| Band search with a range end that no band reaches, at either end | worst target at that end, negative margin where vctrl leaves the window |
| Worst phase margin with the odd band at code 3 or at code 7 | that band is reported |

Bad input is refused in every part: a phase sequence that is too short, not finite or not one-dimensional, a charge curve with one point, a repeated lag, a value that is not finite or the wrong sign, a tuning table with a missing band, one point, a falling band or a garbled row, block figures with a missing or garbled entry, and a filter netlist with a missing part or a part on the wrong scale or node.

The first plan's R1, C1 and R3 were not recorded, so the fourth row holds the model to a reconstruction. doc/notes/model-first-filter.md gives what the quoted figures establish.
