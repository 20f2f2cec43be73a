# Divider bench ran out of time in the whole sign-off run

## 1. Seen

In a whole `signoff run` on a clean clone, with every bench of the three corners running side by side, the divider bench at ss had not finished after its 20-minute allowance at both wire-load settings, so divider_margin and divider_sequence gave no value there. The same bench had taken 13 to 14 CPU-minutes per setting when run alone at ss.

## 2. Cause

The bench runs four kinds of transient (top-rate search, power, and the modulus sequence with a kit-inverter clock and with the ring as clock), and signoff starts every wire-load setting of every corner at once beside the other benches, so on a loaded machine its wall time passed 20 minutes. The rows that read the bench at wirescale 1 and 2 make signoff run it three times per corner, because the plain corner and its wirescale 1 setting are the same run.

The real loads of out and mclk (divider-bench-loads.md) made each time point dearer. With these loads the original stimuli took 9.7 CPU-minutes at tt.

## 3. Fix

The bench's allowance in signoff/fujor.toml was raised to 45 minutes. The bench was then shortened as listed in the following table, which gives the CPU time of each run at tt with the new loads.

| Run | Long form | CPU | Short form | CPU |
|---|---|---|---|---|
| Ring frequency | 3 ns settling, 3 ns window | 13.9 s | 2 ns settling, 3 ns window | 10.6 s |
| Top rate | from 1.5 times the ring frequency in steps of 1.25, 8 trials | 145 s | from the corner's ratio in steps of 1.04, 3 trials | 30.7 s |
| Power | 4 cycles of 16 | 39.5 s | 3 cycles of 16 | 25.2 s |
| Kit-clock sequence | 19 words, 2 ps step cap | 210.6 s | 16 words, 4 ps step cap | 127.1 s |
| Ring-clocked sequence | 8 words, 2 ps step cap | 172.4 s | 7 words, 4 ps step cap | 103.4 s |
| Total | | 581 s | | 297 s |

The top-rate search starts at 2.79, 2.83 and 2.52 times the ring frequency at tt, ss and ff, just under the ratios that the search found there. It moves by 1.04 and squares the step after each trial until it has a passing and a failing rate, so a poor start costs a few trials and never gives a wrong rate. The sequences lose the parks of two and three cycles at 14 and 13, which the four-cycle park at 12 covers, and the repeated 14 of the ring run. Power is the mean over the last two cycles. In a scratch run at ss the mean over cycles two and three and the mean over cycles three and four differed by 0.003%.

The figures of the two forms at tt are compared in the following table (schematic, pre-layout).

| Figure | Long form | Short form |
|---|---|---|
| top_ghz | 17.508 | 17.385 |
| margin_pct | 180.96 | 179.00 |
| power_uw | 5.997 | 5.997 |
| sequence_errors | 0 | 0 |
| mclk_runts | 0 | 0 |
| ring_sequence_ghz | 3.632 | 3.632 |
| p_earliest_ps | 14.1 | 16.9 |
| p_latest_ps | 554.2 | 556.8 |
| p_slack_ps | 226.1 | 223.2 |
| mclk_lead_ps | 780.1 | 779.8 |

The top rate lies between 17.561 GHz (passed) and 17.73 GHz (failed) in the trials of both forms. Each form reports its highest pass within 2%, so the two differ by 0.7%. The p edges of the short form come up to one 4 ps step later, because the bridge that reads mclk acts at the first time point past the crossing. The earliest p edge is still earlier than the 27.3 ps of the bench with a kit buffer on each bit.

CPU times on the shared machine varied by up to 15% between two runs of the same deck. The whole sign-off run has not been repeated with the short form.
