# FUJOR modulator logic (fujor_mash, fujor_lfsr)

## 1. Design

fujor_mash is an 8-bit MASH 1-1-1 clocked by the divider output. Three 8-bit accumulators are chained, each adding the sum of the stage before it, and their carries are recombined as y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, which swings from -3 to +4. The registered output is modulus = L + y, so the divider sees 9 to 20 for L of 12 to 16, and the mean ratio is L + K/256.

The carry-in of the second stage is the output bit of fujor_lfsr, an 8-bit maximal-length LFSR (x^8 + x^6 + x^5 + x^4 + 1, seed 0x01), whenever dither_en is set. The dither is shaped to first order by the second stage, and unlike dither at the last stage it breaks the periodicity of the third stage's error (Gonzalez-Diaz, Garcia-Andrade, Espinosa and Maloberti, "Optimized reduction of spur tones in fractional frequency synthesizers", Analog Integrated Circuits and Signal Processing, 2010, Section 2).

K = 0 selects integer mode. The accumulators and differentiators are cleared, the LFSR holds, and the modulus is L on every edge.

## 2. Ports

The ports of fujor_mash are listed in this table.

| Port      | Dir | Width | Function |
|-----------|-----|-------|----------|
| clk       | in  | 1     | divider output, rising edge |
| rst_n     | in  | 1     | asynchronous reset, active low |
| L         | in  | 5     | integer part, 12 to 16 |
| K         | in  | 8     | fraction K/256, 0 for integer mode |
| dither_en | in  | 1     | LFSR as carry-in of the second stage |
| modulus   | out | 5     | registered L + y |

L, K and dither_en must be stable around the divider rising edge, because they are sampled by it.

## 3. Registers

The registers are listed in the following table. All of them take their reset value on rst_n low, without a clock.

| Register              | Bits | Reset | Function |
|-----------------------|------|-------|----------|
| error1, error2, error3 | 8 each | 0   | accumulator residues |
| carry2_last           | 1    | 0     | c2 one cycle back |
| carry3_last, carry3_before | 1 each | 0 | c3 one and two cycles back |
| lfsr.state            | 8    | 0x01  | dither sequence |
| modulus               | 5    | 14    | divider modulus |

The modulus resets to 14 rather than 0 so that the divider has a legal modulus before the first edge.

## 4. Verification

The results below come from `make rtl-test` (Icarus 13, tests/test_mash.py and tests/test_mash_model.py). Each Icarus run covers 65,536 divider cycles from reset unless stated.

| Check | Condition | Result |
|-------|-----------|--------|
| Mean ratio | L = 14, K = 1, 3, 128, 255, dither on and off | sum of y equals (65,536·K - error1)/256 plus the 0 to 2 counts held in the differentiators, exactly |
| Range | same cases, and L = 12, K = 255 and L = 16, K = 1 | y within -3 to +4, no unknown value |
| Range, model | every K from 1 to 255, dithered | moduli 11 to 18 at L = 14, 9 at L = 12, K = 1, and 20 at L = 16, K = 254 are all reached |
| Integer mode | K = 0 from reset, and K set to 0 mid-run | y = 0 on every edge |
| Reset | power-up and mid-run, between edges | modulus 14 at once, and the first 64 moduli repeat those after power-up |
| Python copy | K = 3 and 128, dithered, 20,480 cycles, and every case above | bit for bit equal |
| Periodicity | K = 128, dithered | no period of 32,768 cycles or less |
| Fault | tests/faults/dither_last_stage.patch, K = 128 | repeats every 1,020 cycles, so the check above fails |

The full state period of the dithered modulator is 65,280 cycles at K = 128 and 130,560 cycles at K = 1, 3 and 255 (logic-dither-period.md).

Yosys with read_slang synthesises the two modules into 40 flip-flops and 210 generic gates with no latch, and read_slang reports no warning (`make rtl-synth`). The modulus is a register output, so it settles one clock-to-output delay after the divider edge. The divider period is at least nine oscillator periods (2.25 ns at 4.0 GHz), and that is the budget of the internal path, which the logic flow times.

## 5. Co-simulation

The loop deck runs fujor_mash in ngspice's d_cosim with Icarus. benches/cosim/modulator_cosim.sv wraps it at L = 14, K = 128 with dither on (three localparams at the top of the wrapper), and benches/cosim/modulator.sp holds the subcircuit below.

    .include cosim/modulator.sp
    xmodulator div rstn p0 p1 p2 p3 p4 vdd 0 modulator

`make cosim` compiles build/cosim/modulator.vvp and writes build/cosim/modulator_model.sp, the d_cosim model card with the absolute path of that file. modulator.sp includes the card by a path relative to itself, which ngspice and signoff both resolve from the including file, so the deck works from any run folder. Under signoff the path is also linked into the run folder, which avoids ngspice lowering the case of the path.

The bridge settings are given in this table.

| Element | Setting |
|---------|---------|
| adc_bridge (div, rstn) | threshold vdd/2, rise and fall delay 2 ps |
| d_cosim | output delay 2 ps |
| dac_bridge | 0 and vdd, unknown at vdd/2, rise and fall 5 ps |
| drivers | INVx2_ASAP7_75t_R on each inverted bit (logic-cosim-buffer.md) |

The subcircuit adds 20 transistors to the loop run. The bridges are referred to ground, so vss must be node 0. rstn must be asserted at the start of the run, and a reset held low from time zero takes effect at 1 ps (logic-cosim-reset.md).

`make cosim-check` runs benches/cosim/check.sp at tt through `signoff sim`: a 400 MHz pulse through 1 kOhm into INVx2_ASAP7_75t_R drives div, reset is released at 3.6 ns, and check_cosim.py compares the first 50 moduli with model/mash.py. In that run (schematic, pre-layout, tt) the modulus read 14 during reset before the first divider edge, all 50 moduli agreed, and the bits settled 11.6 ps after the divider edge, which reflects the bridge delays and the kit inverter.
