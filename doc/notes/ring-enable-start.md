# Ring start from its enable edge

## 1. Seen

A copy of the loop deck at ff with en tied high from the uic start stopped at 7.02 ns before the ring oscillated. In the loop deck the bias nodes were preset while every ring node started at 0 V with en already high.

## 2. Cause

With en high from the first time point the ring has no defined state to start from, and its start depends on how the solver leaves the symmetric point. The ring bench at ff, whose bias starts together with the ring, ran from 0.19 ns with en high from the first picosecond, so the late start of that copy was not reproduced and was not run down further.

## 3. Fix

Both the ring bench and the loop deck drive en from a kit inverter through 1 kohm, rising at 0.1 ns. While en is low stage 1 is held high (doc/notes/ring-off-state.md), so the ring starts from that state at the edge. The ring bench prints started (1 when ck stays quiet until en rises, rises within 0.5 ns of it, and gives at least four edges within 1.2 ns whose periods differ by under 20%) and start_ps, the delay from the en edge to the first rising edge of ck.

Scratch runs of the first 1.5 ns of the ring bench gave the start delays below (schematic, pre-layout, vctrl 0 V and band code 0 during the lead-in).

| Corner | start_ps | started |
|---|---|---|
| tt | 145.4 | 1 |
| ss | 138.9 | 1 |
| ff | 122.7 | 1 |

The ring bench itself, run at tt with wirescale 1 through `signoff sim`, printed started = 1 and start_ps = 145.4, with f_low_ghz 1.710, f_high_ghz 6.024, overlap_pct 55.1 and kvco_mhz_per_v 2005 (schematic, pre-layout). Its post first failed on rows of the start record that repeat a time at ten printed digits, and gave these figures when run again on the same data after tools/tuning.py learned to drop such rows. The ring bench was not run at ss and ff with the new figure.

## 4. Crossings

On the design before the wider band span, `make crossings` gave started = 0 at ff, 125 °C, 0.665 V with the passives at 0.8, because the first rising edge of ck came at 111 ps, 10 ps before en crossed half the supply, although the ring ran steadily from that edge. On the present design the same point gives started = 1 with the first edge 58.7 ps after en crosses half the supply (ring bench in `make crossings`, schematic, pre-layout). While en is low, ck now rests low from the uic start until the edge, and stays within 4 mV of 0 V from 20 ps to 160 ps at that point. The start delays at the four crossings are given in the following table.

| Point | start_ps | started |
|---|---|---|
| ss, -40 °C, 0.665 V, passives 1.2 | 175.97 | 1 |
| ss, -40 °C, 0.665 V, passives 0.8 | 149.56 | 1 |
| ff, 125 °C, 0.665 V, passives 0.8 | 58.72 | 1 |
| ff, 125 °C, 0.665 V, passives 1.2 | 74.36 | 1 |

The judgement of the start and the ring's enable path were left as they are, because the earlier miss is not reproduced on the present design.
