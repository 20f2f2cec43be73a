# Logic bench took every crossing exactly

## 1. Seen

The logic bench placed each divider edge at the exact time the plant gave it, and fujor_sync took its input at that exact time. A copy of fujor_logic whose count and toggle synchronisers sample first on the reference rising edge, where the divider edge sits in lock, therefore behaved exactly like the product, which samples them on the falling edge. Nothing in the bench showed why the falling edge was chosen.

## 2. Cause

On silicon the divider edge reaches the first stage through the divider's output buffer and the two clock trees of the logic, whose skew the plant does not know. An input that moves close to the sampling edge is taken as its old or its new value, and the bench never drew either at random.

## 3. Fix

The logic bench now compiles benches/logic/fujor_sync_aperture.sv in place of rtl/fujor_sync.sv (model/logic_loop.py). The model takes a bit that moved within 100 ps of its sampling edge at random as its old or its new value, with a fixed seed, and leaves the second stage as it is. tests/test_sync_aperture.py holds its testbench, which tells it apart from the exact synchroniser.

## 4. Runs

Both runs are `python3 benches/logic.py` with the model, all 25 cases. The copy was made by setting FALL_FIRST to 0 on count_sync and toggle_sync in a scratch copy of rtl/.

| Run | Failures | Lock times of the lock cases | band_step |
|---|---|---|---|
| product | 0 | 3.07 to 3.64 µs | lost after 3 cycles, relock 3.58 µs |
| rising-edge copy | 0 | 3.07 to 4.15 µs | lost after 5 cycles, relock 3.58 µs |

The product's figures are unchanged by the model (lock_us 3.384, no failure), apart from three lock cases that now end a window earlier or later, because the handshake synchronisers also meet the aperture. The rising-edge copy still locks in every case. Its lock windows accept 63 to 65 edges, so a count read one edge off near the reference edge still counts, and a toggle copy that misses a change costs one window. Lock then takes up to 4.15 µs, against at most 3.64 µs for the product, which is the cost of sampling next to the divider edge. The copy is slower, not broken, so no case of the bench fails on it.
