# Ring gain after the starving current was split

## 1. Seen

fujor_ring had one stacked diode of 48 fins carrying the bias current and the control input's current, mirrored by 32-fin starve stacks. The first split gave the fixed branch a 27-fin diode with 18-fin starve stacks and the control branch a 21-fin diode with 14-fin starve stacks, both at two thirds as before. At tt the ring bench then read 4480 MHz/V at 3.625 GHz against 4706 MHz/V, a least gain in 3.2 to 4.0 GHz of 3481 MHz/V against 3660 and a most of 7080 MHz/V against 6739 (`signoff sim` of the ring bench at tt, build/signoff/trim.sim.ring_tt, schematic, pre-layout, with the trim at mid-code). The band ends and the overlap moved by under 1%.

## 2. Cause

The lower half of each diode is lvt and the starve devices are slvt, so a mirror's ratio depends on its current density. In the single diode the density followed the sum of both currents. Now the control diode alone carries the control current, from about 0.5 µA a fin at vctrl 0.2 V to 2.2 µA a fin at 0.45 V, while the fixed diode stays near 1.2 µA a fin. The control mirror therefore gives less at the low end of the window and more at the high end than before.

## 3. Fix

The control diode has 20 fins, so its starve stacks mirror 0.7 of its current. At tt the ring bench then read a least gain of 3593 MHz/V (-1.8%) and a most of 7289 MHz/V (+8.2%), with every ring row met. The gain at 3.625 GHz read 5613 MHz/V, because that figure is taken in the band that reaches 3.625 GHz nearest the window middle, and a different band does so now (the ring power at 3.625 GHz moved from 148.5 to 126.3 µW with it). At ss the least and most gains read 2821 and 5915 MHz/V against 3004 and 5670, and at ff 4804 and 8047 MHz/V against 4825 and 6966 (ring bench at ss and ff, build/signoff/trim.sim.ring_ss and trim.sim.ring_ff). The gain curve of the single mirror cannot be matched at both ends by one ratio. The model bench at tt kept every loop row met with the split ring (63.41° of phase margin and 2.653 MHz of bandwidth, build/signoff/trim.sim.model_tt), and the most gain at ff, 15% above before, was not run through the model at ff.
