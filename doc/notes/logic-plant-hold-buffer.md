# Plant hold buffer with measured limits

## 1. Seen

The logic bench's plant set vcp to vmid at once while hold was high, with no limit on the current. The review of the signed-off design, section 1, found that the pump's hold buffer sinks 40 µA at vcp = 0.30 V, 20 µA at 0.65 V and 2 µA at 0.70 V at tt, while pulling C1 back from the supply needs (vdd - vmid)/R1, about 470 µA at ff. No case of the bench could therefore fail for a buffer that cannot pull vcp down.

While the table-driven hold was written, tests/test_plant.py hung in its first run with it.

## 2. Cause

The ideal hold was a modelling choice that power-up (C1 from 0 V) never exposed. The hang came from the grid on which the hold segment is chosen. A grid point taken as (floor(t/0.5 ns) + 1)·0.5 ns fell back onto t itself when t was a grid point that floating point had rounded down, so the step became zero and the loop never advanced.

## 3. Fix

While hold is high the plant drives vcp with the buffer's measured DC current at the present vcp, read from the corner's hold table (the logic bench's note, section 1). The next grid point is moved one step on when it does not lie ahead of t. tests/test_plant.py checks the charge moved by a constant source and sink against I·t, the hold point of a table against its zero crossing, a sink that collapses near the supply against the charge it may remove, the source limit at power-up, that the result does not depend on how a span is split, and the reader against a missing file and every kind of garbled table. The model bench passes its corner's table to the lock-time run.
