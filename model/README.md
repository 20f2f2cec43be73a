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

## 4. Verification

The tests in tests/test_model_loop.py, tests/test_model_design.py and tests/test_model_events.py run in about 10 s with `python3 -m pytest -q tests`. Their main results are given in this table.

| Check | Result |
|---|---|
| Phase step of 100 ps at lock, event-driven against linear, first 1 µs, N = 14 and 15 | within 1.8% of the step (limit 3%) |
| Static phase offset with up current 10% above down, reset delay 50 ps | 5.0 ps, divider early |
| Resistive filter, fc against Icp·Kvco·R/(2π·N) | within 0.01% |
| First plan's filter, reconstructed as 5.7 kΩ, 45 pF, 2.8 pF, 2 kΩ, 2 pF | 2.21 MHz, 50.9°, 40° at gain 1.41 with passives 1.2 |

The first plan's R1, C1 and R3 were not recorded, so the last row holds the model to a reconstruction. doc/notes/model-first-filter.md gives what the quoted figures establish.
