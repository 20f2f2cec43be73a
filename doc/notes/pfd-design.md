# Phase-frequency detector

## 1. Design

fujor_pfd is a tristate detector built from two set-only flip-flops of 11 transistors each, with no kit cells. In each flip-flop the node ux (dx) is charged while its clock is low, and the rising clock edge then pulls upb (dnb) low through a two-device stack. A weak keeper holds the output in between, and an inverter gives up (dn). The outputs are used in both polarities by the current-steering pump, so upb and dnb are ports.

When up and dn are both high, the gate of the six Nreset devices pulls rsb low. rsb resets both flip-flops through Nup_reset and Ndn_reset, and its inverse rsi discharges ux and dx so that no second edge is taken while a clock is still high. Cdelay (0.5 fF) slows rsb, so both outputs stay high for about 50 ps and the pump has no dead zone. While rst is high, rsb is held low and up = dn = 0. Up pulses when ref leads div, which raises vcp and the ring frequency.

## 2. Ports

The ports are listed in subcircuit order.

| Port | Direction | Function |
|---|---|---|
| ref | in | reference, from a kit inverter |
| div | in | divider output (TSPC) |
| rst | in | high: held in reset |
| up, upb | out | up pulse and complement |
| dn, dnb | out | down pulse and complement |
| vdd, vss | inout | supply |

## 3. Results

The reset width below is the width of the shorter output pulse with ref and div 200 ps apart, from a scratch transient of the PFD alone with ref and div through 1 kΩ and two kit inverters and 2 fF on each output (schematic, pre-layout).

| Corner | Reset width |
|---|---|
| tt | 57 ps |
| ss | 83 ps |
| ff | 39 ps |

The detector with the pump is checked in the pump bench. At -40 °C the operating point needs the rshunt option described in the note on the cold operating point.
