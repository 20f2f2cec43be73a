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

`model.tracking` adds the trim. The ring's frequency at a trim code is the tuning table's frequency at mid-code times the ratio of a trim table, which holds the ring at one band over a few codes and two vctrl points and is linear between them. In lock the loop keeps the frequency, so a code gives the vctrl at which the band at that code reaches it. The trim steps up while vctrl is above the detector's upper threshold and down while it is below the lower one, and stops inside them or at an end of the code range. Stopping at the threshold that was crossed is the worst place that the detector's hysteresis allows. The tracking bench searches at one supply and temperature condition with the trim at mid-code, tracks there, and tracks again at another condition from that code.

## 6. Model bench

benches/model.py is the command bench `model`. At its corner it calls `measure()` of benches/blocks.py for the block figures, reads R1, C1, C2, R3 and C3 from the fujor_filter subcircuit of the corner's netlist, and scales them by the corner's rscale and cscale. The ring input and the wire load at vctrl are added to C3 unscaled. With `--figures FILE` it reads a block figures file instead, for work on the model alone, and then prints no jitter figure because the file holds no noise figures.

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
| jitter_ps | estimate of section 7, at tt only, with its parts jitter_ring_ps, jitter_pump_ps, jitter_pfd_ps (static noise and edges), jitter_buffer_ps, jitter_filter_ps and jitter_quantization_ps |

## 7. Phase noise and jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter figure is an estimate from simulated sensitivities and device noise. At tt the model bench asks `measure()` for the noise figures as well (benches/noise.py), and model/noise.py turns them into the output phase noise of the closed loop at L = 14, K = 3, dithered, at the band and vctrl that the search gives there. The phase noise of each source and the total go to phase_noise.txt in the run folder, and tools/plot_phase_noise.py draws them.

### 7.1 Ring sensitivity

fujor_ring runs with the loads of the ring bench (output buffer into 50 fF, the first divider cell, route capacitance) and vctrl through R3 with C3. Its netlist is copied as fujor_ring_probe with the three stage nodes as extra ports, so that each node can take a current source. After a lead-in of 3 ns, 36 kicks of 0.125 fC (triangles 2 ps wide at the base) fall on the stage nodes, 12 phases of the cycle on each node, one kick every three cycles. Their sign alternates along each node's sweep, so the phase drift that they add up to stays within about one shift (doc/notes/noise-kick-drift.md). A run with sources of zero charge gives the reference edges with the same time-step breaks. The shift of a kick is the step in the delay of the later ck edges against that run, averaged over the edges after one settling edge, and its phase is read on the kicked run's own edges. The runs use trap with a 2 ps step cap. In a scratch comparison of kicks of 0.5 fC, a 1 ps cap moved the first five shifts by 0.6% or less.

A third run with doubled kicks checks linearity. Both sensitivities per unit charge are interpolated onto the planned phases, and the bench prints their largest difference in percent of the largest value (kick_linearity_pct) and the ratio of their rms values (kick_rms_ratio).

The shift per unit charge h_k(x) of node k at phase x is the measured quantity. The normalised function is Γ_k(x) = h_k(x)·q_max,k with q_max = C·swing, where C is the node capacitance from the imaginary part of the held node's current at 1 GHz, averaged over the bias points of section 7.2, and the swing is the node's peak-to-peak voltage in the unkicked run. Γ_rms and Γ_dc are printed as means over the three nodes. They are reported only, since the phase noise is computed from h directly.

### 7.2 Device noise

At each of the 12 phases the stage voltages of the unkicked run are held by voltage sources, and the held current of each node is read through a current-controlled source of 1 V/A. The enable and band pins are driven through 1 kΩ from DC, so no kit cell adds its own noise, and vctrl is held. .noise runs on the sparse solver, because KLU gives wrong noise figures, once from 10 kHz to 100 MHz at one point a decade and once at the first six harmonics of the carrier. Each device of fujor_ring and fujor_bias gives its white and flicker (_1overf) densities into each node.

The pump figures come from fujor_pfd, fujor_pump and fujor_bias with vcp held at vmid, with ref, div and hold through 1 kΩ and kit inverters, in three PFD states: up and dn (operating points from the latch runs of the block measurement) and idle (from a run that releases hold with no edge). The devices are summed in two groups, the PFD and the pump with its bias. The filter is left off the held vcp, because its resistors' noise would flow into the held node, and it is a source of its own in section 7.4. The reference inverter is solved at its trip point with the PFD input as its load. Its own white noise at the output is integrated from 1 kHz to 1 THz, and its slope is that of its rising output edge for a 20 ps input edge through 1 kΩ.

