# Pump: hold buffer too weak for the recomputed filter

## 1. Seen

With the recomputed filter (R1 2.7 kΩ, C1 110 pF) the pump bench gave hold_error_mv 4.56 at tt and 6.42 at ss, against the specification's 5 mV (schematic, pre-layout, `signoff sim signoff/fujor.toml pump`). In a scratch load-regulation transient at tt the error grew from -3.1 mV at 75 µA to -5.8 mV at 150 µA.

## 2. Cause

C1 now charges through R1 with up to vmid/R1, about twice the 60 µA that the buffer was sized for. The error had two parts of similar size at tt. The switch Nhold_switch (400 fins) dropped 2.3 mV at 113 µA, about 20 Ω, and 29 Ω at ss. Nbuffer_output (96 fins) had its gate at the diode voltage of Nbuffer_load_diode only near 60 µA, so at the higher load the first stage, whose gain is only about 20, carried a systematic offset of 2.2 mV at tt and 3.7 mV at ss.

## 3. Fix

Nhold_switch has 2400 fins. Nbuffer_output has 320 fins, which moves the balance of the first stage to 100 to 150 µA of load. The standing sink Nbuffer_sink has 2700 fins and Rbuffer_sink is 0.78 kΩ (2.25 Icp in place of 1.5 Icp), which lowers the ratio of the largest to the smallest Nbuffer_output current and with it the swing of the Nbuffer_output gate over the load range. The device count stays at 28. hold_error_mv is now 0.34, 0.26 and 0.30 mV at tt, ss and ff, and the error over 0 to 150 µA of load stays within +2.3 and -1.5 mV at every corner. A sense switch that takes the buffer feedback from vcp in hold (two more devices) was tried and left out, because it gained only about 0.7 mV at 150 µA over the wider Nhold_switch.
