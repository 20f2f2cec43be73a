# Window detector: thresholds and offset at 125 °C

## 1. Seen

Two versions of the window detector failed at 125 °C (DC sweeps of the bench's kind, schematic, pre-layout).

1. With lvt pmos inputs and degenerated rvt loads, the low comparator's rising threshold moved from 0.2459 V at tt to 0.2637 V at tt, 125 °C, 0.665 V and to 0.2752 V at ss, 125 °C, 0.735 V, and its hysteresis fell to 1.6 mV (scratch sweeps of one copy).
2. With the second-stage sink at half the replica's current from a two-fin mirror, the first `signoff sim` of the window bench at tt gave a 3-sigma offset of 29.41 mV at 125 °C and 0.665 V and 25.15 mV at 125 °C and 0.735 V, against 6.5 to 6.7 mV at the other conditions, and one seed put the high comparator's rising threshold at 0.4424 V.

## 2. Cause

1. At 125 °C the lvt input pair of the low comparator ran near zero gate drive, so its common source sat at 0.289 V while the load diode sat at 0.263 V. The input devices were left with 26 mV across them.
2. The second stage of the high comparator tripped only when its degenerated replica carried half its balance current, about 47 mV above the first stage's balance at 125 °C. There the first stage had nearly reached its upper rail, so the trip point depended on the mismatch of the two-fin sink and its diode, divided by little gain.

## 3. Fix

1. The low comparator's inputs are now rvt (128 fins), whose higher threshold lifts the common source above the load, and the loads are rvt with 50k of degeneration. The high comparator keeps lvt inputs, with lvt loads for headroom at -40 °C and 0.665 V.
2. The sink (Nhi_sink) and source (Nlo_source) now carry the replica's full balance current from 16 fins, mirrored from an 8-fin diode, so the second stage trips at the first stage's balance. The same bench at tt then gave a 3-sigma offset of 6.07 to 7.61 mV at every condition, with the worst margin at 29.31 mV.
