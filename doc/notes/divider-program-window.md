# Divider modulus inputs and the logic clock

## 1. Seen

In the first chain each cell read its p input while its own clock was high and its own modout was asserted. An event-level timing model of the chain placed these reads from 2.9 input periods before the rising edge of out to 2.1 periods after it, and cell 3 alone read p3 over four input periods. The modulator changes p about 30 ps after its clock edge, so a word that arrived shortly after out rose was read by some cells and not by others.

A change of p4 was worse. Cell 3 takes p4 on the source of its evaluation header, so a change while its clock (clock3) was low cut or restored the supply in the middle of an evaluation. The model showed clean changes of p4 only in narrow windows (for example 2.3 to 6 periods after out for 9 to 16), and elsewhere the first cycle in the new range was 8 or 9 periods off.

## 2. Cause

The read span was set by the high phase of the slow cells, which is several input periods long. The header of cell 3 is powered only while clock3 is low, so p4 is effectively sampled during every low phase of clock3, and clock3 runs two or three times in each cycle when cell 3 is in use.

## 3. Fix

Every cell now reads p only while out is high. fujor_div23 has a new input, strobe, which gates the swallow sample in place of the cell's own modout, and all four cells take out on it. The five bits are therefore read in one window of one input period that begins at the rising edge of out, and every swallow still lands in the cycle that begins at that edge.

The logic clock is mod2, the modout of cell 2, brought out of fujor_divider as mclk. It rises once per cycle, about 2.8 input periods before out rises, for every modulus from 8 to 31 and in both ranges. clock3 rises with mclk and stays high until about 1.1 periods after out rises, so a change of p4 made after mclk rises reaches the header of cell 3 while the header is off. Cell 3 then parks or resumes at the next falling edge of clock3. A parked cell 3 holds o high and modout asserted, which is also its state at the rising edge of out in the 16 to 31 range, so it resumes the same way however long it was parked.

The ports of fujor_divider are listed below in their order.

| Port | Direction | Function |
|---|---|---|
| ck | in | input clock from the ring |
| p0 to p4 | in | modulus word, 8 to 31, binary (p4 high for 16 to 31) |
| out | out | divider output to the PFD, high for one input period a cycle |
| mclk | out | logic clock, to be loaded by one kit buffer input at most |
| vdd, vss | supply | |

The contract that the logic must meet is given in the following table.

| Rule | Value |
|---|---|
| Logic clock | rising edge of mclk |
| p0 to p4 may change | from the rising edge of mclk until 2 input periods later (500 ps at 4.0 GHz) |
| p0 to p4 must hold | from that point until the next rising edge of mclk |
| Word in force | a word loaded after a rising edge of mclk sets the length of the cycle that begins at the next rising edge of out |
| Input frequency | up to 4.0 GHz for a changing word, the top rate for a fixed word |
| Start | logic held in reset for the first 0.5 ns after a uic start, which gives a spurious mclk edge |

The window ends about 0.8 input periods before out rises, where the read begins. The word is loaded at the same rate as before, one per divider cycle, so the modulator sees no change other than its clock. p4 carries the supply of cell 3's header and must come from a driven output, not a tie-off through a resistor.

## 4. Verification

The divider bench runs the sequence 16 15 16 14 16 13 16 12 12 12 12 17 11 18 9 20 at 3.6 GHz after two cycles of 16. The word comes from a d_state machine stepped by mclk and reaches each p pin through 1 kohm and a kit inverter, and out and mclk carry the PFD and the root buffer of the div_clk tree (divider-bench-loads.md). p0 to p3 are moved to the late end of the window and p4 to the early end, which are the two hazards above, and the bench prints the wrong cycles with the measured timing of the p edges.

A second run clocks the divider by fujor_ring, with fujor_bias and fujor_outbuf into 50 fF, at the band that a short scan of the same ring puts nearest 3.5 GHz with vctrl at 0.325 V at the run's own conditions (note "Divider bench: ring band out of range at the crossings"). It runs the words 14 16 14 16 9 20 13 after the same lead-in. Every bit changes about 17 ps after mclk rises, through the same path as in the first run. Both runs count runts on mclk (divider-mclk-runt.md). sequence_errors holds the wrong cycles and the runts of both runs, and mclk_runts the runts alone.

The results of the divider bench at wirescale = 1 are given in the following table (signoff sim of the divider bench under a scratch configuration, schematic, pre-layout). Doubled wire loads have not been rerun with these loads.

| Corner | sequence_errors | mclk_runts | Ring run frequency | Earliest p edge after mclk | Latest p edge after mclk | Least time from a p edge to out | mclk to out |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 3.632 GHz | 16.9 ps | 556.8 ps | 223.2 ps | 779.8 ps |
| ss | 0 | 0 | 3.582 GHz | 18.3 ps | 558.4 ps | 201.4 ps | 759.7 ps |
| ff | 0 | 0 | 3.568 GHz | 13.2 ps | 553.1 ps | 240.3 ps | 793.4 ps |

The p timing columns come from the kit-clock run. The bench runs its sequences near 3.6 GHz only. At 4.0 GHz the window was checked once in a scratch run at ss with the earlier bench loads and the words 16 15 16 31 8 31 9 22 9 16, which change range both ways with every bit moving. No cycle was wrong and mclk had no runt. The latest p edge came 507.4 ps after mclk rose and 183.5 ps before out rose, and mclk led out by 690.6 ps (current cell, schematic, pre-layout).
