# Loop deck ran its transient twice

## 1. Seen

A loop bench run at tt wrote its waveforms after 320 ns and then started a second transient, which could not load the co-simulated modulator again ("This VVP simulation has already run and can not be reused") and logged mismatched XSPICE port counts. signoff counts such a line as an error, so the run would have been voided after twice the CPU time.

## 2. Cause

In batch mode ngspice runs the deck's own analysis cards after the .control block, although the block had already run the transient with `run`.

## 3. Fix

The .control block of the loop deck (benches/loop/loop.sp) ends with `quit`. No other bench holds both a `run` command and an analysis card.
