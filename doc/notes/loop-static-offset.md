# Loop static offset at the divider output

## 1. Seen

The loop bench at tt settles with the divider edge slightly ahead of the reference, while the settling bench and the model settle with it about 20 ps behind. The figures are given in this table (schematic, pre-layout, every run at tt).

| Run | Divider edge at the PFD | Mean error (ps) |
|---|---|---|
| loop bench of the sign-off run, 480 ns from 100 ps, last 60 cycles | fujor_divider | -17.2 |
| loop bench on the netlists with the pump's hold path and the output enable, 562 ns from 40 ps, last 60 cycles | fujor_divider | -3.52 |
| the same run, settled value of the judge's slow-mode fit | fujor_divider | -1.60 |
| settling bench of the sign-off run, behavioural ring and divider | kit inverter | +19.2 |
| model bench with the pump's hold path, zero of its charge curve at vmid (static_lag_ps, read from that run) | kit inverter | +21.28 |
| model in lock at K = 128, dithered, with the charge curve of `make loop-offset` | kit inverter | +19.95 |

The final mean of the transistor loop thus lies 23.5 ps from the model's, beyond the 10 ps that the review of the first loop sets in its section 1. The -17.2 ps of the sign-off run also carried the phase step's slow tail and the presets lost under uic (notes "Loop bench ended inside the phase step's slow tail" and "Loop presets lost at the first time point under uic").

## 2. Cause

The PFD sees the divider through the divider's own output stage, while the model's charge curve and the settling bench feed div from a kit inverter. The div edge of fujor_divider is the modout of cell 0, which drives the PFD, the strobe inputs of all four cells, 1 fF of wire and the counter and lock detector inputs. It rises in 66 ps from 20 to 80% of the supply, and dn follows it by 52.6 ps, against 17.9 ps from ref to up. The loop bench prints both delays (up_delay_ps 17.82 and dn_delay_ps 52.60 in the 562 ns run of the table).

`make loop-offset` (tools/loop_offset.py, the record "Loop static offset") decides it with two runs of the PFD and pump with vcp held at the loop's lock point (band 01110, vctrl 332.1 mV, 4 ps cap, netlists with the pump's hold path and the output enable). With kit inverter edges at both inputs the net charge per cycle is zero at a lag of +20.29 ps. With the ring at the lock point and fujor_divider driving div, the zero moves to -4.08 ps, and dn rises 34.7 ps later than from a kit inverter edge. The charge gain is the same within 0.5% (39.28 and 39.47 uA). The model in lock at K = 128, dithered, with the kit inverter curve moved by that difference gives -4.43 ps, 0.9 ps from the loop's final mean and 2.8 ps from its settled value. The divider's edge thus accounts for the difference from the model. The modulator's pattern does not, because the model runs the same words, and the step cap does not, because both PFD runs give the same zero at 2 ps within 0.12 ps (scratch runs on the earlier netlists).

## 3. Fix

No change to the circuit. The pump balances where it did, and only the time at which the divider output crosses half the supply moves against it, which no limit of the specification covers. The model's charge curve keeps its shape, so the spur, margin and bandwidth figures are not affected. A static offset from the model bench must be read at the divider output as its zero less about 24 ps at tt. The loop bench prints up_delay_ps, dn_delay_ps and pfd_lag_ps (dn rise less up rise over the judged window, 31.26 ps in that run), and `make loop-offset` records both zeros and the model's mean lag with each.
