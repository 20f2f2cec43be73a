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
| fujor_pump | xschem/fujor_pump.sch | current-steering pump, idle node held by a buffer, hold drives vcp to vmid |
| fujor_filter | xschem/fujor_filter.sch | R1-C1 with C2 at vcp, R3-C3 to vctrl |
| fujor_ring | xschem/fujor_ring.sch | three current-starved stages with a 5-bit bank and a level restorer |
| fujor_div23 | xschem/fujor_div23.sch | TSPC 2/3 cell |
| fujor_bias | xschem/fujor_bias.sch | beta multiplier with start-up, pump and ring currents, vmid |
| fujor_outbuf | xschem/fujor_outbuf.sch | tapered inverter chain into 50 fF |
| fujor_divider | spice/fujor_divider.sp | four 2/3 cells, moduli 8 to 31, logic clock mclk |
| fujor_pll | spice/fujor_pll.sp | analog top |
| fujor_mash, fujor_lfsr | rtl/ | modulator in SystemVerilog |

## 2. Results

The table gives each row of the specification that has a bench, with its limit, the worst value over the corners run, the corner of that value and its status. Every figure comes from the schematic (pre-layout) through `signoff sim` of the named bench at tt, ss and ff. Rows not yet built or not met are in signoff/pending with their reasons, which CI prints.

| Row | Limit | Worst value | Corner | Status | Run |
|---|---|---|---|---|---|
| ring_low | at most 3.2 GHz | 2.838 GHz | ff | met | ring bench |
| ring_high | at least 4.0 GHz | 4.224 GHz | ss | met | ring bench |
| ring_overlap | at least 20% | 47.5% | ss | met | ring bench |
| divider_margin | at least 0% | 101.0% | ff | met | divider bench |
| divider_sequence (own row) | 0 cycles | 0 | every corner | met | divider bench |
| bias_startup | 1 | 1 | every corner | met | bias bench |
| pump_mismatch | at most 3% | 0.216% | ss | met | pump bench |
| pump_mismatch_seeds | at most 3% | 1.342% | ff | met | pump bench, 16 fixed seeds |
| hold_error | at most 5 mV | 0.340 mV | tt | met | pump bench |
| lock_tt | 1 | 1 | tt | met | loop bench, whole loop on transistors |
| output_duty (stretch) | 45 to 55% | 48.99% | ss | met | buffer bench |
| ring_high_wire2 (stretch) | at least 4.0 GHz | 3.887 GHz | ss | missed | ring bench, wirescale = 2 |

The model rows (phase margin, bandwidth, spurs, jitter, lock time, window margin), the settling and ten-cycle runs, the logic's bench, reset test and flow, and the agreement of model and transistors are not built yet and stand in signoff/pending.

The loop was designed with the loop model from the measured block figures at tt: Icp 42.6 uA (pump bench) and Kvco 1995 MHz/V (ring bench) give R1 2.7 k, C1 110 p, C2 2.8 p, R3 7.4 k and C3 0.49 p, with fc 2.47 MHz and 65.0 degrees at tt and a worst margin of 56.3 degrees over the loop-gain and passive spread (model, linear loop).

The loop bench runs the whole loop on transistors at tt, at L = 14 and K = 128 with dither, with the modulator co-simulated in Icarus and its word passed through kit inverters into the divider. It starts at the preset band code and control voltage with the first reference edge 121 ps ahead of the first divider edge and runs for 320 ns at a 4 ps step cap. In the last 40 reference cycles the widest PFD pulse was 634 ps and the mean divider error -182 ps, every one of 77 divider cycles held the modulus that was asked for, and no cycle slipped (signoff sim of the loop bench, schematic). The run took 14.2 CPU-minutes on one core. doc/plots/lock_tt.png shows its lock transient, and doc/plots/tuning_tt.png the ring's tuning curves at tt.

A 2 ps step cap was compared with 4 ps only on a 24 ns run of the deck with an earlier divider cell, where every divider edge came within 2 ps of the other run's. The comparison of the two caps on the step response, which the plan asks for before the cap is relaxed, has not been run and is listed in signoff/pending.

## 3. Use

Two commands run the project from a clone. The first builds the netlists and the co-simulation, runs the sign-off and prints its table of rows. The second runs the project's own tests and then the same sign-off, and is the command that CI runs.

```
make signoff
make test
```

The sign-off tool `signoff` must be installed (it is not part of this repository). Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stay open in signoff/pending the verdict is SIGNOFF OPEN.

The tools needed are ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under PDK_ROOT, xschem, Icarus Verilog 13, Yosys with read_slang, GNU make and Python 3 with the packages in requirements.txt. .ci/run installs the packages.

Longer runs are make targets whose results are recorded, not sign-off figures.

| Target | Run |
|---|---|
| make staged-loop | the loop deck with behavioural PFD, pump and ring, swapped for transistors one at a time (doc/runs/staged_loop.md) |
| make rtl-test | modulator tests in Icarus and the bit-exact Python copy |
| make cosim-check | the co-simulated modulator against its Python copy |

## 4. Documents

Design notes, each with a failure seen, its cause and its fix, are in doc/notes/. The review of the plan is doc/design_review.rst. Open rows, parts not yet built and listed misses are in signoff/pending, which CI prints.
