# Band coverage over the corners needs about 2 GHz/V

## 1. Seen

With a gain near 1 GHz/V at 3.625 GHz a band spans about 7% of its frequency over the control window. The bank that covers 3.1 to 4.1 GHz at ss and ff then cannot also keep 40% overlap between adjacent bands, and a first sizing with 8% spans left the top band at ss with a step of 7.3% against a span of 11.2% (38% overlap, scratch run at ss, schematic, pre-layout).

## 2. Cause

The frequency of the bank-dominated bands scales with the bias current over the capacitance. The bias block gives 10.0 µA at tt, 8.1 µA at ss and 13.2 µA at ff because its current follows 1/rscale, while the bank follows cscale. Code 31 therefore runs 0.65 times its tt frequency at ss and 1.6 times at ff. The bank must span about 3.5 to 1 at tt, and a 5-bit binary bank with that range has a first step near 6% of frequency at the fast end, which a 7% band span cannot overlap by 40%.

## 3. Fix

The control current slope was raised until a band spans 11 to 14% of its frequency. The gain at 3.625 GHz is then 1995 MHz/V at tt, 1626 MHz/V at ss and 1913 MHz/V at ff, about twice the first-cut loop value, and the loop filter must be computed from these figures. The fixed load (4 fF per stage) and the bank give a top band of 4.22 GHz at ss and a bottom band of 2.84 GHz at ff, with a least overlap of 47.5% at ss (ring bench, schematic, pre-layout).

Note that the same spread puts band 0 at 9.04 GHz at ff with vctrl at 0.45 V, and higher with vctrl at vdd. The divider's top rate is held to the ring's fastest frequency, so this figure bears on the divider as well.
