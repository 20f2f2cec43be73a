# Tuning sweep of the model bench stops on its time step at ff

## 1. Seen

After the bias core and the ring's mirror were made four times as wide, the model bench stopped at ff with single wire loads: "Timestep too small; time = 5.51435e-08 ... trouble with node ibias" in the first tuning sweep (model bench at ff, wirescale 1, schematic). The step came at a change of band code, and the sweep ran at a 5 ps cap. ff with doubled wire loads, tt and ss ran.

## 2. Cause

The sweep changes the band pins through 1 kΩ in 20 ps while the ring runs near 9 GHz, and a full 5 ps step across that change left no convergent later step at the ring's mirror node. The device state was not traced.

## 3. Fix

The tuning sweeps take a 3 ps cap. Copies of the failing deck ran to the end at 4 ps and at 3 ps (scratch runs at ff, schematic), and 3 ps was taken to leave room at the other conditions that the tracking bench sweeps.
