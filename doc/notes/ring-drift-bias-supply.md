# Ring frequency follows the supply through the bias current

## 1. Seen

At a fixed band and vctrl the ring runs about 7% slower at 0.665 V than at 0.735 V (tracking bench, tt, schematic, pre-layout). Making the pull-down devices of the ring twice or half as strong left this step almost unchanged (-7.48% and -7.02% at -40 °C, band 11, vctrl 0.325 V, scratch tuning runs at tt), so the falling edge is not its cause.

Plain ngspice operating points at tt with fujor_bias, the ring's mirror diode and control path, and one starving stack with its drain held at 0.25 V gave the currents below (scratch runs, schematic, pre-layout, vctrl 0.325 V).

| Current at -40 °C | 0.665 V | 0.735 V | Change |
|---|---|---|---|
| Ring mirror diode | 12.45 µA | 13.53 µA | +8.7% |
| Starving stack | 73.97 µA | 79.83 µA | +7.9% |
| Control path through Rdegen | 2.51 µA | 2.53 µA | +0.8% |
| ibias_ring, pin at vdd - 0.317 V | 9.94 µA | 11.01 µA | +10.8% |
| ibias_ring, pin at 0.35 V | 9.95 µA | 10.69 µA | +7.4% |

## 2. Cause

The starving stacks copy the mirror diode with a nearly fixed ratio (5.94 at 0.665 V and 5.90 at 0.735 V), so the ring follows the diode current, and that current follows ibias_ring. The core of fujor_bias gains about 3% over the supply range (the voltage across Rcore moved from 78.6 to 81.1 mV), because Nmirror_copy and Ncore_degen are single devices whose drains move one for one with vdd. The pin of ibias_ring sits one PMOS gate voltage below vdd, so the output conductance of Ncopy_ring adds another 3.5%.

## 3. Fix

No fix has landed. A scratch copy of fujor_bias, at the sizes it had before its core was made four times as wide, was measured as the second design attempt in Tracking attempts, section 3. It stacks N1, N4, N5 and N6 (now Nmirror_copy, Ncore_degen, Ncopy_pump and Ncopy_ring) as two devices with one gate each, feeds a 120k resistor from vdd into the tail to cancel the core's remaining slope, and sets R1 (now Rcore) to 6k and the sinks to 17 fins a device to return ibias_ring to about 10 µA. The same operating points then gave ibias_ring rises of 1.9%, 1.5% and 1.3% from 0.665 to 0.735 V at -40, 25 and 125 °C, and the ring's step at -40 °C fell from -7.17% to -3.62% (band 11, vctrl 0.325 V, scratch tuning runs at tt with the ring unchanged).

With the stacked core the start-up inverter's output (kick) rose to 0.19 V at 125 °C and 0.735 V, and ibias_ring stepped up by about 4% at that condition alone, which points to the start-up pull N9 (now Nstart_pull) conducting. N8 (now Nkick_n) was widened from 2 to 4 lvt fins in the same copy to hold kick lower. The bias bench has not been run on that copy, so its start-up is not yet shown.

The stacked bias landed later with the wider band span, at Rcore 1.5k·rscale and Rtrim 30k·rscale for the four-times-wider core (doc/runs/tracking_landing.md).
