# PFD: a latched output state lost in DC

## 1. Seen

The mismatch sweeps run in DC with up or dn held asserted. A .nodeset on up, upb and the arming node was not enough: the operating point came out with neither output asserted, and the bench stopped on its state check.

## 2. Cause

The PFD stores its state in a latch, so DC has two solutions. Once Newton needed gmin stepping the partial nodeset was lost, and the arming node (ux) discharged through rshunt, which leaves only the reset state.

## 3. Fix

Each state is first set by one clock edge in a 2 ns transient. The node voltages at its end are written as a .nodeset for every node of the DC sweep, and the bench checks at every sweep point that the PFD kept its state.
