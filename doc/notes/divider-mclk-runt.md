# Runt on the logic clock with the ring as the clock

## 1. Seen

In the whole transistor loop at tt (staged loop deck, 24 ns, ring at band code 01001 and about 3.7 GHz), mclk rose to 0.385 V for about 50 ps at 4.91 ns, in a cycle of modulus 14 with cell 3 parked and about 1.8 ns before the expected rising edge of out. The modulator's adc_bridge took it for an mclk edge and loaded the next word (16) at once, so that cycle lasted 30 input periods. The same happened two cycles later, and the run held three divider cycles of 30, 13 and 30 periods. The divider bench passed at every corner at that time, because its clock came from kit inverters and mclk was loaded by BUFx2_ASAP7_75t_R.

A scratch run with fujor_ring (band code 01001 at tt, 00010 at ss, 11000 at ff, vctrl 0.35 V at tt and 0.325 V elsewhere), fujor_bias, fujor_outbuf into 50 fF and the divider at a fixed modulus 14 from tie cells showed the runt once a cycle at every corner, with mclk loaded only by cell 1 (schematic, pre-layout). The peaks are listed below.

| Corner | Ring frequency | Runt peak | Cycles of the wrong length |
|---|---|---|---|
| tt | 3.68 GHz | 0.386 V | 0 |
| ss | 3.58 GHz | 0.41 V | 0 |
| ff | 3.57 GHz | 0.355 V | 0 |

With a fixed word the runt does no harm, but any logic clocked by mclk sees an extra edge.

## 2. Cause

mclk is the modout of cell 2. In the first cell design n2m was discharged in every high phase of the cell clock and pulled up through the header after the clock fell. The clocked PMOS of the modout stage turns on at the same clock edge, so while n2m was still low the stage pulled modout up. Where modout had to stay low (n1 low, or modin low), modout therefore rose until n2m crossed the threshold of Nmodout_pulldown. In cell 2 with cell 3 parked, n2m charged through the 2-fin Nn2m_pullup alone, and the peak reached 0.39 V. With cell 3 in use the same race gave 0.27 to 0.30 V in the loop run. The divider bench loaded mclk with a kit buffer, which lowers the peak, and counted only cycles of the wrong length.

The modout stage also floats while the clock is high, and zm, charged to vdd during the low phase, shared its charge with a low modout at each rising clock edge. That raised mclk by about 0.15 V between its edges.

## 3. Fix

n2m is now discharged only when modout is due to rise, that is while the clock is high with n1 and modin both high. The discharge runs through Nn2m_modin (gate modin) and Nn2m_n1 (gate n1) into n2a, which Nn2a_clock (now 2 fins) discharges during the same phase. In every other cycle n2m stays high through the falling clock edge, Nmodout_pulldown holds modout low, and no race is left.

Two more changes make this hold.

- n2m has its own header (Nn2m_header, 2 fins). Through the shared header a high n2m would drain into n2a through Nn2a_n1 and Nn2a_swallow while the clock is high. The modin pull-up of the first design (its N9) is no longer needed, because o is low for exactly one clock period, so n2m is still high from the cycle before whenever modin is low at the discharge.
- The clocked PMOS of modout (Nmodout_clock) is now next to the output. zm then charges to vdd only while n2m is low, which is when modout is high or about to rise, so it never dumps onto a low modout.

The cell keeps 24 devices and the same port list. The divider's contract is unchanged. modin must now settle before the clock of its cell rises, half a clock period earlier than before, but the top rate did not fall (19.0 GHz at ff in the divider bench, against 18.0 GHz for the first design in a scratch top-rate search, schematic, pre-layout).

The staged loop deck, rerun for 24 ns with the new cell at tt, held six divider cycles of 14, 14, 16, 13, 15 and 14 input periods, each the word that the modulator had loaded. mclk had no excursion above vdd/4 outside its six pulses, and its highest level away from them was 8 mV (schematic, pre-layout).

## 4. Remaining effect

A high mclk now floats above vdd. The rising edge of the cell 2 clock couples through Nmodout_clock, and cell 1's n2m couples through the channel of its Nn2m_modin, whose gate is mclk. mclk reached 0.80 V in the loop run at tt and 0.89 V in the ring run of the divider bench at ff, with the bridge as its only outside load. Nn2m_modin and Nn2m_n1 have one fin each to keep this coupling small (0.97 V with two fins each, scratch run at ff). A kit buffer on mclk, as the contract allows, lowers the peak to 0.82 V at ff (kit-clock run of the divider bench).

## 5. Check

The divider bench now also runs a modulus sequence clocked by fujor_ring, at the band nearest 3.5 GHz in a scan of the ring at the run's conditions, vctrl at 0.325 V and the word changed about 17 ps after each rising edge of mclk through 1 kohm and one kit inverter a bit. mclk carries the root buffer of the div_clk tree (divider-bench-loads.md). In both sequence runs every excursion of mclk above vdd/4 must reach 3·vdd/4 within 50 ps, and each divider cycle must hold exactly one such edge. Runts and missing or extra edges are printed as mclk_runts and are also counted in sequence_errors, which the project's row divider_sequence holds at 0. With the first cell design in a scratch copy of the ring run at tt the check found 14 runts and one wrong cycle. With the current cell both figures were 0 at tt, ss and ff, with single and doubled wire loads and the earlier bench loads, and they are 0 at tt, ss and ff with the present loads at single wire loads (divider bench, schematic, pre-layout). With the buffer on mclk the highest level of mclk in both runs is 0.741 V at tt, 0.691 V at ss and 0.794 V at ff.

The 20 fF of the tree must not hang on mclk itself. In a scratch copy of the ring-clocked run at tt with the 20 fF on mclk and no buffer, every word still got its own cycle, but mclk rose in about 430 ps from 10% to 90% of vdd, every edge counted as a runt (24), and mclk led out by 592 ps instead of 773 ps.
