# Fixed branch filter slow to charge from a uic start

## 1. Seen

The ring's fixed branch reaches its starve devices through Rfilter (1 MΩ) and Cfilter (2 pF to vdd). In a deck that starts from uic with the bias enabled at 0.1 ns and hold high, the filtered gate began at vdd and was still 0.4 mV from its final value 80 ns later at ss with a 4-fin bypass switch, about 0.4% of the ring frequency (hand decks of bias, trim and ring at tt, ss and ff in a scratch folder, schematic, pre-layout). With the 16-fin switch the gate came within 0.03 mV at 60 ns at tt and within 0.05 mV at 100 ns at ss. The same deck at ff stopped at 0.107 ns with "Timestep too small ... trouble with node xring.fixed_middle".

The first ring bench run with the bias enabled at 0.12 ns and the ring's enable at 100 ns read ring_start = 0 at tt with the first edge 270 ps after the enable (`signoff sim` of the ring bench at tt, build/signoff/trim.sim.ring_tt). ck had risen once at 2.8 ns, when the disabled ring settled to its rest state from 0 V, and the start check counts any rising edge of ck ahead of the enable.

With the ring starting from rest, the ss run at wirescale 2 then read ring_start = 0 with its first edge 378 ps after the enable, because only three rising edges at 330 ps a period fell inside the 1.2 ns that the start check looks at (ring bench at ss, build/signoff/trim.sim.ring_ss, lead-in at 0 V).

## 2. Cause

Under uic every capacitor starts uncharged, so Cfilter holds the starve gates at vdd until the bias's sinks pull it down. They carry 32 µA, which takes about 20 ns for the first 0.3 V, and the last millivolts settle with Cfilter over the bypass switch and the fixed diode's conductance. A disabled ring rests with ck high, which a start from 0 V reaches through one rising edge. From rest, ck must fall before its first rising edge, so that edge comes about a period after the enable, and with vctrl at 0 V band 0 at ss runs at 3 GHz.

## 3. Fix

The ring bench enables the bias at 0.12 ns with hold asserted, and the ring 100 ns later, as the logic does after its bias wait. The ring's stages start at their disabled rest state (stage1 and ck high), so the uic start gives no edge ahead of the enable. The lead-in holds vctrl at 0.325 V, near vmid where hold leaves vcp at start-up, instead of 0 V, so the first edge at ss came 235 ps after the enable. The bypass switch is 16 fins.

Every other deck that ran the ring from uic now finds its operating point instead, with the divider's nodes held at 0 V and the ring stages kicked as in the cycles bench, so the filter starts at its DC value (blocks tuning and input runs, the noise bench's kick run, the loop bench's band scan). The divider bench keeps its uic start and presets the filtered gate and vdd from an operating point of bias, trim and ring (benches/divider/fixed.sp).

The 100 ns wait lengthens the ring bench's transient from 137 to 237 ns, and a tt run on a loaded machine passed the bench's 10 minutes, so the ring bench now has 15.
