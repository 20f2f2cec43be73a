ring bench: fujor_ring bands, gain and power
* ----------------------------------------------------------------------------
* ring.sp    fujor_ring band sweep with its real loads
* ----------------------------------------------------------------------------

.option method=trap

* supplies
Vdd      vdd    0  {vdd}
Vring    vring  0  {vdd}

* oscillator and its bias
Xring    vctrl band0 band1 band2 band3 band4 en hold ibias ck vring 0  fujor_ring
Xbias    bias_en ibias_cp ibias vmid ibias_trim 0 vdd 0                fujor_bias
Xtrim    0 0 0 0 0 0 vdd ibias_trim ibias vdd 0                        fujor_trim
Rpump    vdd ibias_cp  20k

* loads
* The divider cell is wired as cell 0 of the chain and divides by 3.
Xbuffer  ck out_en clk_out vdd 0                   fujor_outbuf
Xdivider ck vdd vdd modout divided vdd 0 vdd modout  fujor_div23
Cout     clk_out  0  50f
Cnext    divided  0  1f
Croute   ck       0  {0.3f*wirescale}

* output enable high as after lock, from a kit inverter
Rout_en  out_en_in  0  1k
Xout_en  0 vdd out_en_in out_en  INVx2_ASAP7_75t_R

* bias enable, then the ring's, each through a kit inverter
* The ring waits 100 ns, as after the logic's bias wait, for the fixed
* branch's filter to charge through its bypass (under 0.1 mV left at ss).
.param ring_on = 100n
Vbias_en bias_enable  0            PWL(0 {vdd} 0.1n {vdd} 0.12n 0)
Rbias_en bias_enable  bias_en_in   1k
Xbias_en 0 vdd bias_en_in bias_en  INVx2_ASAP7_75t_R
Ven      enable       0            PWL(0 {vdd} {ring_on} {vdd} {ring_on+0.02n} 0)
Ren      enable       enable_in    1k
Xenable  0 vdd enable_in en        INVx2_ASAP7_75t_R

* hold asserted, as in the band search, so the filter is bypassed
Rhold    hold_in  0  1k
Xhold    0 vdd hold_in hold        INVx2_ASAP7_75t_R

* The ring starts at its rest state while disabled, ck high, so the uic start
* leaves no rising edge of ck ahead of the enable.
.ic v(xring.stage1)={vdd} v(xring.stage2)=0 v(xring.stage3)={vdd} v(xring.restore)=0 v(ck)={vdd}

* control voltage through the loop filter's R3, band code through 1k a pin
* The sources are set to their sweep by the loop in the .control section.
Vset     vset   0  PWL(0 0 1n 0)
R3       vset   vctrl  {2.9k*rscale}
Vband0   code0  0  PWL(0 0 1n 0)
Rband0   code0  band0  1k
Vband1   code1  0  PWL(0 0 1n 0)
Rband1   code1  band1  1k
Vband2   code2  0  PWL(0 0 1n 0)
Rband2   code2  band2  1k
Vband3   code3  0  PWL(0 0 1n 0)
Rband3   code3  band3  1k
Vband4   code4  0  PWL(0 0 1n 0)
Rband4   code4  band4  1k

.csparam supply = {vdd}

* fujor_div23 has no DC operating point when cold, so the run starts from uic.
.control

* sweep schedule, in ps
* Every band code holds vctrl at 0.2, 0.325 and 0.45 V for 760 ps plus 41 ps
* per code, two periods at ss, after a lead-in at 0.325 V, near vmid as hold
* leaves it, that ends 1.5 ns after the ring's enable. vset and the band pins
* move together in 20 ps ramps. tools/tuning.py finds the plateaus from vset
* and the band pins. The lead-in reads as a first plateau of code 0, which the
* code's own plateau at 0.325 V replaces.
compose level values 0.2 0.325 0.45
let lead  = 101500
let ramp  = 20
let hold  = 760
let extra = 41
let codes = 32

* vset points, time and value, leaving out the end of the last plateau
let setting = vector(4 + 12 * codes)
let setting[0] = 0
let setting[1] = level[1]
let setting[2] = (lead - ramp) * 1e-12
let setting[3] = level[1]
let starts = vector(codes)
let start = lead
let code = 0
while code < codes
  let starts[code] = start
  let part = 0
  while part < 3
    let index = 4 + 4 * (3 * code + part)
    let setting[index] = start * 1e-12
    let setting[index + 1] = level[part]
    let start = start + hold + extra * code
    let setting[index + 2] = start * 1e-12
    let setting[index + 3] = level[part]
    let start = start + ramp
    let part = part + 1
  end
  let code = code + 1
end

* band pins, each with a ramp at every code change
let pins = vector(5 * 4 * codes - 10)
let bit = 0
while bit < 5
  let base = bit * (4 * codes - 2)
  let pins[base] = 0
  let pins[base + 1] = 0
  let code = 1
  while code < codes
    let index = base + 4 * code - 2
    let pins[index] = (starts[code] - ramp) * 1e-12
    let pins[index + 1] = (floor((code - 1) / 2 ^ bit) % 2) * supply
    let pins[index + 2] = starts[code] * 1e-12
    let pins[index + 3] = (floor(code / 2 ^ bit) % 2) * supply
    let code = code + 1
  end
  let bit = bit + 1
end

let size = 4 * codes - 2
alter @vset[pwl]   = setting[0, 12 * codes + 1]
alter @vband0[pwl] = pins[0, size - 1]
alter @vband1[pwl] = pins[size, 2 * size - 1]
alter @vband2[pwl] = pins[2 * size, 3 * size - 1]
alter @vband3[pwl] = pins[3 * size, 4 * size - 1]
alter @vband4[pwl] = pins[4 * size, 5 * size - 1]

tran 1p 237.388n 0 2p uic
wrdata ring.dat v(ck) i(vring) v(vset) v(band0) v(band1) v(band2) v(band3) v(band4)
wrdata ring_start.dat v(en) v(ck)
.endc

.end
