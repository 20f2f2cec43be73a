# Output buffer with a glitch-free enable

## 1. Design

fujor_outbuf keeps its tapered chain into 50 fF, and its third stage is now a NAND of stage2 (ck delayed by two inverters) and enable_gated. While enable_gated is low, Ngate_hold_p holds stage3 high and clk_out sits low. The enable NMOS is placed on top of the stack, so a disabled stage3 is cut off from the node that the clock NMOS toggles. ck still drives only the 1-fin input inverter, so its load and the ring's frequency are unchanged.

The enable en is asynchronous to ck. It passes two static master-slave flip-flops clocked on the rising edge of ck, and then a latch that is transparent while stage2 is low, whose output drives the NAND through a 4-fin inverter. The latch opens when stage2 falls and closes when it rises, while the flip-flops take their edge from a local clock two inverters later. enable_gated can therefore change only while stage2 is low, and every pulse on clk_out is a whole ck pulse. Every device is drawn in the schematic with the reason for its size, and no kit cell is used. The cell has 58 transistors, against 8 before.

The enable moves within the low phase with the margins below, from scratch transients of the cell alone with ck at the ring's fastest rate through 1 kΩ and two kit inverters and clk_out into 50 fF (schematic, pre-layout). The times are taken from the fall of stage2 to enable_gated crossing 90% (rising) or 10% (falling) of the supply, and from there to the next rise of stage2.

| Corner | ck | enable_gated rising | margin | enable_gated falling | margin |
|---|---|---|---|---|---|
| ss | 5.631 GHz | 45.0 ps | 37.4 ps | 55.0 ps | 27.5 ps |
| ff | 10.83 GHz | 24.3 ps | 18.8 ps | 29.4 ps | 13.7 ps |

## 2. Ports

The ports are listed in subcircuit order.

| Port | Direction | Function |
|---|---|---|
| in | in | ck from the ring |
| en | in | output enable from the logic (output_en), asynchronous, high to pass the clock |
| out | out | clk_out, into 50 fF |
| vdd, vss | inout | supply |

At the analog top fujor_pll the pin is out_en, placed next to clk_out in the port list.

## 3. Enable timing

A rising enable gives its first clk_out pulse two to three ck periods plus the chain's delay after its crossing at en (3.27 periods at most in the gate bench), and one period more when the first sampling edge falls inside the first flip-flop's aperture and takes the old level. After a falling enable the last pulse falls at most 3.5 periods plus the chain's delay later (about 0.4 of a period at the fastest rate). The gate bench allows 5 periods before it counts edges as made while disabled. An enable pulse or gap shorter than a period may be taken or missed, and it then adds or removes whole ck pulses only.

The enable acts on edges of ck. While the ring is stopped ck sits high and clk_out keeps the level of enable_gated, so the logic must drop output_en at least 5 ck periods before it stops the ring for clk_out to rest low. At power-up the flip-flops and the latch take any state, and up to three ck periods pass before the enable is in force. The decks start every node from 0 V or from their operating point and do not show this case.

## 4. Results

The gate bench (benches/gate.py) runs the cell with ck at the ring's fastest rate at each corner, f_high_ghz of the ring bench in the sign-off run of commit 940c553. The enable is driven through 1 kΩ and a kit inverter and is toggled 66 times: 24 long pulses with every edge at its own phase of ck, four blips shorter than the latency and four dips inside an enabled stretch. The phases of 29 rising and 29 falling edges come from seeded lists with one value in each of 29 equal slices of the period, and the other edges follow from the seeded widths of the blips and dips. The figures below come from `signoff sim` of the gate bench on the tree with this change (schematic, pre-layout). pulse_min_pct is the shortest high or low pulse on clk_out in percent of the period, where a runt counts as a pulse of no width, and the latencies are the longest measured ones in periods.

| Corner | ck | pulse_min_pct | disabled_edges | runts | enable latency | disable latency | CPU |
|---|---|---|---|---|---|---|---|
| tt | 7.64 GHz | 46.76% | 0 | 0 | 3.234 | 2.686 | 80.2 s |
| ss | 5.631 GHz | 44.71% | 0 | 0 | 3.266 | 2.686 | 91.5 s |
| ff | 10.83 GHz | 44.03% | 0 | 0 | 3.229 | 2.708 | 59.2 s |

