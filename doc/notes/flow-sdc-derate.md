# Logic flow stops on the SDC's derate

## 1. Seen

The first run of the logic flow stopped in synthesis, where ORFS reads the SDC into OpenSTA, with `[ERROR STA-0110] only one of -early and -late can be specified.` The SDC held the derate as one command, `set_timing_derate -early 0.95 -late 1.05`.

## 2. Cause

OpenSTA (OpenROAD 26Q2) takes -early and -late as exclusive flags of one command, each with its own derate. The one-line form, which other timers accept, is refused.

## 3. Fix

flow/constraint.sdc and flow/measure.tcl set the derate in two commands, `set_timing_derate -early 0.95` and `set_timing_derate -late 1.05`. With neither -cell_delay nor -net_delay, each applies to cell and net delays on clock and data paths, which is the 5% derate that the slack rows ask for. The flow therefore repairs timing under the same derate that the measurement uses.
