# FUJOR fractional-N clock synthesiser

## 1. Description

FUJOR multiplies a 250 MHz reference to an output clock of 3.2 to 4.0 GHz for the general clock generator of a system on chip. It is built on ASAP7 FinFETs for a supply of 0.7 V ±5% and a temperature of -40 to 125 °C. The output frequency is F = (L + K/256)·Fref, a ratio of 12.8 to 16.0 in steps of Fref/256 (0.977 MHz).

The loop is a type-II charge-pump PLL. A tristate PFD drives a current-steering charge pump into a passive filter, and the filter tunes a three-stage current-starved ring oscillator. A 5-bit capacitor bank sets the band, so the control voltage only trims within a band. The ring clocks a divider of four TSPC 2/3 cells, whose output closes the loop at the PFD. An 8-bit MASH 1-1-1 modulator swings the divider modulus over L-3 to L+4. An 8-bit LFSR replaces the carry-in of the modulator's second stage. This dither breaks the periodicity that dither at the last stage leaves, and its error is shaped to first order, so the mean ratio is kept.

The design is pre-layout on the kit's predictive models. Every analog figure in this datasheet comes from the schematics or from the loop model, and none comes from an extracted layout. The figures of the logic come from its RTL.

The loop and its control are shown below.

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

The blocks are listed in the following table.

| Block | Source | Function |
|---|---|---|
| fujor_pfd | xschem/fujor_pfd.sch | tristate PFD with its own flip-flops and a reset delay, held in reset by hold |
| fujor_pump | xschem/fujor_pump.sch | current-steering pump whose idle node a unity-gain buffer holds at vcp, and which drives vcp to vmid from either rail under hold |
| fujor_filter | xschem/fujor_filter.sch | R1 (1.1 kΩ) in series with C1 (270 pF), C2 (7.2 pF) at vcp, and R3 (2.9 kΩ) with C3 (1.3 pF) to vctrl |
| fujor_ring | xschem/fujor_ring.sch | three current-starved stages, a 5-bit bank on every stage and a level restorer to a full-swing ck, starved by a fixed branch behind an RC filter and an unfiltered control branch |
| fujor_trim | xschem/fujor_trim.sch | 7-bit current DAC into the ring's fixed branch, 64 at mid-code |
| fujor_window | xschem/fujor_window.sch | two continuous-time comparators on vctrl with thresholds about 0.23 and 0.41 V |
| fujor_div23 | xschem/fujor_div23.sch | TSPC 2/3 cell |
| fujor_divider | spice/fujor_divider.sp | four 2/3 cells with range extension, moduli 8 to 31, logic clock mclk |
| fujor_bias | xschem/fujor_bias.sch | beta multiplier with start-up, giving the pump, ring, trim and window currents and vmid |
| fujor_outbuf | xschem/fujor_outbuf.sch | tapered inverter chain into 50 fF with a glitch-free enable synchronised to ck |
| fujor_pll | spice/fujor_pll.sp | analog top |
| fujor_logic | rtl/ | registers, start-up sequencer with band search and lock detection, edge counter, modulator and clock-domain crossings |

The filter values were designed with the loop model for a loop bandwidth of 2.5 MHz at 3.625 GHz (L = 14, K = 128) at tt. Resistors and capacitors are ideal elements that spread by ±20% over the corners. Every local net of a leaf carries an estimated wire load of 0.15 fF.

## 2. Pins

### 2.1 Analog top

The pins of fujor_pll are given in this table, in the order of its subcircuit line. Logic levels are 0 V and vdd.

| Pin | Direction | Level | Function |
|---|---|---|---|
| ref | in | logic | 250 MHz reference, rising edge |
| hold | in | logic | high holds the PFD in reset, drives vcp to vmid through the pump's buffer and bypasses the filter of the ring's fixed branch |
| bias_en | in | logic | enables the bias, which starts on its own |
| ring_en | in | logic | enables the ring, held in a fixed state while low; asserted after bias_en |
| band0 to band4 | in | logic | band code, band0 the LSB, code 0 the fastest band |
| p0 to p4 | in | logic | divider modulus, 8 to 31, p0 the LSB |
| div | out | logic | divider output, high for one ring period a cycle, also fed to the PFD |
| mclk | out | logic | logic clock of the modulator, once a divider cycle about 2.8 ring periods before div rises |
| out_en | in | logic | output enable, asynchronous to ck, high to pass the clock to clk_out |
| clk_out | out | logic | output clock, 3.2 to 4.0 GHz into 50 fF, low while disabled |
| vcp | analog | 0.2 to 0.45 V in lock | pump output at R1 and C2, brought out for probing and left unloaded |
| vctrl | analog | 0.2 to 0.45 V in lock | ring control voltage at C3, brought out for probing and left unloaded |
| vdd | supply | 0.70 V ±5% | supply |
| vss | supply | 0 V | ground |
| hi | out | logic | window detector, high while vctrl is above the upper threshold |
| lo | out | logic | window detector, high while vctrl is below the lower threshold |
| trim0 to trim6 | in | logic | trim code of the ring's fixed branch, trim0 the LSB, 64 at mid-code |

The modulus word must follow the divider's timing. p0 to p4 may change from the rising edge of mclk until two ring periods later (500 ps at 4.0 GHz) and must then hold until the next rising edge of mclk. A word loaded after an mclk edge sets the length of the cycle that begins at the next rising edge of div. mclk may be loaded by one kit buffer input at most. p4 supplies the header devices of the last divider cell, so it must come from a driven logic output and never from a tie through a resistor. out_en passes two flip-flops and a latch clocked by ck inside fujor_outbuf, so it may change at any time, and clk_out starts or stops on a whole ck pulse within five ck periods (section 5.4).

### 2.2 Logic

The ports of fujor_logic are given in the following table.

| Port | Direction | Width | Domain | Function |
|---|---|---|---|---|
| ref_clk | in | 1 | | 250 MHz reference |
| div_clk | in | 1 | | logic clock from the divider (mclk) |
| rst_n | in | 1 | asynchronous | reset, active low |
| reg_write | in | 1 | ref | write strobe, one reference cycle |
| reg_address | in | 4 | ref | register address |
| reg_data_in | in | 8 | ref | write data |
| reg_data_out | out | 8 | ref | read data of reg_address, combinational |
| hi | in | 1 | asynchronous | vctrl above the window detector's upper threshold, from fujor_window |
| lo | in | 1 | asynchronous | vctrl below the window detector's lower threshold, from fujor_window |
| bias_en | out | 1 | ref | bias enable |
| ring_en | out | 1 | ref | ring enable |
| hold | out | 1 | ref | PFD reset and vcp held at vmid |
| band | out | 5 | ref | band code in use, 0 fastest |
| modulus | out | 5 | div | divider word, 8 during the band search and the modulator output in closed loop |
| trim | out | 7 | ref | trim code of fujor_trim (trim0 to trim6), 64 at mid-code |
| locked | out | 1 | ref | lock declared |
| loss_of_lock | out | 1 | ref | sticky loss of lock |
| cal_fail | out | 1 | ref | calibration failed |
| searching | out | 1 | ref | band search running |
| output_en | out | 1 | ref | output enable, drives out_en |

