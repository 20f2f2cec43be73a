# Loop deck loads and drivers

## 1. Seen

In the loop deck mclk drove only the ideal adc_bridge of the modulator, div carried 0.5 fF beside the PFD, and the modulus bits came from ideal 5 ps ramps with no source impedance. The bits overshot the rails by up to 100 mV. en was tied high, and the band code came from the supply rails.

## 2. Cause

The deck was written before the logic's clock tree and lock detector had a defined input, and the bridges stood in for the logic's output stage.

## 3. Fix

Every block of the loop now drives a kit cell or the logic's input, as listed below.

| Net | Load or driver in the loop deck |
|---|---|
| mclk | 1 fF wire and a BUFx2_ASAP7_75t_R, the root of the logic clock tree, which drives 20 fF and clocks the modulator |
| div | the PFD, 1 fF wire and two INVx2_ASAP7_75t_R inputs for the edge counter and the lock detector |
| p0 to p4 | INVx2_ASAP7_75t_R each, driven from its bridge (20 ps edges) through 1 kohm |
| en | INVx2_ASAP7_75t_R driven through 1 kohm, rising at 0.1 ns |
| ref | INVx2_ASAP7_75t_R driven through 100 ohm |
| hold, band0 to band4 | kit tie cells |

The modulator is clocked through the clock tree root, so its word changes about 100 ps after mclk rises (ff), inside the divider's window.