### 7.3 PFD edges

The devices of fujor_pfd also move the edges of up and dn. The pump turns the difference of the two pulse widths into charge, as it would a reference edge error, so that difference is the timing noise that the loop sees. Each flip-flop reaches the pump in two stages on each edge. The inverted output (upb, dnb) is pulled down by the clocked stack against its keeper, or up by the reset device, and the output inverter follows. The stages of the up side are listed below, and the dn side is the same with div, dnb, dn, dm and dk.

| Stage | Swept input | Output and level | Free nodes |
|---|---|---|---|
| set | ref | upb falling, through the trip of the output inverter | upb, um, uk |
| rise | upb | up rising, through vdd/2 | up |
| reset | rsb | upb rising, through the trip of the output inverter | upb, um, uk |
| fall | upb | up falling, through vdd/2 | up |

The noise is computed by the trip-point method, stage by stage, as for the reference inverter. An edge run of three reference cycles (benches/noise/pfd_edges.sp) drives ref and div together through 1 kΩ and kit inverters, with fujor_pump and fujor_bias as load and vcp held at vmid, and records every node of fujor_pfd. At the instant at which a stage output crosses its level in the last cycle, every other node of fujor_pfd is held at its value in that run (benches/noise/pfd_trip.sp). The stage input is swept in DC to find the trip, and .noise at the trip gives the voltage noise of the output, white integrated from 1 kHz to 1 THz and flicker at the noise frequencies. Dividing by the slope of the output in the edge run gives the timing noise of the stage. Holding the other nodes opens the keeper loop and keeps the precharged node (ux, dx) at its value during the edge, so each stage has one DC solution. Each operating point is checked to lie within 5% of the supply of its level.

The kick method of the ring was not used here. A reference cycle of the PFD with the pump as load costs 0.4 to 1 s of CPU, and every kick needs a cycle of its own, because a kick on either flip-flop moves the reset and both falling edges. A map of the internal nodes at a few ps apart over the 80 ps edge window needs several hundred cycles, against 17 short runs for the trip-point method (doc/notes/noise-pfd-kick-cost.md).

The white noise of the eight stages adds in power. Flicker is slow against the 45 ps from the set to the reset, so the four stages of one side are added in amplitude, which bounds it from above, and the two sides in power. The result is a white variance σ_e² per reference cycle and a flicker density S_e(f) of the pulse-width difference.

