trim bench: fujor_trim output current at every code
* ----------------------------------------------------------------------------
* dac.sp    fujor_trim current into the ring's fixed diode, by code
* ----------------------------------------------------------------------------

.include $header
.include $netlist

Vdd      vdd    0  {vdd}

* bias, trim and the ring as their load, enabled through 1k
* The ring stays disabled while the codes are swept, because its operating
* point when enabled failed to converge at ff. Its fixed diode, which is the
* trim's load, does not depend on its enable.
Ven      enable  0  {vdd}
Ren      enable  en 1k
Vring_en ring_enable  0  0
Rring_en ring_enable  ring_en  1k
Rhold    hold    0  1k
Xbias    en ibias_cp ibias_ring vmid ibias_trim 0 vdd 0             fujor_bias
Rpump    vdd ibias_cp  20k
Xtrim    trim0 trim1 trim2 trim3 trim4 trim5 trim6 ibias_trim iout vdd 0  fujor_trim
Vsense   iout  ibias_ring  0
Xring    vctrl 0 0 0 0 0 ring_en hold ibias_ring ck vdd 0            fujor_ring
Vctrl    vctrl 0  0.325

* code bits through 1k, set by the loop below
Vbit0    code0  0  0
Rbit0    code0  trim0  1k
Vbit1    code1  0  0
Rbit1    code1  trim1  1k
Vbit2    code2  0  0
Rbit2    code2  trim2  1k
Vbit3    code3  0  0
Rbit3    code3  trim3  1k
Vbit4    code4  0  0
Rbit4    code4  trim4  1k
Vbit5    code5  0  0
Rbit5    code5  trim5  1k
Vbit6    code6  0  0
Rbit6    code6  trim6  1k

.csparam supply = {vdd}
.nodeset v(xring.stage1)={vdd/2} v(xring.stage2)={vdd/2} v(xring.stage3)={vdd/2}

.control
let code = 0
while code < 128
  alter vbit0 dc = (floor(code / 1) % 2) * supply
  alter vbit1 dc = (floor(code / 2) % 2) * supply
  alter vbit2 dc = (floor(code / 4) % 2) * supply
  alter vbit3 dc = (floor(code / 8) % 2) * supply
  alter vbit4 dc = (floor(code / 16) % 2) * supply
  alter vbit5 dc = (floor(code / 32) % 2) * supply
  alter vbit6 dc = (floor(code / 64) % 2) * supply
  op
  let trim = -i(vsense)
  let fixed = -@n.xring.nfixed_diode_upper[ids]
  echo "trim_point $$&code $$&trim $$&fixed"
  let code = code + 1
end

* control current with the ring enabled, from a guess at its stage nodes
alter vring_en dc = supply
op
let control = @n.xring.ncontrol_input[ids]
echo "control_current $$&control"
.endc

.end
