# Pump: first hold drive too weak to source at ss

## 1. Seen

The first hold drive added only the hold bias, the hold sink (140 fins, about 700 µA at tt) and a hold tail of 20 µA from vbh beside Nbuffer_tail, and left Nbuffer_output (320 fins) to source in hold. It pulled vcp from vdd to within 1.5 mV of vmid at every corner, but from 0 V the error over the first count reached 4.65 mV at ss, and the hold run of the pump bench (C1 from 0 V, 16 to 24 ns) gave 4.72 mV at ss against 2.80 mV before the change (scratch runs of the pump bench's decks at ss, schematic, pre-layout). At tt and ff the two figures were 2.55 and 2.65 mV, and 1.94 and 2.04 mV.

## 2. Cause

With the fixed sink in place, Nbuffer_output must carry the sink current plus the charge of C1, so its current in hold spans about 0.4 to 1.1 mA at tt instead of 0.1 to 0.4 mA. A DC sweep of vcp in hold at ss showed that the first stage of the buffer has a gain of only about 12 there, so the swing of ob across that span left about 9.5 Ω of output resistance at the idle node, and Nhold_switch adds about 4.5 Ω between the idle node and vcp. The balance point of the first stage also lay below the current needed at zero load, so the error was largest when the buffer sourced.

## 3. Fix

Nhold_output (1280 fins) is passed the gate voltage ob in hold, which lowers the current density of the output stage and moves the balance of the first stage to the middle of the hold current range. Nhold_replica keeps vbn at its normal value in hold, so the hold tail was dropped. The sink was widened to 180 fins. In DC sweeps in hold at ss (scratch runs, schematic, pre-layout) the error at the largest source and sink loads fell from -4.91 and +2.13 mV to -2.09 and +2.24 mV, and the pump bench's hold from the rails now gives at most 2.001 mV at ss (note on the pump's hold drive). Nhold_switch was not widened, because that would load vcp in lock.
