# PFD: no operating point at -40 °C

## 1. Seen

At -40 °C (ff and also tt models) the operating point of fujor_pfd failed in every run with rst high: gmin stepping, source stepping and the transient fallback all stopped with "timestep too small". Removing any single device did not help, and at 0 °C or above it converged.

## 2. Cause

In reset several stack nodes (um, uk, dm, dk, ra, rb) sit between two off devices. At -40 °C their leakage is so small that the Jacobian is numerically singular, and the gmin that ngspice adds does not reach the OSDI devices.

## 3. Fix

Every deck of the pump bench adds `.option rshunt=1e9`, 1 nS from each node to ground, which makes the operating point converge at every corner and moves the pump currents by less than 10⁻⁵ of their value. This is open for the other decks that hold the PFD (settle, cycles and loop): they need the same option or another way to their first operating point.
