# Divider bench ran out of time in the whole sign-off run

## 1. Seen

In a whole `signoff run` on a clean clone, with every bench of the three corners running side by side, the divider bench at ss had not finished after its 20-minute allowance at both wire-load settings, so divider_margin and divider_sequence gave no value there. The same bench had taken 13 to 14 CPU-minutes per setting when run alone at ss.

## 2. Cause

The bench runs four transients (top-rate search, power, and the modulus sequence with a kit-inverter clock and with the ring as clock), and signoff starts the two wire-load settings of every corner at once beside the other benches, so on a loaded machine its wall time passed 20 minutes.

## 3. Fix

The bench's allowance in signoff/fujor.toml is 45 minutes. The whole sign-off run has not been repeated with it.