Every output except reg_data_out and modulus comes straight from a flip-flop. modulus is a multiplexer between the search word and the modulator register, with its select and both inputs in the div domain. hi and lo each pass a two-stage synchroniser on ref_clk, because the comparators of fujor_window are never clocked. hold also drives the hold pin of fujor_ring, which bypasses the resistor of the fixed branch's filter while it is asserted.

### 2.3 Connection

div_clk is taken from mclk and not from div, because the modulus window opens at the mclk edge. modulus drives p0 to p4, band drives band0 to band4 and output_en drives out_en. In the transistor benches the modulus bits reach the divider through 1 kΩ and kit inverters, and the reference comes through 1 kΩ and a kit inverter.

hi and lo of fujor_pll drive the inputs of the same names, and trim drives trim0 to trim6. bias_en and ring_en of fujor_logic drive the pins of the same names, so the ring starts 200 ns after the bias. The transistor benches start near lock with both enables tied to one source, and run the modulator alone in co-simulation. fujor_logic has run only around the model's plant, so the logic and the transistor top have not been simulated together.

## 3. Registers

The registers of fujor_logic are listed in this table. They are written and read in the reference domain.

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | ratio_integer | [4:0] L | rw | 14 |
| 1 | ratio_fraction | [7:0] K | rw | 128 |
| 2 | control | [0] dither_en, [1] band_override_en, [7] apply (reads 0) | rw | 0x01 |
| 3 | band_override | [4:0] band used when band_override_en is in force | rw | 0 |
| 4 | status | [0] locked, [1] loss_of_lock, [2] cal_fail, [3] searching, [4] ratio_error, [5] output_en, [6] trim_at_end | r, bits 1 and 6 write 1 to clear | 0 |
| 5 | band_in_use | [4:0] band code driven to the ring | r | 31 |
| 6 | output_control | [0] force_on, [1] force_off | rw | 0 |
| 7 | tracking | [0] tracking_en, [1] trim_override_en | rw | 0x01 |
| 8 | trim_override | [6:0] trim code used when trim_override_en is set | rw | 64 |
| 9 | trim_in_use | [6:0] trim code driven to fujor_trim | r | 64 |
| 10 to 15 | | | r | 0 |

Writes to addresses 0 to 3 are staged and read back at once, and only an apply puts them in force. An apply is a write to the control register with bit 7 set. It checks the staged 256·L + K against 3277 to 4096, which is the ratio range of 12.8 to 16.0 rounded inwards (12 + 205/256 is accepted and 12 + 204/256 refused). An accepted apply puts L, K, dither_en, band_override_en and the override band in force in one cycle and clears ratio_error. dither_en and band_override_en are taken from the data of the apply write itself, so one write of 0x83 applies both. A refused apply sets ratio_error and changes nothing else.

Writes to addresses 6, 7 and 8 are not staged and act on the next reference edge, without an apply and without a new search. loss_of_lock is cleared by writing 1 to status bit 1 and trim_at_end by writing 1 to bit 6. An event in the same cycle as that write leaves its bit set. The registers leave reset just after the second reference edge after rst_n rises, so a write sampled on either of those edges is lost.

Tracking is enabled from reset, so that the trim follows drift without a host. It acts only in lock, with tracking_en set and trim_override_en clear. A step is taken when hi or lo alone has been held for 256 reference cycles without a break. hi raises the code by one, which sinks more current from the ring's fixed branch and speeds the ring, and lo lowers it. The first step comes at least 4096 cycles (16.4 µs) after lock, and the first four steps of one flag are 4096 cycles apart. If the same flag is still held after those four, vctrl is taken to have started past the guard band between the detector's threshold and the edge of the control window, and further steps come every 1280 cycles (5.1 µs). The shorter interval is the time that a step takes to reach the ring through the fixed branch's filter (2.5 time constants of its 2 µs design value), so each step lands before the next is decided. Four steps of 0.42% (the trim bench at tt, schematic) move vctrl by about 11 mV at the ring's gain of 5.6 GHz/V (the ring bench at tt, schematic), more than the detector's 5 mV of hysteresis, so a slow drift that has just crossed a threshold is brought back before the rate rises. A break of the flag, a lapse of lock or a write that stops tracking returns to the slow interval.

A step that would take the code below 0 or above 127 is not taken, and trim_at_end is set instead. While hold is asserted (start-up, every search and FAILED) the code is 64, so that an apply, a loss of lock and integer mode restart the search at mid-code. The code follows hold one reference cycle later, when the filter is already bypassed. An override puts trim_override in force at once, in any state, and also loads it into the tracking code, so that tracking resumes from it without a jump when the override is released.

## 4. Operating modes

The modulator has three modes, set by K and dither_en as given in this table. The reset setting is the dithered mode at L = 14, K = 128 (3.625 GHz).

| Mode | Setting | Modulator | Divider modulus |
|---|---|---|---|
| integer | K = 0 | accumulators and differentiators cleared, LFSR held | L on every edge |
| fractional, undithered | K ≠ 0, dither_en = 0 | MASH 1-1-1, periodic sequence | L-3 to L+4, mean L + K/256 |
| fractional, dithered | K ≠ 0, dither_en = 1 | MASH 1-1-1 with the LFSR bit as carry-in of the second stage | L-3 to L+4, mean L + K/256 |

The modulator output is y = c1 + (1 - z^-1)·c2 + (1 - z^-1)²·c3, where c1 to c3 are the carries of the three 8-bit accumulators, and the registered modulus is L + y. Over the accepted ratios the modulus stays within 9 to 19, since L = 16 is accepted only with K = 0. The ratio check admits integer mode for L = 13 to 16 (3.25, 3.5, 3.75 and 4.0 GHz), because 12 + 0/256 lies below 12.8.

The undithered modulator repeats its sequence after a few cycles (every 4 cycles at K = 128), so its quantization error falls on lines at multiples of the fractional offset. The fractional spur row of the specification is held with the dither on. The LFSR uses x^8 + x^6 + x^5 + x^4 + 1 from seed 0x01. With its bit at the second stage the dithered modulator returns to its starting state after 65,280 cycles at K = 128 and 130,560 cycles at K = 1, 3 and 255 (state search on model/mash.py, the bit-exact copy of the RTL, in tests/test_mash_model.py). At the 250 MHz divider rate this places any residual lines 3.83 kHz apart at most, below the 10 kHz lower edge of the spur row. The technique follows Gonzalez-Diaz, Garcia-Andrade, Espinosa and Maloberti, "Optimized reduction of spur tones in fractional frequency synthesizers", Analog Integrated Circuits and Signal Processing, 2010, Section 2.

The modulator and the LFSR are reset to modulus 14 and seed 0x01, so the divider has a legal word before its first edge. New values of L, K and dither_en reach the modulator together on one divider edge through a handshake from the reference domain.

