# Kit buffer held at 0 V slows the transient

## 1. Seen

The first divider sequence run, with each p bit driven from a dac_bridge straight into BUFx2_ASAP7_75t_R, ran at about 36 s of CPU per ns instead of 3 s per ns. The step stayed normal until the first word with a zero bit reached the buffers. A scratch run with one BUFx2_ASAP7_75t_R input held at 0 V by a DC source took 26 s for 1 ns, 15 s with the source at 1 mV, and 3 s with a kit inverter driving the buffer (tt).

## 2. Cause

The extracted buffer is slow to solve with its input pinned by an ideal source at the rail. The root cause in the model or the simulator is not known. The modulator deck of the loop run met the same buffer and drives the divider from kit inverters for this reason.

## 3. Fix

The divider bench drives every BUFx2_ASAP7_75t_R input from an INVx2_ASAP7_75t_R, and the bridge drives the inverted bit. The path from the rising edge of mclk to a p pin is then about 26 ps with no machine delay (tt), and the bench subtracts this from the late delay.
