# FUJOR control logic (fujor_logic)

## 1. Design

fujor_logic holds the registers, the start-up sequencer with band search and lock detection, and the modulator. It runs in two clock domains. The reference domain (ref_clk, 250 MHz) holds the registers and the sequencer, because the divider has no clock until the ring is started. The divider domain (div_clk) holds the modulator and an edge counter, because the modulus must change once per divider cycle.

The modules are listed in this table.

| Module | Clock | Function |
|--------|-------|----------|
| fujor_regs | ref | register map, ratio check on apply, sticky loss of lock |
| fujor_sequencer | ref | bias and ring start, band search, release, lock detection, retries |
| fujor_counter | div | free-running 10-bit edge count with a registered Gray copy, toggle copy of the divider |
| fujor_handshake | both | moves L, K and dither_en into the div domain together |
| fujor_sync | both | two-stage synchroniser, optionally sampling first on the falling edge |
| fujor_reset_sync | both | reset with asynchronous assertion and synchronous release |
| fujor_mash, fujor_lfsr | div | MASH 1-1-1 with LFSR dither (logic-mash.md) |

The sources are listed in compile order in rtl/fujor_logic.f, which the make fragment, the reset test and the logic bench all read.

## 2. Ports

The ports are given in the following table.

| Port | Dir | Width | Domain | Function |
|------|-----|-------|--------|----------|
| ref_clk | in | 1 | | 250 MHz reference |
| div_clk | in | 1 | | logic clock of the divider (mclk), once a divider cycle |
| rst_n | in | 1 | async | reset, active low |
| reg_write | in | 1 | ref | write strobe, one reference cycle |
| reg_address | in | 3 | ref | register address |
| reg_data_in | in | 8 | ref | write data |
| reg_data_out | out | 8 | ref | read data of reg_address, combinational |
| bias_en | out | 1 | ref | bias enable |
| ring_en | out | 1 | ref | ring enable |
| hold | out | 1 | ref | PFD reset and vcp held at vmid |
| band | out | 5 | ref | band code, 0 fastest |
| modulus | out | 5 | div | divider word, 8 in the search and the modulator output in closed loop |
| locked | out | 1 | ref | lock |
| loss_of_lock | out | 1 | ref | sticky loss of lock |
| cal_fail | out | 1 | ref | calibration failed |
| searching | out | 1 | ref | band search running |
| output_en | out | 1 | ref | output enable, out_en of the analog top |

Every output except reg_data_out and modulus comes straight from a flip-flop. modulus is a two-way multiplexer between the search word and the modulator register, with both the select and the data in the div domain.

## 3. Registers

The register map is given in this table. Values written to addresses 0 to 3 are staged and read back at once, and only an apply puts them in force.

| Address | Name | Bits | Access | Reset |
|---------|------|------|--------|-------|
| 0 | ratio_integer | [4:0] L | rw | 14 |
| 1 | ratio_fraction | [7:0] K | rw | 128 |
| 2 | control | [0] dither_en, [1] band_override_en, [7] apply (reads 0) | rw | 0x01 |
| 3 | band_override | [4:0] band used when band_override_en is set | rw | 0 |
| 4 | status | [0] locked, [1] loss_of_lock (write 1 to clear), [2] cal_fail, [3] searching, [4] ratio_error, [5] output_en | r, w1c bit 1 | 0 |
| 5 | band_in_use | [4:0] | r | 31 |
| 6 | output_control | [0] force_on, [1] force_off | rw | 0 |
| 7 | | | r | 0 |

An apply checks 256·L + K against 3277 to 4096, which is a ratio of 12.8 to 16.0 rounded inwards (12 + 205/256 is accepted and 12 + 204/256 refused). An accepted apply puts L, K, dither_en, band_override_en and the override band in force in the same cycle and clears ratio_error. A refused apply sets ratio_error and changes nothing else. The dither and override enables are taken from the data of the apply write itself, so one write of 0x83 applies dither and override together.

Writes to output_control act on the next reference edge. They are not staged and do not restart a search.

A loss of lock in the same cycle as a write that clears loss_of_lock leaves the bit set. The registers stay in reset until just after the second reference edge after rst_n rises, so a write sampled on either of those two edges is lost.

## 4. Start-up and band search

The timing of the sequencer is set by the parameters in this table. All of them count reference cycles of 4 ns.

