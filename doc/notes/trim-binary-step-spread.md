# Trim step spread of a plain binary DAC

## 1. Seen

The first fujor_trim was a plain binary DAC: a 19-fin reference diode and copies of 1 to 64 fins, 0.2 µA a code, 12.8 µA at mid-code. At tt its ring frequency step ran from 0.259% at code 0 down to 0.153% at code 126, and the trim reached 13.5% below and 11.5% above mid-code (trim bench at tt, first run, build/signoff/trim.sim.trim_tt, schematic, pre-layout). That run also read 127 non-monotonic codes, because the bench took the DAC current with the wrong sign. The bench now reads the current sunk from the ring.

## 2. Cause

Only the rising edge of each stage is starved, so the frequency rises as about the 0.6th power of the ring's starving current at tt (2.947 GHz at code 0 against 3.407 GHz at code 64 for 48.4 µA against 61.2 µA, vctrl 0.325 V). The control branch adds about 28.7 µA that the trim does not move. A binary DAC steps the current equally, so the relative frequency step falls as the total current rises. With that exponent a step of at least 0.25% at the top code and a reach of 14% each way need the current to span more than 2:1 over the codes, which puts the step at code 0 above 0.5%.

## 3. Fix

The trim's reference diode is split so that the current of a code grows with the code. It has 66 fins in the lower half of the codes, 46 while trim6 is high and 36 while trim6 and trim5 are both high, so a code adds about 0.294 µA, 0.42 µA and 0.53 µA in the three parts. Bits 0 to 4 are binary copies of 4 to 64 fins. Bit 5 has a 128-fin copy for the lower half and a 63-fin copy for the upper half, and bit 6 has 181 fins, so that codes 32, 64 and 96 follow the code below by about one step. The bias gives the trim 4.85 µA from 5-fin copies (4 before) and the ring 13.3 µA from 23-fin sinks (56 before), so the fixed branch carries about 32.3 µA at mid-code.

Two intermediate designs are recorded by their trim bench runs at tt and ss (schematic, pre-layout). With the diode switched only by trim6 (32 fins to 21, bit 6 at 85 fins) the step ran from 0.259% to 0.456% at tt, and with 33 to 20 fins and bit 6 at 79 fins it ran from 0.252% at code 126 to 0.460% at ss. Within each half the step still fell by a factor of about 1.8, which left under 1% of margin on the 0.25% floor at ss. The weights of bit 6 and of the upper copy of bit 5 were then set from the measured currents, because the bias's copy gives less current into the smaller diode than the fin ratio asks (a first choice of 65 fins for the upper copy of bit 5 gave a step of 0.615% from code 95 to 96 at tt).