## 5. Start-up and calibration

### 5.1 Sequence

The sequencer runs on the reference clock, because the divider has no clock until the ring is running. Its steps from reset are given in this table, counted in reference cycles of 4 ns.

| Step | Duration | hold | modulus | Action |
|---|---|---|---|---|
| bias start | 50 cycles (200 ns) | 1 | 8 | bias_en rises on the first reference edge after reset is released |
| ring start | 25 cycles (100 ns) | 1 | 8 | ring_en rises, ring starts in band 31, the slowest |
| band search | 7 trials of 72 cycles (2.016 µs) | 1 | 8 | binary search from band 16 by counting divider edges |
| release | at least 8 cycles (32 ns) | 1 | modulator | modulus returns to the modulator, ratio transfer completes |
| acquisition | windows of 64 cycles | 0 | modulator | PFD released, lock windows counted |
| lock | | 0 | modulator | locked set |

Each search trial sets a band, waits 8 cycles and counts divider edges over a window of 64 reference cycles at modulus 8, with vcp held at vmid. The pump's hold buffer brings vcp to within 5 mV of vmid before the first count from either rail, so a search that follows a railed control voltage counts at vmid (row hold_rail). A trial compares the count times 32 with 256·L + K. A count above the target means the band is too fast, so its bit is kept set. Five binary steps from code 16 give a code. The sixth trial counts that code again and the seventh counts its neighbour on the target's side, and the band with the smaller error is kept (the first code on a tie). When the code is 0 and counts slow, or 31 and counts fast, there is no neighbour and the search ends after six trials (432 cycles, 1.728 µs). One count is 31.25 MHz at the output, so the kept band lies within half a band step and one count of the target.

The edge counter in the divider domain runs freely. The reference domain reads its Gray-coded copy at the start and the end of a window and takes the difference, so a window reads within one count of the true rate.

After the search, hold stays asserted for at least 8 cycles and until the last ratio transfer has completed (at most 64 cycles), and then falls. From reset the shortest path to lock is therefore about 3.4 µs. The measured lock times are given in section 5.3.

With band_override_en in force the trials are skipped, the override band is set at once, and searching stays low.

### 5.2 Lock detection and failure

The divider edge count and a toggle copy of the divider output are both sampled first on the falling edge of the reference. In lock the divider edge lies within 0.56 ns of the reference rising edge, so both are read about 1.4 ns clear of it.

Lock is declared at the end of a window when four windows in a row each counted 63 to 65 edges and the toggle copy changed on every reference cycle within them. Before lock, a break only delays the declaration. After lock, one break of the toggle copy or one window outside 63 to 65 edges clears locked, sets loss_of_lock in the same cycle, and starts a new search with hold asserted. In the directed cases of `make logic-test` (RTL in Icarus) a missing or an extra divider edge cleared locked within 7 ns.

When lock is not declared by the end of the tenth window after release (2.56 µs), the attempt has failed and a new search starts. After the third failed attempt the sequencer sets cal_fail and stays with bias and ring on, hold asserted with vcp at vmid, modulus 8 and the last band kept. The ring then runs near its target with no loop. In the same directed cases, a target 200 MHz beyond either end band set cal_fail 13.29 µs after reset. Only an accepted apply or a reset leaves this state.

An accepted apply restarts the search from any step after start-up and clears cal_fail and the attempt count. A write to addresses 0 to 3 during a search restarts it with the values in force. An apply during start-up only changes the values that the first search uses.

### 5.3 Lock time

<!-- generated by tools/datasheet.py (lock) from the sign-off report of the sign-off run of commit c0117be (CI on a clean clone): do not edit -->
The time from reset to the locked bit, band search included, is given in µs in this table. It comes from the model bench of the sign-off run of commit c0117be (CI on a clean clone), with the RTL in Icarus closing the model's loop (model with RTL).

| Corner | L = 12, K = 205 | L = 14, K = 102 | L = 16, K = 0 |
|--------|-----------------|-----------------|---------------|
| tt     | 3.384           | 3.384           | 3.384         |
| ss     | 3.64            | 3.896           | 3.64          |
| ff     | 3.608           | 3.64            | 3.64          |
<!-- end generated -->

The lock-time budget of the design is 0.3 µs for bias and ring start, 2.0 µs for the search and 2.5 µs for acquisition and detection, 4.8 µs in all against the 8 µs of the specification.

### 5.4 Output enable

clk_out is passed only while out_en is high, because outside lock the ring runs far from the asked frequency: a search trial in band 0 at ff runs the ring near 10 GHz. With both force bits of output_control clear, output_en follows locked, and its behaviour at each event is given in this table.

| Event | output_en | Reason |
|---|---|---|
| reset and start-up | low | the ring starts in band 31 and then tries bands outside the range |
| lock declared | rises in the same reference cycle | the frequency is the asked one within the lock windows |
| loss of lock | falls in the same reference cycle | the sequencer returns to hold and a new search |
| accepted apply | falls in the same reference cycle, rises at the next lock | the new ratio needs a new search |
| cal_fail | stays low | the ring runs with no loop, so its frequency is not held |
| force_on set | high | bring-up and test, at any frequency the ring runs |
| force_off set | low, whatever force_on holds | the output is stopped by software |

Inside fujor_outbuf the enable passes two flip-flops on the rising edge of ck and a latch that is open while ck is low, and gates the third stage of the buffer. clk_out therefore starts and stops on whole ck pulses, and sits low while disabled. The first pulse follows a rising out_en by two to four ck periods, and the last pulse ends at most 3.5 ck periods and the buffer's delay after a falling out_en. While the ring is stopped the gate keeps its last state, so after a reset with the output enabled a few pulses of band 31, the slowest band, can pass before the gate sees the low enable. At power-up the gate's flip-flops take any state for up to three ck periods. The gate bench holds the shortest pulse on clk_out to at least 40% of the period and counts no edge while disabled (rows gate_pulse and gate_disabled_edges, section 6.2).

### 5.5 Background tracking

In lock the ring's drift with supply and temperature is taken out of the control window by a trim of its fixed current. The ring is starved by two branches. The fixed branch carries the bias current and the trim's current, and its mirror gate sits behind an RC filter, so a trim step reaches the ring through that filter and no pole enters the loop. The control branch carries the current of the vctrl input and alone sets the gain. The window detector compares vctrl with two thresholds, and the logic steps the trim until vctrl is back between them. The path is shown below.

```
 vctrl ──┬──────────────────────────► control branch (unfiltered) ─┐
         │                                                          ├─► fujor_ring ─► ck
         │   ibias_ring + trim ──────► fixed branch ─► R ─┬─ gate ──┘
         │        ▲                                  hold┘ C
         │        │ trim[6:0]
         └─► fujor_window ─► hi, lo ─► fujor_logic (tracking, reference domain)
```

The blocks and their design values are given in this table. The measured figures are the rows of section 6.2 and 6.3 named in the last column.