| Parameter | Value | Time | Function |
|-----------|-------|------|----------|
| BIAS_CYCLES | 50 | 200 ns | bias_en to ring_en |
| RING_CYCLES | 25 | 100 ns | ring_en to the first trial |
| SETTLE_CYCLES | 8 | 32 ns | band change to window start, and release delay |
| WINDOW_CYCLES | 64 | 256 ns | counting window |
| GOOD_WINDOWS | 4 | 1.024 µs | good windows in a row to declare lock |
| LOCK_WINDOWS | 10 | 2.56 µs | windows after release before the attempt is given up |
| ATTEMPTS | 3 | | failed attempts before cal_fail |

bias_en rises on the first reference edge after the internal reset is released. hold is asserted from reset and modulus is 8 from reset, so the divider has a legal word before its first edge. band is 31, the slowest band, from reset through START_BIAS and START_RING, so the ring's first edges come at the bottom of its range and none exceeds 4.0 GHz. The first trial sets band 16.

Each trial sets the band, waits SETTLE_CYCLES and counts divider edges over 64 reference cycles at modulus 8, which is 72 cycles a trial. The counter in the div domain runs freely. The reference domain reads its Gray copy through a synchroniser at the start and at the end of the window and takes the difference, so a window is opened and closed from the reference domain and no enable crosses into the div domain. A reading taken across a divider edge is off by one at most, so a window reads within one count of the true rate.

A trial compares count·32 with 256·L + K. A count above the target means the band is too fast, so its bit stays set. Five binary steps from code 16 give the final code. The sixth window counts the final code again and the seventh counts its neighbour on the target's side, and the band with the smaller error is kept (the final code on a tie). When the final code is 0 and counts slow, or 31 and counts fast, there is no neighbour and the search ends after six windows. The search therefore takes 504 cycles (2.016 µs), or 432 cycles at an end band. One count is 31.25 MHz at the output, so the kept band is at most half a band step and one count from the target.

With band_override_en in force the trials are skipped, the override band is set at once, and searching stays low.

## 5. Release and lock

After the search, modulus returns to the modulator and hold stays asserted for at least SETTLE_CYCLES more and until the last ratio transfer has completed (at most 64 cycles). hold then falls and the lock windows start. They follow each other without a gap.

Lock is declared at the end of a window when four windows in a row each counted 63 to 65 edges and the toggle copy of the divider changed on every reference cycle within them. The toggle copy and the edge count are both first sampled on the reference falling edge. In lock the divider edge lies within 0.56 ns of the reference rising edge, so each is read about 1.4 ns clear of it, and a window in lock counts 64 exactly.

Before lock, breaks of the toggle copy only stop lock from being declared. After lock, one break or one window outside 63 to 65 clears locked, sets loss_of_lock in the same cycle, and starts a new search with hold asserted.

When lock is not declared by the end of the tenth window after release, the attempt has failed and a new search starts. This limit is the 2.5 µs budget for acquisition and detection rounded up to whole windows, and it applies in every band. After the third failed attempt the sequencer stays with cal_fail set, bias and ring on, hold asserted with vcp at vmid, modulus 8 and the last band kept. The ring then runs near its target with no loop. Only an accepted apply or a reset leaves that state.

An accepted apply restarts the search from any state after start-up and clears cal_fail and the attempt count. A write to addresses 0 to 3 during a search restarts it with the values in force. An apply during start-up only changes the values that the first search uses.

### 5.1 Output enable

output_en gates the output buffer, which takes it into the ck domain. It is a flip-flop in the sequencer, set from the same next state as locked. Its behaviour is given in this table.

| Condition | output_en |
|-----------|-----------|
| reset, start-up, search, release and acquisition | 0 |
| lock declared | 1 in the cycle in which locked rises |
| loss of lock | 0 in the cycle in which locked falls |
| accepted apply while locked | 0 in the cycle in which locked falls, until lock is declared again |
| refused apply, staged write while locked | unchanged |
| cal_fail | 0, until an accepted apply and a new lock |
| force_on | 1 from the edge after the write, in any state |
| force_off, or force_off with force_on | 0 from the edge after the write, in any state |

Reset clears both force bits, so the enable follows lock by default.

## 6. Ratio transfer and crossings

L, K and dither_en cross into the div domain through a toggle handshake. The reference side copies the values in force into held registers, toggles a request and changes the held registers no more until the acknowledge has returned. The div side loads all three into the modulator inputs on one divider edge, which is a cycle boundary. An apply that arrives while a transfer is in flight is sent when it completes, with the values then in force.

The crossings are listed below with the constraint that flow/constraint.sdc puts on each. The div period there is 836 ps, the search rate at the fastest band at ff.

