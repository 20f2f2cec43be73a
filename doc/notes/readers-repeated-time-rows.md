# Records repeat a time inside the record at breakpoints

## 1. Seen

The shared wrdata reader (tools/waves.py) refuses any time that does not increase, apart from one repeated last row. Fed the ring bench's records of a run at tt (schematic), it refused both ring.dat and ring_start.dat, which hold 70 consecutive rows with the time 16.38 ns. The earlier readers had treated these rows in three ways: tools/tuning.py kept them in the tuning record and dropped them from the start record, and the blocks and noise benches would have refused them.

`make cosim-check` failed in the same way, on 26 rows at 9.75 ns in its waveform record. The earlier copy of benches/cosim/check_cosim.py refused that record too ("time does not increase"), so the check failed before the reader was shared.

## 2. Cause

16.38 ns is the end of a vctrl plateau, a breakpoint of the vset source, and 9.75 ns is a falling edge of the co-simulation's clock source. ngspice took many steps at each of these points, each shorter than the 1e-18 s that wrdata's eleven significant digits resolve there, so the rows print one time while their values still move.

## 3. Fix

The records that meet this (the tuning table and the start record in tools/tuning.py, and the co-simulation record in check_cosim.py) ask the reader to drop every row that repeats the time of the row before, keeping the first one. A time that falls still fails there, and every other record keeps the strict rule. With this reader the ring bench gave the same ten figures at tt as the sign-off run, to every printed digit, and the co-simulation check decoded the same 50 moduli with no mismatch as the earlier decoder does on the same rows (scratch runs, schematic).

Printing more digits (`set numdgt`) would also separate the rows, but it changes every value that the benches read, so it was not done.
