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

RESULTS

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
