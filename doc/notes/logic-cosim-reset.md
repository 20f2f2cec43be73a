# Reset held from time zero is missed in simulation

## 1. Seen

In d_cosim, with rstn low from time zero and released at 3.6 ns, the modulus bits stayed at 0 until the first divider rising edge at 1 ns and only then showed the reset value 14. Had no divider edge come before rstn rose, the registers would have left reset unknown. The Icarus testbench showed the same thing: a reset variable initialised to 0 gave an unknown modulus during reset.

## 2. Cause

fujor_mash resets on the negedge of rst_n. d_cosim sets its inputs before the Verilog run starts, and a variable initialised at its declaration gives no event either, so the flip-flops never see that edge. At the next clock edge the level is read and the reset applies, which is why it showed up late.

A second trap of the same kind was met in the testbench. A variable declared with an initialiser inside a procedural block is static in Icarus and takes its value at time zero, so a copy of K taken mid-run held the starting value. The copy is now assigned in the procedure.

## 3. Fix

The co-simulation wrapper holds the internal reset high for the first picosecond and then follows rstn, so a reset that is low from time zero makes a negedge at 1 ps. The modulus bits now read 14 from 6 ps onwards (scratch d_cosim run with ideal sources). The testbench lets rst_n start unknown and drives it low at 1 ps, as at power-up. The product RTL is unchanged, because a real flip-flop resets on the level.
