# Kit buffer stalls the co-simulation transient

## 1. Seen

With each modulus bit driven from a dac_bridge into BUFx2_ASAP7_75t_R, the co-simulation transient at tt stayed at its first time points for over 100 s of CPU and never reached 2 ns. The same deck without the buffers runs normally. A BUFx2_ASAP7_75t_R alone has no operating point with its input at 0 V, 1 µV or 1 mV ("Timestep too small", trouble at its internal node n_m0_g), and converges with the input at 0.1 V or above. Driven from an ideal pulse source, a lone buffer needs about 15 Newton iterations per time point while its input is low, against 2 for INVx2_ASAP7_75t_R (scratch runs at tt, 4 ns, 1 ps step cap).

## 2. Cause

The first stage of the buffer cell is drawn with its drains on the rails (NM0 has its drain on VSS, NM3 on VDD). With the input at ground, the NMOS sits in reverse mode with zero gate-drain voltage, where the BSIM-CMG model through OSDI returns NaN or converges badly. The bias block's start-up note saw a similar failure go away with gate tunnelling turned off, so the tunnelling terms are the likely source. The root cause in the model was not traced further.

## 3. Fix

The bridge now drives inverted bits (~p0_d to ~p4_d) into INVx2_ASAP7_75t_R, whose output stage matches the buffer's (two fingers of 3 fins), so p0 to p4 keep their polarity and real edges. This also costs 4 devices per bit in the loop run instead of 6. Any deck that drives BUFx2_ASAP7_75t_R from a source held at 0 V meets the same failure.
