# Pump: matching amplifier out of headroom at vcp 0.2 V

## 1. Seen

At ss and vcp 0.2 V the replica node sat 20 mV below vcp and the mismatch rose to 2.5%. The other corners and the rest of the window stayed under 0.4% (schematic, pre-layout, scratch DC sweep of the pump with fujor_bias).

## 2. Cause

The PMOS input pair was SLVT, so at low common mode its sources sat only about 0.1 V above its drains. The drain of Namp_vcp is vbn, which was near 0.31 V with RVT sinks, and Namp_vcp dropped into triode.

## 3. Fix

The sinks Ndown_sink, Ndown_replica and Nbuffer_sink are LVT, which lowers vbn to about 0.24 V at tt and 0.18 V at ss. The input pair is LVT with 120 fins and the load mirror has 40 fins, which also lowers the amplifier offset in the mismatch seeds.