| Block | Design | Rows |
|---|---|---|
| fujor_window | two continuous-time comparators, nmos input (128 fins) for the upper threshold and pmos input (128 fins) for the lower one, thresholds from the bias's window current into a resistor string, about 5 mV of hysteresis by switched taps | window_threshold_margin, window_offset, window_hysteresis, window_power |
| fujor_trim | 7-bit current DAC sinking from the ring's fixed diode, its reference diode switched by the two top bits so that every code step stays between 0.25 and 0.5% of frequency | trim_step_min, trim_step_max, trim_monotonic, trim_range |
| fujor_ring fixed branch | 1 MΩ and 2 pF times rscale and cscale (2 µs at tt, 2.9 µs at ss, 1.3 µs at ff), a 16-fin switch across the resistor while hold is asserted | trim_step_lock, trim_step_agreement |

The tracking covers the supply range of 0.665 to 0.735 V and the temperature range of -40 to 125 °C at the process of each corner. The tracking bench searches at one of five conditions of the corner's process (both temperature ends at both supply ends, and 25 °C at 0.665 V), tracks there, and tracks again on the tuning of each other condition (rows temperature_tracking and trim_headroom). The trim's frequency ratio is measured at each condition at one band and two control voltages and interpolated between its five measured codes. The detector's thresholds in that bench are the widest of its nominal copy over the corners and conditions, each widened by its largest 3-sigma offset.

Each step is a small phase hit. The trimstep bench steps the trim from 64 to 65 in lock at tt, with the pump, PFD, bias and filter on transistors and the ring and divider behavioural, the step and the filter's time constant entering the ring model as a lagged frequency step of the measured size. It compares the peak phase error at the PFD with the loop model's. The jitter estimate of the model bench carries the steps at the tracker's fast interval as a term of its own (section 6.7). With the thresholds' spread from the bias current not yet covered (section 6.12), the detector's margins hold for its own mismatch only.

## 6. Characteristics

### 6.1 Conditions

The corners of the specification are given in this table. Every row is held at every corner, except the rows whose corner is marked as the only one.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 0.70 V | 25 °C | nominal |
| ss | slow | 0.665 V | 125 °C | +20% |
| ff | fast | 0.735 V | -40 °C | -20% |

Every figure names its source. A figure from the schematic was simulated in ngspice on the leaf schematics with estimated wire loads. A figure from the model comes from the Python loop model, fed by block figures that the same bench measured on the schematics at its corner. The whole transistor loop runs at tt alone. At every corner the settle bench keeps bias, PFD, pump and filter on transistors with a behavioural ring and divider fitted to the corner's own ring run, and the cycles bench runs ten reference cycles of the whole transistor loop started in lock.

### 6.2 Rows of the specification

The generated tables of this section come from the run of commit c0117be, before the drift tracking, split ring, trim and window detector were added. The figures of the present design are given in the FUJOR README, section 2, from the benches of the run of commit ae4b2a2, until a whole sign-off run of it has ended.

<!-- generated by tools/datasheet.py (characteristics) from the sign-off report of the sign-off run of commit c0117be (CI on a clean clone): do not edit -->
The table gives every binding row with its limit and the worst value over the corners, from the sign-off run of commit c0117be (CI on a clean clone). The verdict of that run was PASS, with 36 of 36 binding rows met. No analog figure comes from an extracted layout.

| Row                            | Description                                                                                | Limit            | Worst      | Corner       | Status | Source                                                 |
|--------------------------------|--------------------------------------------------------------------------------------------|------------------|------------|--------------|--------|--------------------------------------------------------|
| ring_low                       | Lowest frequency reached over all bands                                                    | at most 3.2 GHz  | 2.817 GHz  | ff           | met    | schematic (ring bench)                                 |
| ring_high                      | Highest frequency reached over all bands                                                   | at least 4 GHz   | 5.632 GHz  | ss           | met    | schematic (ring bench)                                 |
| ring_overlap                   | Least overlap of adjacent bands, share of a band's span                                    | at least 20%     | 76.93%     | ss           | met    | schematic (ring bench)                                 |
| divider_margin                 | Divider top rate above the ring's fastest frequency                                        | at least 0%      | 99.16%     | ff           | met    | schematic (divider bench)                              |
| bias_startup                   | Bias starts on fast and slow supply ramps                                                  | at least 1       | 1          | every corner | met    | schematic (bias bench)                                 |
| pump_mismatch                  | Up/down mismatch over 0.2 to 0.45 V, untrimmed                                             | at most 3%       | 0.1871%    | ss           | met    | schematic (pump bench)                                 |
| pump_mismatch_seeds            | Up/down mismatch over 0.2 to 0.45 V, worst of fixed mismatch seeds                         | at most 3%       | 1.5%       | ff           | met    | schematic (pump bench)                                 |
| hold_error                     | Control voltage error from vmid while held, PFD clocked                                    | at most 5 mV     | 1.987 mV   | ss           | met    | schematic (pump bench)                                 |
| lock_tt                        | Whole transistor loop reaches and holds lock                                               | at least 1       | 1          | tt only      | met    | schematic (loop bench)                                 |
| lock                           | Settling run reaches and holds lock                                                        | at least 1       | 1          | every corner | met    | schematic, behavioural ring and divider (settle bench) |
| lock_count                     | Divider cycles of the wrong length in ten locked reference cycles                          | at most 0        | 0          | every corner | met    | schematic (cycles bench)                               |
| lock_sign                      | Pump corrections of the wrong sign in ten locked reference cycles                          | at most 0        | 0          | every corner | met    | schematic (cycles bench)                               |
| ref_spur                       | Reference spur                                                                             | at most -33 dBc  | -67.08 dBc | ff           | met    | schematic (cycles bench)                               |
| power                          | Power of the analog blocks at 4.0 GHz                                                      | at most 16 mW    | 0.4436 mW  | tt only      | met    | schematic (cycles bench)                               |
| frac_spur                      | Fractional spur, dithered, L = 14, K = 3 and 128, 10 kHz to 125 MHz                        | at most -35 dBc  | -48.55 dBc | tt           | met    | model (model bench)                                    |
| phase_margin                   | Phase margin, worst band                                                                   | at least 50°     | 60.8°      | ff           | met    | model (model bench)                                    |
| bandwidth                      | Open-loop unity-gain frequency at 3.625 GHz                                                | 2.25 to 2.75 MHz | 2.539 MHz  | tt only      | met    | model (model bench)                                    |
| lock_time                      | Lock detected after reset, band search included                                            | at most 8 µs     | 3.896 µs   | ss           | met    | model with RTL (model bench)                           |
| jitter                         | Integrated jitter, 10 kHz to 100 MHz, dithered, K = 3, estimate                            | at most 20 ps    | 14.04 ps   | tt only      | met    | model (model bench)                                    |
| window_margin                  | Least distance of the settled control voltage from 0.2 and 0.45 V, targets over the range  | at least 20 mV   | 75.09 mV   | ff           | met    | model (model bench)                                    |
| agreement_tt                   | Model against whole transistor loop, phase step response                                   | at most 20%      | 10.18%     | tt only      | met    | model against schematic (loop bench)                   |
| agreement                      | Model against settling run, phase step response                                            | at most 20%      | 7.587%     | ss           | met    | model against schematic (settle bench)                 |
| logic_bench                    | Failed cases of the self-checking logic bench                                              | at most 0        | 0          | no corner    | met    | RTL around the model's plant (logic bench)             |
| logic_reset                    | Outputs unknown after reset                                                                | at most 0        | 0          | no corner    | met    | RTL (reset bench)                                      |
| flow_drc                       | Routing violations of the logic                                                            | at most 0        | 0          | no corner    | met    | routed logic (flow bench)                              |
| setup_slow                     | Setup slack, slow corner, 5% derate                                                        | at least 0 ps    | 135.3 ps   | no corner    | met    | routed logic (flow bench)                              |
| hold_slow                      | Hold slack, slow corner, 5% derate                                                         | at least 0 ps    | 49.05 ps   | no corner    | met    | routed logic (flow bench)                              |
| setup_fast                     | Setup slack, fast corner, 5% derate                                                        | at least 0 ps    | 356 ps     | no corner    | met    | routed logic (flow bench)                              |
| hold_fast                      | Hold slack, fast corner, 5% derate                                                         | at least 0 ps    | 21.14 ps   | no corner    | met    | routed logic (flow bench)                              |
| ring_start (own row)           | Ring oscillates within 0.5 ns of its enable edge                                           | at least 1       | 1          | every corner | met    | schematic (ring bench)                                 |
| temperature_tracking (own row) | Settled vctrl inside the window after a search at the other temperature and supply extreme | at least 20 mV   | 37.12 mV   | ss           | met    | model search on schematic tuning (tracking bench)      |
| divider_sequence (own row)     | Divider cycles of the wrong length, modulus sequence across 15 and 16                      | at most 0        | 0          | every corner | met    | schematic (divider bench)                              |
| bias_current (own row)         | Pump and ring bias currents against their nominals over rscale, steady supply              | at most 20%      | 3.195%     | ss           | met    | schematic (bias bench)                                 |
| hold_rail (own row)            | Control voltage error at the search's first count, hold from either rail                   | at most 5 mV     | 2.001 mV   | ss           | met    | schematic (pump bench)                                 |
| gate_pulse (own row)           | Shortest clk_out pulse, output enable toggled at any phase of ck                           | at least 40%     | 44.03%     | ff           | met    | schematic (gate bench)                                 |
| gate_disabled_edges (own row)  | clk_out edges while the output enable is off, after the synchroniser's latency             | at most 0        | 0          | every corner | met    | schematic (gate bench)                                 |
<!-- end generated -->

