# Pump: hold could not pull vcp down from the supply

## 1. Seen

The review of the signed-off design, section 1, found that the hold buffer leaves vcp far from vmid when hold is asserted with C1 charged near the supply. The pump bench's new hold run from either rail (benches/pump.py, filter nodes preset to 0 V and to vdd, hold asserted 2 ns into the run, PFD clocked at 250 and 500 MHz) was run on the netlist of the signed-off pump (scratch runs of the bench's deck, schematic, pre-layout). The table gives the largest |v(vcp) - v(vmid)| over the first count of the band search, 32 to 288 ns after hold rises.

| Start | tt | ss | ff |
|---|---|---|---|
| 0 V | 1.83 mV | 2.74 mV | 1.43 mV |
| vdd | 380.5 mV | 336.8 mV | 409.3 mV |

From vdd, vcp never came within 5 mV of vmid in the 290 ns of the run. A DC sweep of vcp with hold asserted (benches/logic/make_hold_tables.py on the same netlist) gave a largest sink current of 78 µA at ss, 90 µA at tt and 111 µA at ff, near vcp = 0.33 V, falling to 13, 1.3 and 0.25 µA at vcp = vdd.

## 2. Cause

The buffer's only pull-down was Nbuffer_sink, whose gate vbn comes from the matching amplifier with vcp on one input. Above about 0.55 V the amplifier drives vbn to ground, which turns off Nbuffer_sink, the buffer tail Nbuffer_tail and the down sink together. Holding vcp at vmid while C1 discharges through R1 needs (vdd - vmid)/R1, which is 265 µA at ss, 347 µA at tt and 465 µA at ff.

## 3. Fix

A hold drive was added to fujor_pump (note on the pump's hold drive). A fixed sink mirrored from the bias current pulls the idle node down in hold, a wider output stage sources the sink current and the charge of C1, and the replica is joined to vbn so that vbn no longer follows vcp. The pump bench's hold from the rails (hold_rail_error_mv, a row of the project's own) gave 1.733 mV at tt, 2.001 mV at ss and 1.459 mV at ff on the landed schematic, with vcp within 5 mV of vmid 6.6, 9.2 and 4.8 ns after hold rises (`signoff sim` of the pump bench at each corner, schematic, pre-layout).
