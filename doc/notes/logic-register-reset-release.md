# Register writes lost just after reset

## 1. Seen

In the override case of tests/rtl/tb_fujor_logic.sv the testbench wrote the override band and the control register in the first two reference cycles after rst_n rose. The sequencer then used band 0 rather than 7, and band_override read 0.

## 2. Cause

The reference domain leaves reset through fujor_reset_sync, just after the second reference edge after rst_n rises. A write sampled on either of those two edges finds the registers still in reset and is lost without any sign.

## 3. Fix

The design is unchanged, because the synchronised release is needed for a clean recovery from an asynchronous reset. A write must be sampled on the third reference edge after rst_n rises or later, which the register description states (logic-control.md, section 3). The directed testbench waits three cycles after reset before its first write.