The temperature tracking row is a row of the project's own. It asks that a loop whose band search ran at one temperature and supply extreme settles inside the control window at the other while the band is held. The first design missed it, because the ring moved about 10% at a fixed band and vctrl between those conditions, against a window that spanned about 12.5% of the frequency. Of three design attempts (doc/runs/tracking_attempts.md) a band span about 2.5 times wider met it, and that design has landed with a loop filter designed again for its gain (doc/runs/tracking_landing.md). The window now spans 28 to 37% of the frequency against a drift of about 9%.

### 6.3 Stretch and reported rows

<!-- generated by tools/datasheet.py (stretch) from the sign-off report of the sign-off run of commit c0117be (CI on a clean clone): do not edit -->
The stretch and reported rows of the sign-off run of commit c0117be (CI on a clean clone) are given below. They gate nothing.

| Row                | Description                                                 | Limit           | Worst               | Corner           | Status   | Source                    |
|--------------------|-------------------------------------------------------------|-----------------|---------------------|------------------|----------|---------------------------|
| frac_spur_stretch  | Fractional spur, stretch                                    | at most -42 dBc | -48.55 dBc          | tt               | met      | model (model bench)       |
| logic_power        | Power of the routed logic at 4.0 GHz                        | no limit        | 0.5164 to 0.5164 mW | every corner run | measured | routed logic (flow bench) |
| ring_low_wire2     | Lowest frequency, doubled wire loads                        | at most 3.2 GHz | 2.809 GHz           | ff, wirescale 2  | met      | schematic (ring bench)    |
| ring_high_wire2    | Highest frequency, doubled wire loads                       | at least 4 GHz  | 5.2 GHz             | ss, wirescale 2  | met      | schematic (ring bench)    |
| ring_overlap_wire2 | Least band overlap, doubled wire loads                      | at least 20%    | 76.09%              | ss, wirescale 2  | met      | schematic (ring bench)    |
| ring_gain          | Oscillator gain at 3.625 GHz, single and doubled wire loads | no limit        | 3691 to 5329 MHz/V  | every corner run | measured | schematic (ring bench)    |
| ring_power         | Ring power at 4.0 GHz, single and doubled wire loads        | no limit        | 83.69 to 151 µW     | every corner run | measured | schematic (ring bench)    |
| divider_top_wire2  | Divider top rate, doubled wire loads                        | at least 4 GHz  | 7.699 GHz           | ss, wirescale 2  | met      | schematic (divider bench) |
| divider_power      | Divider power at 4.0 GHz, single and doubled wire loads     | no limit        | 5.351 to 9.588 µW   | every corner run | measured | schematic (divider bench) |
| output_duty        | Output duty cycle into 50 fF at 4.0 GHz                     | 45 to 55%       | 51.61%              | ff               | met      | schematic (buffer bench)  |
<!-- end generated -->

### 6.4 Values at each corner

<!-- generated by tools/datasheet.py (corners) from the sign-off report of the sign-off run of commit c0117be (CI on a clean clone): do not edit -->
The value of each row at each corner is listed in this table, from the sign-off run of commit c0117be (CI on a clean clone). Rows run at one corner, and rows that repeat another row's figure, are left out.

| Row                  | tt         | ss         | ff         |
|----------------------|------------|------------|------------|
| ring_low             | 1.819 GHz  | 1.324 GHz  | 2.817 GHz  |
| ring_high            | 7.642 GHz  | 5.632 GHz  | 10.84 GHz  |
| ring_overlap         | 81.49%     | 76.93%     | 83.25%     |
| divider_margin       | 112%       | 110.9%     | 99.16%     |
| bias_startup         | 1          | 1          | 1          |
| pump_mismatch        | 0.0331%    | 0.1871%    | 0.0293%    |
| pump_mismatch_seeds  | 1.376%     | 1.321%     | 1.5%       |
| hold_error           | 1.229 mV   | 1.987 mV   | 1.005 mV   |
| lock                 | 1          | 1          | 1          |
| lock_count           | 0          | 0          | 0          |
| lock_sign            | 0          | 0          | 0          |
| ref_spur             | -74.47 dBc | -83.91 dBc | -67.08 dBc |
| frac_spur            | -48.55 dBc | -48.66 dBc | -48.57 dBc |
| phase_margin         | 63.89°     | 62.65°     | 60.8°      |
| lock_time            | 3.384 µs   | 3.896 µs   | 3.64 µs    |
| window_margin        | 101.1 mV   | 89.23 mV   | 75.09 mV   |
| agreement            | 3.339%     | 7.587%     | 2.036%     |
| output_duty          | 51.4%      | 50.5%      | 51.61%     |
| ring_start           | 1          | 1          | 1          |
| temperature_tracking | 39.14 mV   | 37.12 mV   | 38.58 mV   |
| divider_sequence     | 0          | 0          | 0          |
| bias_current         | 2.412%     | 3.195%     | 2.513%     |
| hold_rail            | 1.733 mV   | 2.001 mV   | 1.459 mV   |
| gate_pulse           | 46.76%     | 44.71%     | 44.03%     |
| gate_disabled_edges  | 0          | 0          | 0          |
<!-- end generated -->