| Signal | From | To | Synchroniser | Constraint in the flow |
|--------|------|----|--------------|-------------------------|
| count_gray[9:0] | div | ref | falling then rising edge | maximum delay of one div period, no hold check |
| toggle | div | ref | falling then rising edge | maximum delay of one div period, no hold check |
| request | ref | div | two stages | maximum delay of one div period, no hold check |
| held L, K, dither_en | ref | div | held stable by the handshake | maximum delay of two div periods, no hold check |
| acknowledge | div | ref | two stages | maximum delay of one div period, no hold check |
| open_loop | ref | div | two stages | maximum delay of one div period, no hold check |
| rst_n | async | both | fujor_reset_sync | maximum delay of one div period, no hold check; recovery and removal on the synchronised reset |

Each crossing keeps a bound on its data path rather than a false path, so that a crossing the SDC does not name stays timed as synchronous and fails.

The falling-edge stages leave half a reference period (2 ns) for the first flip-flop to resolve.

## 7. Verification

The results below come from `make logic-test` (Icarus 13, tests/test_logic_rtl.py, 50 cases in about 8 s) and the reset test. The ring in the directed cases is a band table of frequencies, and the divider either follows it at the modulus in force or, after release, gives one edge per reference cycle with a pseudo-random excursion of up to ±0.56 ns.

| Check | Condition | Result |
|-------|-----------|--------|
| Ratio limits | 12 + 205/256, 12 + 204/256, 16 + 0/256, 16 + 1/256, 31 + 255/256, 0 + 0/256 | accepted, refused, accepted, refused, refused, refused, with the old values kept |
| Start-up | from reset | ring_en 200 ns and the search 300 ns after bias_en, band 31 in every cycle before the first trial |
| Band search | nine tables with a band 40 or 160 MHz above the target and 200 MHz steps near it, L + K/256 from 12.80 to 16.0, including both end bands and a target 200 MHz beyond band 0 | the nearer band kept in every case, 504 cycles (432 at an end band with no neighbour) |
| Search conditions | every cycle of a search after its first four | modulus 8 and hold asserted |
| Write during a search | after 0, 100, 246, 430 and 503 cycles | band back to 16 and a whole search from the write |
| Lock | K = 128, 0 and 3, divider offset 0 and ±1 ns | lock 1.28 µs after release, held for 313 windows (20,032 cycles), moduli within L-3 to L+4 |
| Break before lock | a missing edge two windows after release | ignored, lock declared later |
| Loss of lock | a missing or an extra edge in lock | locked and output_en cleared and loss_of_lock set within 7 ns of it, new search, lock again, loss_of_lock sticky until cleared |
| Apply | refused 16 + 1/256 while locked | loop left alone, modulator unchanged |
| Apply | accepted 15 + 3/256 without dither while locked | new search with output_en cleared, the modulator takes the whole new ratio on one edge, lock again |
| Apply during a transfer | a second apply two cycles after the first, during a search | held back once and sent whole after the first, no mixed ratio at the modulator, one whole search from the second apply |
| Override | band 7 applied during start-up | no search, band 7, lock |
| Calibration failure | target 200 MHz beyond band 0 and beyond band 31, and 150 MHz from band 12 with 400 MHz steps | three searches, no lock, cal_fail 13.29 µs after reset (14.15 µs for band 12), safe state held with output_en cleared, an apply leaves it |
| Output enable | every case, each reference cycle from reset while not forced | output_en equal to locked |
| Output forces | force_on in a search, both forces, force_off through a lock, released, force_on through an apply | 1, 0, 0 while locked, 1, 1 through the search, then equal to locked and status bit 5 set after the relock |
| Registers | staging, apply together, write strobes, status, write 1 to clear, output_control read back, no restart or apply from it | as in section 3 |

The reset test (benches/reset.py and benches/reset/tb_reset.sv) drives every input unknown, asserts rst_n with both clocks running while the other inputs stay unknown, then drives the inputs, releases reset and runs 7 µs through start-up, search, release and lock while it reads every address in turn. It counts the output bits that are ever unknown from the moment the inputs are driven and prints `unknown_outputs`. It checks 26 output bits, output_en among them. The product gives 0 (benches/reset.py run by tests/test_logic_rtl.py). A copy patched with tests/faults/logic_band_no_reset.patch, where the band register has no reset, gives 10 (the five band bits and five bits of reg_data_out). A missing iverilog, a missing source or a compile error ends the bench with an error and no figure.

Yosys with read_slang synthesises fujor_logic into 235 flip-flops and 1,111 generic cells with no latch, and `check -assert` passes (`make logic-synth`).

The directed cases use a behavioural ring and an ideal divider, so they say nothing about acquisition. Lock time with the loop dynamics comes from the logic bench around the model.