The edge figures come from the model bench at tt (`signoff sim` of the model bench on the working tree's schematic netlists, pre-layout, vmid 0.3322 V). They are estimates. The phase noise of the edges alone was computed on the loop of the typical block figures in tests/cases (band 11, N = 14.012), where the edges give 0.093 ps as the bench's jitter_pfd_ps does. The figures of the run are given in this table.

| Figure | Value |
|---|---|
| Timing noise per stage, white (up set, rise, reset, fall) | 146, 143, 178, 129 fs |
| Timing noise per stage, white (dn set, rise, reset, fall) | 132, 159, 179, 96 fs |
| σ_e, white, per reference cycle | 417 fs |
| S_e at 10 kHz and 1 MHz | 2.54e-32 and 2.54e-34 s²/Hz |
| L(f) of the edges at 10 kHz, 100 kHz, 1 MHz, 10 MHz, 100 MHz | -111.9, -120.1, -122.6, -137.2, -179.2 dBc/Hz |
| Jitter of the edges | 0.093 ps, of which 0.084 ps white |
| CPU of the edge measurement, rerun alone on the same netlists | 26 s |

The trip-point method is coarse for these nodes. The output noise at each trip falls to half its white level between 1.6 and 6.3 GHz, so it stays correlated for 25 to 100 ps, while the output passes its trip in 7 to 20 ps. The integral over all frequencies therefore overstates the white part, roughly by the ratio of the two times, and the rise and fall of one output are not fully independent as the sum assumes. The estimate leaves some effects out. The edges are measured at zero lag, while in the K = 3 spur run the divider edge moves over -0.54 to +0.59 ns. The reset gate from up and dn to rsb and the inverter that makes rsi move both falling edges together, so their noise reaches vcp only through the difference of the up and down currents and is left out. The timing noise of the pump's own switches is not included.

### 7.4 Equations

One device is one noise process, so its sensitivity sums over the nodes it reaches, g(x, f) = Σ_k h_k(x)·√(w_k(x, f)) for a density w_k. With c_n the Fourier coefficients of g over the cycle, the free-running ring gives

    S_ring(f) = (c_0,white(f)² + c_0,flicker(f)² + 2·Σ_n |c_n(n·f0)|²) / (2π·f)²

in rad²/Hz, one-sided. Noise near the offset comes in through the mean of g and noise near each harmonic through that harmonic, and for white noise the sum is the mean of g² over the cycle. Densities between the simulated frequencies are interpolated in log-log.

The output phase noise of each source is given in this table, where G is the open-loop gain and CL = N·G/(1+G) of model/loop.py, Icp the mean pump current and d the fraction of the reference period in which the pump conducts.

| Source | Output phase noise S(f) in rad²/Hz |
|---|---|
| ring | \|1/(1+G)\|² · S_ring(f) |
| pump and its bias, PFD static noise | \|CL\|² · (2π)² · S_i(f) / Icp², with S_i = d·W_on + (1−d)·W_idle + d²·V_on + (1−d)²·V_idle |
| PFD edges | \|CL\|² · (2π·fref)² · (2σ_e²/fref + S_e(f)) |
| reference inverter | \|CL\|² · (2π·fref)² · (2σ²/fref + V(f)) / slope² |
| loop filter | \|1/(1+G)\|² · (Kvco/f)² · Σ 4kT/R·\|Z_R(f)\|², R1 and R3 to vctrl |
| modulator | Hann periodogram of the output phase of the K = 3 spur run |

W and V are white and flicker current densities. The on state is the up and dn states added less the idle state, since both sources conduct for the reset pulse. White noise is averaged over the cycle, while switched flicker folds down by the mean of the switching, hence d². The bench takes d = (reset delay + widest |lag| of the K = 3 spur run)·fref, an upper bound. The jitter is

    jitter = √(∫ S(f) df) / (2π·f0)

from 10 kHz to 100 MHz at the carrier f0 of the kick runs, and L(f) = S(f)/2.

The estimate leaves out some effects. Each bias point is quasi-static, so the internal nodes of a stage settle in DC. Noise of different devices is taken as uncorrelated. The PFD edges follow section 7.3. The reference source itself and its 1 kΩ are not counted.

### 7.5 Result

The figures below come from the model bench at tt in the sign-off run of the project's README (schematic netlists, pre-layout). They are estimates from the model, fed by the sensitivities and .noise that the same run simulated. The whole bench took 511 s of CPU.

| Figure | Value |
|---|---|
| Band, vctrl and carrier of the kick runs | 11, 0.3348 V, 3.5031 GHz |
| Kick charge, largest shift of the doubled kicks | 0.125 fC, 89.5 mrad |
| Linearity of the doubled kicks, rms ratio | 4.67%, 1.0032 |
| q_max, Γ_rms, Γ_dc (means over the three nodes) | 8.46 fC, 1.610, 0.726 |
| Pump on-time fraction | 0.158 |
| L(f) at 1 MHz, total | -78.6 dBc/Hz |
| jitter_ring_ps | 15.03 |
| jitter_pump_ps (pump and its bias) | 1.22 |
| jitter_quantization_ps | 1.10 |
| jitter_filter_ps | 0.96 |
| jitter_buffer_ps | 0.02 |
| jitter_pfd_ps | 0.003 |
| jitter_ps | 15.15, against at most 20 |

The ring's bias line sets the figure. A first run with the bias core at 10 µA gave 27.50 ps, and doc/notes/noise-ring-bias-line.md gives the split by device and the widening of the bias that brought it down. doc/plots/phase_noise_tt.png shows each source and the total from the sign-off run.

### 7.6 Tracking steps

Each step of the trim moves the ring by the measured step s (a fraction of the frequency) through the fixed branch's filter, a first-order lag of τ = Rfilter·Cfilter (model/tracking.py). In lock the loop takes such a step as a frequency step at the oscillator, so its phase error at the PFD follows from the closed loop of section 1 with one more state for the lag. A train of steps, one every M reference cycles, is periodic once the mean slope of a one-way train is taken out. Its n-th line lies at n/P for a period P of the pattern, and its output phase is

    Φ_n = 2π · X_n / (j2π·f_n) · 1/(1 + j2π·f_n·τ) · 1/(1 + G(f_n))

where X_n is the line of the step train's frequency. The lines from 10 kHz to 100 MHz give the variance, which enters the total in the root sum of squares as its own source. The model bench measures s on the ring at the noise band and vctrl from mid-code to one code up with hold asserted, and reads τ from the netlist at the corner. M comes from the tracker's FAST_INTERVAL and SLOW_INTERVAL parameters. Two patterns are computed at each rate: one way (ramp), as when the tracker follows a drift at its fast rate, and back and forth (alternate). Only the first enters the total, because the tracker cannot reverse at its fast rate. A reversal needs vctrl to cross from one threshold of the window detector to the other, about 70 steps away. The lines were checked against the same train built in time from the step response (tests/test_model_tracking.py).

The model bench at tt on the working tree's schematics, while fujor_ring and fujor_trim were still being drawn (`signoff sim`, pre-layout, an estimate), measured a step of 0.4229% through 2.0 µs at band 15 and 0.3211 V, and gave the figures of this table with a fast interval of 1280 and a slow one of 4096 cycles. The bench took 778.6 s of CPU, of which the trim run took 17.5 s.

| Figure | Value (ps) |
|---|---|
| jitter_tracking_fast_ramp_ps, in the total | 8.914 |
| jitter_tracking_slow_ramp_ps | 7.552 |
| jitter_tracking_fast_alternate_ps | 14.491 |
| jitter_tracking_slow_alternate_ps | 8.849 |
| jitter_ring_ps | 9.198 |
| jitter_ps | 13.032, against at most 20 |

The note "Tracking steps take most of the jitter budget" gives the cause and the choices that would shrink the term.

## 8. Results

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

## 9. Verification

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
| Cosine sensitivity with one white source, integrated jitter against its closed form (tests/test_noise.py) | within 5%, and √3 times that for three nodes |
| Flicker through a sensitivity with a mean of A/2, and one device on two nodes of opposite sensitivity | (A/2)²·K/f within 0.1%, and full cancellation |
| White and flicker of one device equal at 1 MHz | twice one of them (added in power) |
| Pump current and reference inverter far inside the loop | N·2π·i/Icp and N·2π·fref·t within 2% |
| Loop filter noise at vctrl over all frequencies | kT/C3 within 5% |
| Phase tone of 0.01 rad in the periodogram, white phase sequence | 5e-5 rad² within 2%, 2σ²/rate within 3% |
| Kicked edges built with known shifts of both signs | each shift read back within 1e-9 rad, earlier edges read as a positive shift |
| PFD edge: a ramp of 40 µA into 1.2 fF kicked by 0.03 fC (tests/test_noise_pfd.py) | edge moved by q/I within 0.1%, equal to the timing noise of a voltage q/C at the trip |
| PFD stages: eight equal stages, and one side with a stage nine times larger | white 8 times one stage, flicker 32 times (amplitude within a side), and the unequal case in both sums |
| PFD edge noise far inside the loop | N²·(2π·fref)²·2σ²/fref within 1e-6 of the closed-loop gain used |

The PFD edge parts refuse a missing or cut edge run, a garbled row, a sweep that does not cross its level exactly once, a detector without the expected ports or nodes, a missing stage, and a negative or non-finite noise or slope. The noise parts refuse a sensitivity with under four kicks or a repeated phase, noise on no point of the grid, a density that is negative or of the wrong length, a missing pump state, a record too short for 10 kHz, a noise run at other frequencies, a garbled or cut raw file, and a kick that moves an edge by over a quarter period. Bad input is refused in every part: a phase sequence that is too short, not finite or not one-dimensional, a charge curve with one point, a repeated lag, a value that is not finite or the wrong sign, a tuning table with a missing band, one point, a falling band or a garbled row, block figures with a missing or garbled entry, and a filter netlist with a missing part or a part on the wrong scale or node.

The first plan's R1, C1 and R3 were not recorded, so the fourth row holds the model to a reconstruction. doc/notes/model-first-filter.md gives what the quoted figures establish.
