# Loop start sweep

This page is written by `make loop-sweep` (tools/loop_sweep.py) and is not edited by hand.

## 1. Runs

Each run is the loop deck of benches/loop.py (schematic, pre-layout, at the bench's step cap) for 150 ns, started at the corner's own lock point with the first reference edge (tfirst) at 3.80 to 4.00 ns in 20 ps steps. The deck starts from an operating point found with the filter nodes, the idle PFD, the ring stages and the divider held. A run passes when its data reach the end time and its log holds no "XSPICE time is behind vtime" message.

The lock points came from the bench's own ring runs at each corner. The initial error is the first divider edge less the reference edge it is paired with.

- tt: band 01110, vctrl 0.3321 V, first divider edge 4.014 ns, step cap 4 ps
- ss: band 00111, vctrl 0.3441 V, first divider edge 4.022 ns, step cap 4 ps
- ff: band 11101, vctrl 0.3286 V, first divider edge 4.003 ns, step cap 3 ps

## 2. Results

33 of 33 runs passed. The table gives every run that was made.

| Corner | tfirst (ns) | End (ns) | Reached end | Roll-backs | Initial error (ps) | CPU (s) | Stop |
|---|---|---|---|---|---|---|---|
| tt | 3.80 | 150.000 | yes | 0 | 197.6 | 408 | - |
| tt | 3.82 | 150.000 | yes | 0 | 177.6 | 433 | - |
| tt | 3.84 | 150.000 | yes | 0 | 157.6 | 411 | - |
| tt | 3.86 | 150.000 | yes | 0 | 137.6 | 433 | - |
| tt | 3.88 | 150.000 | yes | 0 | 117.2 | 427 | - |
| tt | 3.90 | 150.000 | yes | 0 | 97.4 | 433 | - |
| tt | 3.92 | 150.000 | yes | 0 | 77.4 | 417 | - |
| tt | 3.94 | 150.000 | yes | 0 | 57.4 | 459 | - |
| tt | 3.96 | 150.000 | yes | 0 | 37.3 | 456 | - |
| tt | 3.98 | 150.000 | yes | 0 | 17.5 | 444 | - |
| tt | 4.00 | 150.000 | yes | 0 | -2.5 | 446 | - |
| ss | 3.80 | 150.000 | yes | 0 | 204.2 | 482 | - |
| ss | 3.82 | 150.000 | yes | 0 | 184.2 | 494 | - |
| ss | 3.84 | 150.000 | yes | 0 | 164.2 | 499 | - |
| ss | 3.86 | 150.000 | yes | 0 | 144.2 | 477 | - |
| ss | 3.88 | 150.000 | yes | 0 | 124.2 | 478 | - |
| ss | 3.90 | 150.000 | yes | 0 | 104.2 | 468 | - |
| ss | 3.92 | 150.000 | yes | 0 | 84.2 | 517 | - |
| ss | 3.94 | 150.000 | yes | 0 | 64.3 | 519 | - |
| ss | 3.96 | 150.000 | yes | 0 | 44.2 | 515 | - |
| ss | 3.98 | 150.000 | yes | 0 | 24.2 | 518 | - |
| ss | 4.00 | 150.000 | yes | 0 | 4.2 | 521 | - |
| ff | 3.80 | 150.000 | yes | 0 | 187.2 | 509 | - |
| ff | 3.82 | 150.000 | yes | 0 | 167.2 | 522 | - |
| ff | 3.84 | 150.000 | yes | 0 | 147.2 | 534 | - |
| ff | 3.86 | 150.000 | yes | 0 | 127.2 | 513 | - |
| ff | 3.88 | 150.000 | yes | 0 | 107.1 | 522 | - |
| ff | 3.90 | 150.000 | yes | 0 | 87.5 | 637 | - |
| ff | 3.92 | 150.000 | yes | 0 | 67.2 | 539 | - |
| ff | 3.94 | 150.000 | yes | 0 | 47.3 | 522 | - |
| ff | 3.96 | 150.000 | yes | 0 | 27.1 | 560 | - |
| ff | 3.98 | 150.000 | yes | 0 | 7.2 | 484 | - |
| ff | 4.00 | 150.000 | yes | 0 | -12.7 | 532 | - |
