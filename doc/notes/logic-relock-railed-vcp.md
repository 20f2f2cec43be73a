# Relock from a railed control voltage

## 1. Seen

Three cases of the logic bench start a search with vcp near the supply: supply_drop (the kept band of the first search is too slow after a supply step, so vcp rails during the attempt at ss), and slow_slip and slow_slip_ff (the ring drifts slow in lock until vctrl sits 25 mV below the supply at tt and ff, and a slip then clears lock). With the hold tables of the first hold path (tests/cases/hold_buffer_*.txt as the pump bench's hold sweep first wrote them, copies in build/work/logic/holds_present_design), `benches/logic.py --hold-tables` ran all 29 cases (model plant, schematic tables, run folder build/work/logic/present) and printed `failures = 2`:
- supply_drop: vctrl 0.661 V when the retry started. The retry kept band 7, while a search with vcp at the hold point (0.3168 V) ends on band 6, and lock was declared in band 7 at 0.347 V, 3.58 µs after the retry.
- slow_slip_ff: vctrl 0.710 V at the slip. The new search kept band 15, 255 MHz from the target at the hold point, while a search there ends on band 12 or 13, and lock was declared at 0.382 V, 3.58 µs after the loss.

slow_slip at tt passed with the same tables, in band 4. Neither failing case reached cal_fail, because the logic judges lock by divider counts and a band one to three codes slow still reaches the target inside the control window.

## 2. Cause

The first hold path sinks about 85 µA up to 0.55 V and then collapses, to 1.3 µA at 0.70 V at tt and 0.25 µA at 0.735 V at ff, while bringing C1 back from the supply needs (vdd - vmid)/R1, about 350 µA at tt. vcp therefore comes down over microseconds, and the later trials of the search count while vctrl is still high. There every band runs fast, so the search keeps a slower band than at the hold point. At ff, where the collapse is deepest, the error reached two to three codes.

## 3. Fix

The pump's hold path was designed again (the note "Pump: hold could not pull vcp down from the supply"), and its new tables sink 0.85 to 1.24 mA from the hold point up to the supply at ss, tt and ff. `signoff sim` of the logic bench with them (run folder build/signoff/logic.sim.logic) printed `failures = 0`. supply_drop kept band 6 and locked 3.07 µs after the retry, slow_slip kept band 4 and slow_slip_ff band 12, and they locked 3.07 µs and 3.33 µs after the loss, inside the 8 µs that the bench allows. The three cases stay in the bench, and supply_drop and the slip cases also check that the kept band is one that a search at the hold point ends on.