### 6.5 Loop operating point

<!-- generated by tools/datasheet.py (loop) from the sign-off report of the sign-off run of commit c0117be (CI on a clean clone): do not edit -->
The loop's operating point at each corner is given in this table. The block figures were measured on the schematics by the model and bias benches of the sign-off run of commit c0117be (CI on a clean clone), and the bandwidth and phase margin come from the model fed by them.

| Figure                                 | tt     | ss     | ff     |
|----------------------------------------|--------|--------|--------|
| Pump current, mean of up and down (µA) | 40.08  | 34.98  | 49.53  |
| Pump bias current (µA)                 | 9.759  | 8.329  | 12.19  |
| Ring bias current (µA)                 | 32.23  | 27.52  | 40.24  |
| vmid (V)                               | 0.3183 | 0.3147 | 0.3257 |
| PFD reset delay (ps)                   | 43.22  | 62.45  | 31.17  |
| Static lag of the pulsed pump (ps)     | 21.28  | 25.43  | 17.15  |
| Band for 3.625 GHz                     | 13     | 6      | 28     |
| vctrl at 3.625 GHz (V)                 | 0.3069 | 0.3047 | 0.315  |
| Ring gain at 3.625 GHz (MHz/V)         | 5366   | 4789   | 5421   |
| Bandwidth at 3.625 GHz (MHz)           | 2.539  | 2.328  | 2.624  |
| Phase margin, worst band (deg)         | 63.89  | 62.65  | 60.8   |
| Band of the worst phase margin         | 11     | 4      | 31     |
<!-- end generated -->

The static lag in this table is the zero of the pump's charge curve with kit inverter edges at both PFD inputs. At tt the divider's own output edge reaches dn 34.7 ps later than a kit inverter edge, so in the whole transistor loop the zero lies at -4.08 ps instead of +20.29 ps, and the model with that curve settles at -4.43 ps (`make loop-offset`, schematic, the record "Loop static offset").

### 6.6 Doubled wire loads

Nothing analog is drawn on ASAP7, so the ring with its bank and the first divider cell were run with every local wire load doubled (wirescale = 2) in place of a parasitic extraction.

<!-- generated by tools/datasheet.py (wire) from the sign-off report of the sign-off run of commit c0117be (CI on a clean clone): do not edit -->
The ring and divider figures at single and doubled wire loads are given in this table. They come from the ring and divider benches of the sign-off run of commit c0117be (CI on a clean clone), on the schematics.

| Figure                               | Corner | Wirescale 1 | Wirescale 2 | Move   |
|--------------------------------------|--------|-------------|-------------|--------|
| Lowest frequency (GHz)               | tt     | 1.819       | 1.813       | -0.3%  |
| Lowest frequency (GHz)               | ss     | 1.324       | 1.320       | -0.3%  |
| Lowest frequency (GHz)               | ff     | 2.817       | 2.809       | -0.3%  |
| Highest frequency (GHz)              | tt     | 7.642       | 7.028       | -8.0%  |
| Highest frequency (GHz)              | ss     | 5.632       | 5.200       | -7.7%  |
| Highest frequency (GHz)              | ff     | 10.836      | 9.968       | -8.0%  |
| Least band overlap (%)               | tt     | 81.5        | 79.1        | -3.0%  |
| Least band overlap (%)               | ss     | 76.9        | 76.1        | -1.1%  |
| Least band overlap (%)               | ff     | 83.3        | 79.6        | -4.3%  |
| Gain at 3.625 GHz (MHz/V)            | tt     | 4701        | 5178        | +10.1% |
| Gain at 3.625 GHz (MHz/V)            | ss     | 4791        | 3691        | -23.0% |
| Gain at 3.625 GHz (MHz/V)            | ff     | 5022        | 5329        | +6.1%  |
| Least gain in 3.2 to 4.0 GHz (MHz/V) | tt     | 3660        | 3665        | +0.1%  |
| Least gain in 3.2 to 4.0 GHz (MHz/V) | ss     | 3005        | 3009        | +0.2%  |
| Least gain in 3.2 to 4.0 GHz (MHz/V) | ff     | 4822        | 4782        | -0.8%  |
| Most gain in 3.2 to 4.0 GHz (MHz/V)  | tt     | 6740        | 6681        | -0.9%  |
| Most gain in 3.2 to 4.0 GHz (MHz/V)  | ss     | 5672        | 5219        | -8.0%  |
| Most gain in 3.2 to 4.0 GHz (MHz/V)  | ff     | 6969        | 7012        | +0.6%  |
| Ring power at 3.625 GHz (uW)         | tt     | 148.5       | 126.5       | -14.8% |
| Ring power at 3.625 GHz (uW)         | ss     | 114.6       | 115.9       | +1.2%  |
| Ring power at 3.625 GHz (uW)         | ff     | 169.2       | 171.2       | +1.2%  |
| First cell top rate (GHz)            | tt     | 17.36       | 11.22       | -35.4% |
| First cell top rate (GHz)            | ss     | 12.36       | 7.70        | -37.7% |
| First cell top rate (GHz)            | ff     | 23.81       | 15.99       | -32.8% |
| Divider power at 4.0 GHz (uW)        | tt     | 6.00        | 8.26        | +37.8% |
| Divider power at 4.0 GHz (uW)        | ss     | 5.35        | 7.44        | +39.0% |
| Divider power at 4.0 GHz (uW)        | ff     | 7.10        | 9.59        | +35.0% |
<!-- end generated -->

The top band falls by about 9% with the doubled loads and the first cell's top rate by about a third, while the bottom band barely moves. The gain and the ring power are taken at one frequency, in the band that reaches it, so they step when the doubled loads move that band. The model bench does not run at wirescale 2 in the sign-off run. A separate run of it through `signoff sim` at tt, ss and ff with wirescale 2 on commit bcbed8a moved the worst phase margin by 0.2% at most and the bandwidth by 1.3% at most at tt and ff, and by +15.6% at ss where the band at 3.625 GHz changes (model fed by schematic block figures).

