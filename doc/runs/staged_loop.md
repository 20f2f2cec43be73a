# Staged loop runs

These are the recorded results of `make staged-loop` (tools/staged_loop.py). Each run is the loop deck benches/loop.sp at tt (schematic, pre-layout, 320 ns, 4 ps step cap), with the blocks named in the second column replaced by the behavioural stand-ins of benches/staged/blocks.sp. The stand-in oscillator runs at 3.62 GHz at 0.321 V with 2.0 GHz/V, as the ring does at band 01001 in the whole-loop run. Stage 3 has every block on transistors and is the loop bench itself. The divider has no stand-in, because Icarus's runtime loads once in an ngspice process and the co-simulated modulator holds it.

The columns after the stage are the lock judge's figures (tools/lockjudge.py) and the CPU time of the run.

| Stage | Behavioural blocks | locked | initial error (ps) | final mean error (ps) | widest PFD pulse (ps) | count errors | slips | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 2 | model_ring | failed: ngspice stopped at 74.8 ns with a time step too small (run.log of stage 2) |||||||
| 0 | model_pump, model_pfd, model_ring | 0 | 1726.72 | 137.64 | 647.878 | 0 | 5 | 0 |
| 1 | model_pfd, model_ring | 0 | 1736.63 | 147.121 | 644.105 | 0 | 3 | 0 |
| 3 | none | 1 | 121.381 | -182.423 | 634.013 | 0 | 0 | 0 |

The CPU column reads 0 for the runs above because the script then looked for a CPU line that ngspice's log does not hold. It now takes the CPU time of the ngspice process. The whole-loop run's time is given in the README from signoff's own run of the loop bench. Stages 0 and 1 start with the behavioural oscillator at full frequency from time zero and with an initial error of 1.7 ns, and both slipped cycles before settling, so neither counts as locked by the judge. Stage 2 stopped on the time step. Stage 3, the whole loop on transistors, locked.
