# fujor_bias: temperature coefficient of the bias current

## 1. Design

The ring's starving current is mirrored from ibias_ring, so a plain PTAT bias (about 0.34 %/°C) would move the ring by about 13 MHz/°C and a locked loop could leave its band over temperature. The core of fujor_bias is therefore not the usual beta multiplier with two devices of one flavour. The diode Ncore_diode is an rvt device at low current density (6 fins) and the degenerated device Ncore_degen is an slvt device (2 fins). The current is set by the threshold step between the two flavours across Rcore, and that step changes little with temperature. The ratio of fins sets where the PTAT part of the gate voltage difference cancels the drift of the threshold step. The current still scales with 1/rscale, because Rcore sets it.

## 2. Results

The following table gives ibias_ring at tt (0.70 V) with a diode-connected pmos_lvt load of 4 fins, from the schematic (pre-layout), by a plain ngspice operating point at each temperature.

| Temperature | ibias_ring | Pin voltage |
|---|---|---|
| -40 °C | 10.37 µA | 0.362 V |
| 25 °C | 10.39 µA | 0.384 V |
| 125 °C | 10.84 µA | 0.421 V |

The mean slope is about 0.03 %/°C, roughly a tenth of a plain PTAT bias. Most of the rise above 60 °C comes from the higher pin voltage of the load and the output conductance of Ncopy_ring.

## 3. Other corners

The bias bench gives the following currents and vmid from the schematic (pre-layout), each measured 0.28 µs after the 10 ns supply ramp.

| Corner | ibias_cp, ibias_ring | vmid |
|---|---|---|
| tt (0.70 V, 25 °C) | 10.39 µA | 0.332 V |
| ss (0.665 V, 125 °C, rscale 1.2) | 8.35 µA | 0.316 V |
| ff (0.735 V, -40 °C, rscale 0.8) | 13.80 µA | 0.349 V |

The core has since been made four times as wide and then stacked (Ncore_diode 24 fins, Ncore_degen two of 16 fins in series) with the wider band span (doc/runs/tracking_landing.md).