The shortest pulses are set by the unchanged driver into 50 fF, not by the gate. At these rates clk_out never settles at the rail, so its pulses follow the duty of the chain (55.7% high at ff). The first pulse after an enable starts from a settled low level and is about 6% of a period shorter than the pulses after it at ss. Scratch runs of benches/gate.py with `--ghz` on the same netlist gave 42.46% at 12 GHz at ff, the ring with vctrl at the supply in the divider bench, and 43.12% at 6 GHz at ss, both with no edge while disabled.

The planted fault gate_sync_removed connects the gate to en directly. On a patched copy of the tree under build/work/gate the gate bench at tt gave pulse_min_pct 0, with 9 runts and a shortest whole pulse of 12.84% (schematic, pre-layout). It was not run at ss and ff.

The buffer and ring benches were run at tt before and after the change through `signoff sim` (schematic, pre-layout). The after run of the ring bench also holds the bench's own repair: vctrl is now driven through the present filter's R3 (2.9 kΩ times rscale) in place of the 16 kΩ of the first filter. The buffer's delay is taken from the 8th rising edge of ck to that of clk_out.

| Figure | Before | After |
|---|---|---|
| output duty at 4.0 GHz, tt | 50.357% | 51.399% |
| buffer delay, tt | 51.7 ps | 54.6 ps |
| f_low_ghz, tt | 1.819 | 1.8189 |
| f_high_ghz, tt | 7.6401 | 7.6423 |
| overlap_pct, tt | 81.476 | 81.492 |
| kvco_mhz_per_v, tt | 4705.8 | 4700.6 |
| power_3625_uw, tt | 148.53 | 148.54 |
| start_ps, tt | 105.55 | 105.89 |
| f_high_ghz, tt, wirescale 2 | 7.0263 | 7.0279 |
| overlap_pct, tt, wirescale 2 | 78.985 | 79.054 |

The buffer bench after the change gave 50.505% at ss and 51.606% at ff, and through `signoff sim --at` 51.46% at ss at -40 °C and 51.43% at ff at 125 °C and 0.665 V. `make crossings` was not run. The buffer's supply power at 4.0 GHz into 50 fF at tt is 115.6 µW, against 109.4 µW for the former cell, from scratch transients of the buffer bench's source and load (schematic, pre-layout).

## 5. Failures met

### 5.1 Operating point at -40 °C

Seen: the first drawing used tristate keepers in the flip-flops and the latch. A scratch copy of the gate deck started from its operating point at ff stopped with "Transient op failed, timestep too small" after gmin and source stepping failed, while the former cell found its operating point in the same deck. A copy without both flip-flops converged, and one without the second flip-flop alone did not.

Cause: not traced to one node. In the clock's DC state each tristate keeper holds a stack node between two off devices, the case that stops the PFD at -40 °C (note "PFD: no operating point at -40 °C").

Fix: each keeper is an inverter with a transmission gate, which leaves no stack node. The same scratch deck then found its operating point at tt, ss and ff, and so did 30 ps runs of the ring and top decks of the ten-cycle bench at ff. The gate bench starts every node from 0 V (uic), so that its first state does not rest on the operating point.

### 5.2 Gate sizing against the shortest pulse

Seen: a NAND with Ngate_clock_p at 10 fins and two 16-fin NMOS raised the output duty at 4.0 GHz by about 1% against the former chain. Sizes of 12 and 14 fins gave the former duty back (50.34% at tt, 48.90% at ss) but lowered the gate bench's shortest pulse at ss to 42.32%, because the first pulse after an enable is the short one there (scratch runs of the first drawing, schematic, pre-layout).

Cause: the driver into 50 fF sets pulses that are shorter at ss (first pulse) and at ff (low pulse), and the NAND's ratio moves one against the other.

Fix: 10 and 16 fins, which balance the two (44.71% at ss and 44.03% at ff) and keep the duty row at 50.5 to 51.6%.

### 5.3 Simulation time of the ring decks

Seen: the ring bench's deck at tt with single wire loads took 218.4 s of CPU against 139.4 s before, with the same 69,443 time points (both decks run one after the other with ngspice on one thread).

Cause: every deck that loads ck with fujor_outbuf now holds 140 transistors in place of 90, and the cost goes with the count of BSIM-CMG devices.

Fix: none. The synchroniser keeps its two flip-flops, and the extra time is carried by the ring, tracking, model, noise, divider, settling, ten-cycle and loop benches.
