# Trim back at mid-code one cycle after hold

## 1. Seen

In the tracking_slip and tracking_apply cases of the logic bench (benches/logic.py around the model's plant, design values of the trim and detector, work folder build/work/logic/dev), the trim still read 66 in the reference cycle in which hold rose after the slip or the apply, and both cases failed their check of mid-code in that cycle.

## 2. Cause

fujor_tracker takes hold from the sequencer's hold register, so the trim register loads 64 on the edge after the one that raises hold.

## 3. Fix

The one cycle was kept, and the cases now check the code from the cycle after hold rises until release. With hold high the ring's fixed-branch filter is already bypassed, so the ring takes 64 within 4 ns, and the first count of the search starts eight cycles after hold rises. Taking the sequencer's next state into the tracker would save the cycle at the cost of a decode path from the sequencer to an output, which every analog-facing output avoids.
