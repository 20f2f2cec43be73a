# Modulator misses one div period at the slow corner

## 1. Seen

With div_clk at 836 ps, the first routed block missed setup at the slow corner by 623.8 ps (5% derate, SPEF of the routed block). The worst path ran from `handshake.div_K[0]` through the three chained 8-bit accumulators and the output sum to `mash.modulus[4]`, 1428 ps of data path through 34 cells, 15 of them full or half adders. The flow's own repair after clock tree synthesis reached -650.9 ps and stopped.

## 2. Cause

The 836 ps period is the divider output at modulus 8 from the fastest band at ff, which occurs only in the band search. fujor_mash computes each word in one cycle, with the sum of stage 1 feeding stage 2 and stage 2 feeding stage 3, so its path is three adders long. No sizing or buffering brings that under one period of the search rate at ss.

## 3. Fix

The modulator's word reaches the divider only after the search, through the mux on modulus. The ring then sits in the kept band near its target of at most 4.0 GHz, so a divider cycle is at least L - 3 = 9 ring periods, about 2.2 ns at 4.0 GHz and still about 2 ns at the top of a band. flow/constraint.sdc gives the paths into the accumulators, the carry registers and the modulus register two div periods (1672 ps) for setup and keeps their hold check at the same edge. During the search these registers may miss an edge, which is harmless because every value of them is a legal modulator state and the mux sends 8 to the divider. The LFSR keeps its one-period check, because a missed edge could leave it at zero, where it would stay and end the dither. ABC is also given the 836 ps period (ABC_CLOCK_PERIOD_IN_PS), because the flow takes it from the first `-period` of the SDC, which is a Tcl variable there, and had left it empty.

A modulator that meets the search rate itself would need a register between its stages (a pipelined MASH), which changes its output sequence and its bit-exact copies in the model and the co-simulation.
