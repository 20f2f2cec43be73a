# Pump: slow start of the sink bias under uic

## 1. Seen

In scratch transients that start from every node at 0 V (uic) with vcp and C1 preset to vmid, the sink gate vbn took about 100 ns at tt to reach its final 0.23 V (schematic, pre-layout). With the PFD clocked and hold low, vcp rose 19 mV more in the first 40 ns than in the same run started from an operating point. With hold high from the start, vcp rose to 0.43 V (tt) and 0.44 V (ff) within 5 ns. A load-regulation run started with uic and no load on vcp stayed with vcp near 0.67 V for over 100 ns.

## 2. Cause

Until vbn is up, Ndown_sink, Ndown_replica and Nbuffer_sink are off, so the up source drives vcp or the idle node with nothing to balance it. vbn is slewed by the 2.5 µA tail of the matching amplifier into Cpole (1 pF) and the gates of the sinks. rep starts at vdd because Nup_replica charges it first, and when vcp is also near vdd both amplifier inputs are off and vbn recovers only by leakage.

## 3. Fix

Open. On the chip hold stays high for microseconds after the bias starts, so the pump settles long before the loop is released. A deck that starts the loop with uic should preset vbn of the pump together with vcp (0.23 V at tt and 0.28 V at ff, from the operating point of the pump bench), or allow about 100 ns before its first measured cycle.
