# Co-simulated modulator reports a time reversal

## 1. Seen

In the staged loop run (behavioural PFD, pump and ring, transistor divider, tt) the log held five lines such as `Error: time reversal (1.6927e-08->1.692590587e-08) in Icarus Shim VPI!` in the first 140 ns. Each step back was 1.1 to 1.2 ps. signoff voids a run whose log holds an error line.

## 2. Cause

When ngspice rejects a time step after the Icarus side has already advanced to it, the shim finds the Verilog time ahead of the new target. It reports this as a time reversal once the gap is more than one tick of the simulation's time precision, which was 1 ps, and goes on.

## 3. Fix

The wrapper's timescale is 10 ps with a precision of 10 ps (`timescale 10ps / 10ps`), larger than any step back of the loop run, whose largest step is 4 ps. A 10 ps unit with a 1 ps precision was tried first and still gave the messages, because the shim counts in the precision. The modulus word is then placed to within 10 ps, which is far inside the divider's 500 ps window for a new word.
