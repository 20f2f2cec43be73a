# Loop start sweep

This page is written by `make loop-sweep` (tools/loop_sweep.py) and is not edited by hand.

## 1. Runs

Each run is the loop deck of benches/loop.py (schematic, pre-layout, at the bench's step cap) for 150 ns, started at the corner's own lock point with the first reference edge (tfirst) at 3.80 to 4.00 ns in 20 ps steps. A run passes when its data reach the end time and its log holds no "XSPICE time is behind vtime" message.

The lock points came from the bench's own ring runs at each corner.

- tt: band 01001, vctrl 0.3216 V, first divider edge 4.161 ns, step cap 4 ps
- ss: band 00010, vctrl 0.3482 V, first divider edge 4.182 ns, step cap 4 ps
- ff: band 10111, vctrl 0.2988 V, first divider edge 4.125 ns, step cap 3 ps

## 2. Results

33 of 33 runs passed. The table gives every run that was made.

| Corner | tfirst (ns) | End (ns) | Reached end | Roll-backs | Initial error (ps) | CPU (s) | Stop |
|---|---|---|---|---|---|---|---|
| tt | 3.80 | 150.000 | yes | 0 | 344.5 | 410 | - |
| tt | 3.82 | 150.000 | yes | 0 | 324.4 | 416 | - |
| tt | 3.84 | 150.000 | yes | 0 | 304.5 | 404 | - |
| tt | 3.86 | 150.000 | yes | 0 | 284.5 | 426 | - |
| tt | 3.88 | 150.000 | yes | 0 | 264.6 | 428 | - |
| tt | 3.90 | 150.000 | yes | 0 | 244.6 | 422 | - |
| tt | 3.92 | 150.000 | yes | 0 | 224.6 | 497 | - |
| tt | 3.94 | 150.000 | yes | 0 | 204.5 | 494 | - |
| tt | 3.96 | 150.000 | yes | 0 | 184.6 | 479 | - |
| tt | 3.98 | 150.000 | yes | 0 | 164.6 | 470 | - |
| tt | 4.00 | 150.000 | yes | 0 | 144.3 | 473 | - |
| ss | 3.80 | 150.000 | yes | 0 | 364.6 | 441 | - |
| ss | 3.82 | 150.000 | yes | 0 | 344.6 | 458 | - |
| ss | 3.84 | 150.000 | yes | 0 | 324.6 | 459 | - |
| ss | 3.86 | 150.000 | yes | 0 | 304.6 | 450 | - |
| ss | 3.88 | 150.000 | yes | 0 | 284.6 | 452 | - |
| ss | 3.90 | 150.000 | yes | 0 | 264.6 | 389 | - |
| ss | 3.92 | 150.000 | yes | 0 | 244.6 | 426 | - |
| ss | 3.94 | 150.000 | yes | 0 | 224.6 | 415 | - |
| ss | 3.96 | 150.000 | yes | 0 | 204.6 | 465 | - |
| ss | 3.98 | 150.000 | yes | 0 | 184.6 | 469 | - |
| ss | 4.00 | 150.000 | yes | 0 | 164.6 | 456 | - |
| ff | 3.80 | 150.000 | yes | 0 | 309.9 | 536 | - |
| ff | 3.82 | 150.000 | yes | 0 | 290.0 | 611 | - |
| ff | 3.84 | 150.000 | yes | 0 | 269.9 | 538 | - |
| ff | 3.86 | 150.000 | yes | 0 | 250.0 | 604 | - |
| ff | 3.88 | 150.000 | yes | 0 | 229.8 | 532 | - |
| ff | 3.90 | 150.000 | yes | 0 | 210.1 | 523 | - |
| ff | 3.92 | 150.000 | yes | 0 | 190.0 | 577 | - |
| ff | 3.94 | 150.000 | yes | 0 | 169.8 | 558 | - |
| ff | 3.96 | 150.000 | yes | 0 | 150.1 | 603 | - |
| ff | 3.98 | 150.000 | yes | 0 | 130.0 | 575 | - |
| ff | 4.00 | 150.000 | yes | 0 | 109.7 | 526 | - |
