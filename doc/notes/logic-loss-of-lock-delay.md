# Sticky loss of lock one cycle behind locked

## 1. Seen

In the missing-edge case of tests/rtl/tb_fujor_logic.sv, locked fell 7 ns after the dropped divider edge, but loss_of_lock still read 0 in the cycle in which locked was first seen low. It rose one reference cycle later.

## 2. Cause

The sequencer registered its loss event as a one-cycle pulse, and fujor_regs registered that pulse again into the sticky bit. locked is set from the next state of the sequencer, so it changed one cycle before loss_of_lock. A read of the status register in that cycle showed neither lock nor a loss.

## 3. Fix

The loss event (lock_lost) is now the combinational condition inside the sequencer, and fujor_regs registers it into loss_of_lock on the same edge at which locked falls. Both outputs are still flip-flops. The case now checks loss_of_lock in the first cycle after locked falls, for a missing and for an extra edge.
