# PFD: no operating point at -40 °C

## 1. Seen

At -40 °C (ff and also tt models) the operating point of fujor_pfd failed in every run with rst high: gmin stepping, source stepping and the transient fallback all stopped with "timestep too small". Removing any single device did not help, and at 0 °C or above it converged.

## 2. Cause

In reset several stack nodes (um, uk, dm, dk, ra, rb) sit between two off devices. At -40 °C their leakage is so small that the Jacobian is numerically singular, and the gmin that ngspice adds does not reach the OSDI devices.

## 3. Fix

Every deck of the pump bench adds `.option rshunt=1e9`, 1 nS from each node to ground, which makes the operating point converge at every corner and moves the pump currents by less than 10⁻⁵ of their value. This is open for the other decks that hold the PFD (settle, cycles and loop): they need the same option or another way to their first operating point.

## 4. Start without an operating point

A deck that starts with uic needs no operating point. The PFD was checked in scratch transients at tt and ff that start from every node at 0 V, with fujor_pump, fujor_filter and fujor_bias attached and ref and div at 250 MHz through 1 kΩ and kit inverters, div lagging by 0.6 ns (schematic, pre-layout). With rst low from the start, up and dn settle low within 0.1 ns and the first ref edge gives the first up pulse. With rst held high for 5 ns and then released, the outputs stay low until the first ref edge after the release. In every case each cycle gives one up pulse of 639 ps (tt) or 627 ps (ff) and one dn pulse of 44 ps (tt) or 31 ps (ff), and no spurious pulse or stuck state was seen. The PFD therefore starts cleanly under uic at both corners. The pump does not, as described in the note on the pump's uic start.
