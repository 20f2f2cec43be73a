# Bias bench: start-up row missed at fast hot with slow passives

## 1. Seen

At ff, 125 °C and 0.665 V with rscale and cscale at 1.2, the bias bench printed started = 0 and restarted = 0 (make crossings, schematic, pre-layout). The bias had started. Both outputs gave 10.151 µA after the fast ramp, after the enable cycle and after the slow ramp, and vmid was 0.315 V. The same bench gave started = 1 at the other three crossings and at tt, ss and ff.

## 2. Cause

The bench counts a start only when both currents lie within 20% of 10 µA/rscale, which is 6.67 to 10.0 µA at rscale 1.2. The current of the beta multiplier is set by Rcore, but it does not scale as 1/Rcore, because the gate voltage difference of Ncore_diode and Ncore_degen grows as the current falls. An operating point of the bias with the bench load gives the following product of current and rscale at each point (scratch runs, schematic, pre-layout).

| Point | ibias_cp | Current times rscale |
|---|---|---|
| tt, 25 °C, 0.70 V, 1.0 | 10.39 µA | 10.39 µA |
| ss, 125 °C, 0.665 V, 1.2 | 8.35 µA | 10.02 µA |
| ff, -40 °C, 0.735 V, 0.8 | 13.80 µA | 11.04 µA |
| ss, -40 °C, 0.665 V, 1.2 | 8.05 µA | 9.66 µA |
| ss, -40 °C, 0.665 V, 0.8 | 10.42 µA | 8.33 µA |
| ff, 125 °C, 0.665 V, 0.8 | 13.04 µA | 10.43 µA |
| ff, 125 °C, 0.665 V, 1.2 | 10.15 µA | 12.18 µA |

Between rscale 0.8 and 1.2 the current moves roughly as rscale to the power -0.62 at both process ends. The spread of the product (8.33 to 12.18 µA) nearly fills the bench's window of 8 to 12 µA, and the fast hot point with slow passives lies 1.5% above it.

## 3. Fix

None yet. Scratch operating points with Ncore_degen at 3 or 4 fins widened the spread (9.67 to 13.65 µA and 10.15 to 14.11 µA), and Rcore alone can only move the whole spread, which would leave one end on the edge of the window at 8.2 kOhm. The start-up figure of the bench also judges the level of the current. A figure that judges start-up alone, against the current of the bias's own operating point at the same conditions, would separate the two, and the spread of the current would then be a figure of its own for the loop model.