### 6.7 Phase noise and jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter is an estimate from simulated sensitivities and device noise. At tt the model bench kicks each of the three ring stage nodes at 12 phases of the cycle with 0.125 fC and reads the phase shift of each kick from the later edges. It runs .noise of every device of the ring and the bias at those bias points, and of the pump and the PFD in their on and off states. The PFD's edges are held at the trip point of each of their stages, and the noise there over the edge slope gives their timing noise. The loop model turns these into the output phase noise of each source and integrates it from 10 kHz to 100 MHz.

<!-- generated by tools/datasheet.py (noise) from the sign-off report of the sign-off run of commit c0117be (CI on a clean clone): do not edit -->
The integrated jitter from 10 kHz to 100 MHz of each source is given in this table. It is an estimate that the model bench made at tt in the sign-off run of commit c0117be (CI on a clean clone), from schematic sensitivities and .noise at L = 14, K = 3, dithered.

| Source                 | Jitter (ps rms) |
|------------------------|-----------------|
| ring and its bias      | 13.85           |
| loop filter resistors  | 1.63            |
| pump and its bias      | 1.247           |
| modulator quantization | 1.108           |
| PFD                    | 0.096           |
| reference inverter     | 0.02            |
| total                  | 14.04           |

The phase noise of each source at each decade of offset, from the same run, is listed below in dBc/Hz.

| Offset  | ring   | pump   | modulator | filter | reference | PFD    | total  |
|---------|--------|--------|-----------|--------|-----------|--------|--------|
| 10 kHz  | -103.1 | -96.6  | -119.5    | -133.2 | -134.2    | -111.9 | -95.6  |
| 100 kHz | -91.3  | -100.7 | -121.4    | -113.3 | -136.9    | -120.2 | -90.8  |
| 1 MHz   | -79.9  | -100.2 | -108.0    | -98.4  | -136.0    | -122.7 | -79.8  |
| 10 MHz  | -91.2  | -113.6 | -114.8    | -110.0 | -149.4    | -136.7 | -91.1  |
| 100 MHz | -112.7 | -159.0 | -122.0    | -140.4 | -191.8    | -179.1 | -112.2 |
<!-- end generated -->

The ring and its bias line set the jitter. The estimate takes every bias point as quasi-static and the devices as uncorrelated. It leaves out the reference source itself, and takes the PFD's edges at zero lag only. doc/plots/phase_noise_tt.png shows the phase noise by source from the model bench at tt of the sign-off run of commit c0117be (model fed by schematic sensitivities and .noise).

### 6.8 Spurs

<!-- generated by tools/datasheet.py (spurs) from the sign-off report of the sign-off run of commit c0117be (CI on a clean clone): do not edit -->
The largest spur of each kind at each corner is given in this table, from the sign-off run of commit c0117be (CI on a clean clone). The fractional spurs come from the model bench (model, dithered, L = 14, 10 kHz to 125 MHz) and the reference spur from the cycles bench (schematic, vctrl ripple and measured gain).

| Corner | Fractional, K = 3      | Fractional, K = 128     | Reference  |
|--------|------------------------|-------------------------|------------|
| tt     | -48.55 dBc at 2.93 MHz | -60.75 dBc at 980.4 kHz | -74.47 dBc |
| ss     | -48.66 dBc at 2.93 MHz | -58.51 dBc at 980.4 kHz | -83.91 dBc |
| ff     | -48.57 dBc at 2.93 MHz | -58.72 dBc at 30.87 MHz | -67.08 dBc |
<!-- end generated -->

The worst fractional spur at every corner is the fraction's own tone at K = 3 (2.93 MHz). The pump's charge curve, measured in pulsed operation at each corner, has a small step at zero lag and unequal up and down slopes. Because the modulator moves the divider edge across zero lag on every cycle, these fold that tone into the output although the dither breaks the modulator's period.

### 6.9 Power

<!-- generated by tools/datasheet.py (power) from the sign-off report of the sign-off run of commit c0117be (CI on a clean clone): do not edit -->
The power of each block in µW at each corner is given in this table, from the sign-off run of commit c0117be (CI on a clean clone). The analog top includes the ring and the divider.

| Block                                      | tt    | ss                     | ff                     | Run                      |
|--------------------------------------------|-------|------------------------|------------------------|--------------------------|
| analog top at 3.999 GHz, output into 50 fF | 443.6 | 360.6                  | 571.7                  | cycles bench, schematic  |
| ring at 4.0 GHz                            | 125.5 | 115.1                  | 134.8                  | ring bench, schematic    |
| divider at 4.0 GHz                         | 5.997 | 5.351                  | 7.101                  | divider bench, schematic |
| routed logic                               | 516.4 | not run at this corner | not run at this corner | flow bench, routed logic |

The power goal of the specification is given below.

| Goal           | Sum                           | Limit         | Result                 |
|----------------|-------------------------------|---------------|------------------------|
| total_power_mw | spec.power + spec.logic_power | at most 16 mW | met: 0.96 (at most 16) |
<!-- end generated -->

The specification sets the power at tt at 4.0 GHz. The analog figure is the supply power of the whole transistor top locked at 3.999 GHz with the output into 50 fF. The power of the routed logic comes from the flow bench at the typical corner of the kit's Liberty, with div_clk at 250 MHz as in lock at 4.0 GHz and OpenSTA's default activity, because no simulation of the routed block runs.

### 6.10 Crossings

The block benches were run once outside the sign-off run at the crossings of the specification's ranges. These are slow transistors at -40 °C and fast transistors at 125 °C, both at 0.665 V, each with the passives at 0.8 and at 1.2 (`make crossings` on the design before the drift tracking, schematic). The record is doc/runs/crossings.md. The window and trim benches were not in that run. With the passives against the transistors the window detector's thresholds are not held 20 mV inside the control window, and at fast transistors with the passives at 1.2 the upper threshold lies above 0.45 V. This is an open item.

The ring, divider, pump, bias, buffer and gate benches ran at each point, 24 runs in all, and every run gave its figures. Every row that they judge was met at every point except bias_current at ff, 125 °C with the passives at 1.2, where the ring's bias current is 22.2% above its nominal over rscale against 20%. The bias starts there and every block that draws the current meets its rows, and the case is an open item.

### 6.11 Planted faults

<!-- generated by tools/datasheet.py (faults) from the sign-off report of the sign-off run of commit c0117be (CI on a clean clone): do not edit -->
Each planted fault is a patch applied to a copy of the design, and the sign-off run must see the row named here fail. The results come from the sign-off run of commit c0117be (CI on a clean clone).

