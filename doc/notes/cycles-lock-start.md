# Ten-cycle bench: start checked against its lock point

## 1. Seen

The loop bench of the first loop started 9.5 mV off its lock point and ended inside its settling tail (the review of the first loop, section 1). The ten-cycle bench judges cycle counts and the sign of the correction, not settling, but a start off lock would move its mean error and vctrl over its ten cycles, so it was checked in the same way.

## 2. Start

The bench presets vcp, vctrl and vc1 to one control voltage, the lock point of the band that its own band search keeps, fitted on a line through two ring runs 10 mV either side of a first solve, each measured over 4 ns after 6 ns of settling with the loop's loads. The first reference edge is placed on the first divider edge less the delay of the reference inverter, so the run starts at zero lag. The pump's static offset (about 15 to 25 ps in the settling runs) is not preset, and in ten cycles the loop moves the phase by far less than that offset.

The bench now prints two figures of the locked run. error_drift_ps is the mean phase error of the last five reference cycles less that of the first five, with the modulator's steps taken out by the counted oscillator edges. vctrl_drift_mv is the same difference of vctrl averaged over whole reference cycles.

## 3. Result

At tt (`signoff sim` of the ten-cycle bench on the working tree, schematic, pre-layout, 690 CPU-seconds) the lock point was 320.31 mV in band 11, the ring ran 0.34 MHz under the target over the ten cycles, error_drift_ps was 1.34 and vctrl_drift_mv 0.176. Both lie under the settling limits of the lock judge (5 ps between blocks and 0.5 mV), and vc1 stayed within 12 µV of its preset. The phase error with the steps taken out moved from 0 to 3.9 ps over the first three cycles, where the words 15 and 18 give lags of -250 and +254 ps, and then held within 0.8 ps. The start was not changed. ss and ff were not run for this check.
