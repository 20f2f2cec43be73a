# Ring decks drive vctrl through the first filter's R3

## 1. Seen

Three decks still drove vctrl through 16 kΩ, the R3 of the first loop filter: the tuning sweep of the model bench (benches/blocks/tuning.sp) and the fastest-band and ring-clocked runs of the divider bench (benches/divider/ring.sp and ring_words.sp). The present filter's R3 is 2.9 kΩ times rscale (fujor_filter). The ring bench had already been changed with the gated output buffer.

## 2. Cause

The decks were written for the first filter and were not changed when the filter was designed again for the wider band span. With no C3 in these decks the resistor mainly sets how fast vctrl follows its source, so the figures depend on it only slightly.

## 3. Fix

All three decks take R3 as {2.9k*rscale}. The model bench's two tuning sweeps were run again at tt on the same header and cells as an earlier model bench run with 16 kΩ, which ran after the gated buffer had landed (hand runs of the decks that benches/blocks.py writes, schematic, pre-layout). No band frequency moved by more than 0.10% (band 1 at 0.325 V). The ring figures that the model takes from the sweeps moved as in the following table.

| Figure at tt | 16 kΩ | 2.9 kΩ |
|---|---|---|
| band_3625 | 13 | 13 |
| vctrl_3625_v | 0.3069 | 0.3069 |
| kvco_mhz_per_v | 5363.9 | 5366.2 |

The rest of the model bench was not run again.

In the divider bench the fastest-band run pulls vctrl to vdd through R3, and the ring-clocked sequence holds it at 0.325 V. vctrl stays within 4 mV of vdd from 0.5 ns on with either resistor. The fastest-band run was repeated with each resistor on the header and cells of the divider bench's own run at each corner (hand runs of the deck that benches/divider.py writes, with vctrl recorded, schematic, pre-layout), with the results below.

| Corner | ring_ghz, 16 kΩ | ring_ghz, 2.9 kΩ |
|---|---|---|
| tt | 8.1907 | 8.1878 |
| ss | 5.8631 | 5.8622 |
| ff | 11.961 | 11.954 |

The divider bench through `signoff sim` at ff with wirescale 1 then gave divider_margin 99.159%, as in the sign-off run (99.16%).