| Fault             | Slip                                                                                                                                                                                                                                                                                                                     | Row          | Result                                                                                         |
|-------------------|--------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|--------------|------------------------------------------------------------------------------------------------|
| bank_msb          | The band bank MSB (bit 4) is sized as bit 3, 4.4 fF in place of 8.6 fF. Codes 16 to 31 then run faster than codes 12 to 15, and the ring bench's least band overlap falls below 20% at ss. The bands are wide enough that the overlap stays above 20% at tt and ff.                                                      | ring_overlap | caught, ring_overlap: 13.4217 % (at least 20) at ss; 3 values from 13.422 to 34.393, 1 outside |
| dither_last_stage | The LFSR dither enters the third MASH stage instead of the second, where it cannot break the periodicity at K = 128.                                                                                                                                                                                                     | logic_bench  | caught, logic_bench: 1 (at most 0) at tt                                                       |
| gate_sync_removed | The gate of fujor_outbuf takes the raw en pin in place of enable_gated, the output of the synchroniser and latch. An enable edge that lands while ck is high then cuts or starts a clk_out pulse part way, and the gate bench's shortest pulse falls below 40% of the period.                                            | gate_pulse   | caught, gate_pulse: 0 % (at least 40) at tt; 3 values from 0 to 0, 3 outside                   |
| pump_mirror_ratio | The pump's mirror input Nmirror_diode is drawn with 600 fins in place of 300. The fin ratio to the pump sources Nup_source and Nup_replica falls from 4 to 2. Their degeneration holds the loss of both pump currents to about a sixth, and the loop bandwidth that the model bench computes at tt falls below 2.25 MHz. | bandwidth    | caught, bandwidth: 2.127 MHz (at least 2.25, at most 2.75) at tt                               |
| sdc_period_units  | The reference clock period is written in ns (4.0) in the ps SDC of the logic flow, so ref_clk is constrained at 4 ps.                                                                                                                                                                                                    | setup_slow   | caught, setup_slow: -1801.74 ps (at least 0) at tt                                             |
<!-- end generated -->


### 6.12 Open items

Every binding row is met in the run of these tables. The whole transistor loop runs with a 4 ps step cap that moves its phase-step response by 5.61% of the step against a 2 ps run, more than the 1% that must hold before a cap is relaxed, and the loop bench prints that error beside agreement_tt. The bias current at one crossing of the ranges (fast transistors at 125 °C, 0.665 V, passives at 1.2) is 22.2% above its nominal against 20%. The modulator's period is 65,280 cycles, inside 65,536. The ring's gain still sets the jitter and the filter's size, because the quieter ring at lower gain is not built. The tracking steps take a large share of the jitter estimate at the tracker's fast interval. The window detector's thresholds hold for its own mismatch, but not for the spread of the bias current that sets them, nor with the passives against the transistors, where the upper threshold passes 0.45 V at fast transistors, and the trim has no mismatch run. The modulus bit p4 also supplies the last divider cell with no constraint of the flow that says so, and CI takes longer than the 30 minutes it aims at. In the present design the whole transistor loop's phase-step response agrees with the model to 33.30% against the specification's 20% (agreement_tt, signoff/pending).

<!-- generated by tools/datasheet.py (pending) from the sign-off report of the sign-off run of commit c0117be (CI on a clean clone): do not edit -->
The open items are listed below as signoff/pending gave them when these tables were written. Rows of the sign-off configuration are named by row, goal or fault.

| Item                  | Reason                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                  |
|-----------------------|-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| crossing_bias_current | at ff 125 C 0.665 V with rscale 1.2 the bias gives 9.865 uA to the pump and 32.59 uA to the ring, 18.4% and 22.2% above their nominals over rscale, so bias_current (20%) is missed there while the bias starts (bias_startup 1) and every row of the blocks that draw these currents is met at that point; the current goes roughly as rscale to the power -0.6, which the supply trim of the temperature tracking sets (doc/runs/crossings.md, present design)                                                                                                                                                                                                                                                                                                                                                                                                                        |
| logic_window_check    | the logic judges lock by divider counts alone, and with the ring's gain of about 130%/V a band that is too fast can reach the target below the 0.2 V end of the window, so a loop could settle there without a loss of lock; the temperature_tracking row keeps the settled vctrl inside the window over the specified supply and temperature, and no window detector exists (doc/notes/logic-bench-wide-gain.md)                                                                                                                                                                                                                                                                                                                                                                                                                                                                       |
| mash_period_65536     | listed miss: the dithered modulator state repeats after 65,280 cycles, inside 65,536, with an 8-bit LFSR (tests/test_mash.py)                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                           |
| loop_step_cap         | the 4 ps cap moves the tt phase-step response of the whole transistor loop, each response taken from its settled value, by 2.48 ps (5.61% of the 44.1 ps step) against a 2 ps run from its own lock point, against the 1% that must hold before the cap is relaxed (doc/runs/loop_step_cap.md, schematic, with the pump's hold path and the output enable); the loop bench prints it beside agreement_tt (10.18%), the 2 ps run agrees with the model to 13.65%, a 2 ps loop run takes about twice the CPU (2507 against 1206 s), and no cap under 1% was found                                                                                                                                                                                                                                                                                                                         |
| modulus_p4_supply     | the modulus bit p4 also supplies the header devices of the last divider cell; the benches drive it through 1 kOhm and a kit inverter, but the routed logic gives modulus[4] whatever driver the flow chose, and no constraint of the flow states that this pin carries a supply current                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                 |
| ring_gain_noise       | the temperature row is held by a ring gain of 3.6 to 7.0 GHz/V inside 3.2 to 4.0 GHz, which sets the jitter estimate (about 14.0 ps at tt in the model bench, nearly all of it from the ring and its bias line), a loop-gain spread near 4 times and a 279 pF filter; background tracking of the drift and a quieter ring at lower gain are not built yet (FUJOR architecture, section 7)                                                                                                                                                                                                                                                                                                                                                                                                                                                                                               |
| ci_wall_time          | the whole CI run on a clean clone at commit c0117be took 56.1 minutes on 8 cores against the 30 it aims at (45.8 at commit e0021f3 with the same figures, 69 at commit 940c553): the benches 41.7 minutes, the planted faults 12.2 and pytest 2.0; the CPU time of one bench differed by up to 45% between the two latest runs; the longest runs are the loop bench (1265 and 1835 CPU-seconds at tt), the settling bench (485 to 870 a corner), the tracking bench (247 to 815, one simulation at a time, and the last to end) and the divider bench (183 to 272 a run at e0021f3); the ring and divider benches run twice at wirescale 1 at each corner, once for the corner and once for the stretch rows at wirescale 1 and 2 (572 CPU-seconds of divider runs at e0021f3); 30 minutes needs about a third less bench time, and no cut that keeps every row and corner is built yet |
<!-- end generated -->

## 7. Regenerating the tables

Every table between the marker comments is written by tools/datasheet.py from one sign-off report, and the text outside them is kept. Each marker names the run. After a new run the tables are rewritten with this command.

```
python3 tools/datasheet.py --report build/signoff/fujor --run "RUN" doc/datasheet.md
```

The command fails, and leaves the file unchanged, when the report or a figure that a table needs is missing, or when the report gives a row that the configuration does not hold. A row with no figure is written as not run, with its reason from signoff/pending where it has one.
