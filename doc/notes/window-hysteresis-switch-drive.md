# Window detector: reference followed vctrl through a half-on switch

## 1. Seen

In a prototype of fujor_window, the hysteresis switches of the high comparator were single pmos devices driven by the second-stage output hi_b and by hi. In a slow-ramp transient at tt, -40 °C and 0.665 V, the high comparator released at 0.4114 V against a rising threshold of 0.4231 V at 40 mV/µs, and at 0.4017 V at 10 mV/µs, where the taps were 5.1 mV apart (scratch transients of the prototype netlist, schematic, pre-layout). A slower ramp gave more hysteresis, so the error was not the comparator's delay. During the release hi_ref followed vctrl down while hi_b sat near 0.3 V.

## 2. Cause

hi_b is an analog node that passes slowly through mid-rail as vctrl moves. With hi_b near 0.3 V the switch to hi_down was barely on and the switch to ibias was off, so hi_ref was held only weakly. Gate leakage of the 96-fin input device pulled hi_ref towards its source, which follows vctrl, and the comparator settled at balance with hi_ref tracking vctrl instead of tripping.

## 3. Fix

Each tap is now selected by a transmission gate of one slvt fin per device, driven from the full-swing output (hi, lo) and its complement from a one-fin inverter (hi_n, lo_n). One gate is always fully on, and each reference node carries 20 fF (Chi_ref, Clo_ref) against the charge kick of the switches. On the final cell the window bench measured 4.78 to 5.16 mV of hysteresis at tt, ss and ff and their extremes (`signoff sim` of the window bench, schematic, pre-layout).
