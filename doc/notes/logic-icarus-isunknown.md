# Icarus reports unknown values in a known concatenation

## 1. Seen

The directed testbench of fujor_logic counted up to 7,167 reference cycles with an unknown output although every output, printed bit by bit in the same cycle, was 0 or 1. The reset test, which tests one bit at a time, found none in the same design.

## 2. Cause

In Icarus 13, $isunknown of some concatenations returns 1 when every bit is known. A scratch module with logic [7:0] a = 8'h0e, b = 1'b0 and logic [4:0] c = 5'd8 gives 1 for $isunknown({a, b, c}), $isunknown({a, c}) and $isunknown({b, c}), and 0 for $isunknown({a, b}), $isunknown({c, c, c, c}) and $isunknown(a). The same call on a single vector was right in every case that was tried.

## 3. Fix

The testbenches of the logic do not use $isunknown on concatenations. The directed testbench gathers the outputs into one vector and tests its reduction XOR against 1'bx, and the reset test compares each output bit with 1'b0 and 1'b1. The fault patch of the reset test (a band register with no reset) still gives 10 unknown bits, so the check can fail.
