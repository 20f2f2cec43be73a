ring bench: fujor_ring bands, gain and power
* ----------------------------------------------------------------------------
* ring.sp    fujor_ring band sweep with its real loads
* ----------------------------------------------------------------------------

.option method=trap

* supplies
Vdd      vdd    0  {vdd}
Vring    vring  0  {vdd}

* oscillator and its bias
Xring    vctrl band0 band1 band2 band3 band4 en ibias ck vring 0  fujor_ring
Xbias    en ibias_cp ibias vmid vdd 0                             fujor_bias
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

* enable through a kit inverter
Ven      enable     0          PWL(0 {vdd} 0.1n {vdd} 0.12n 0)
Ren      enable     enable_in  1k
Xenable  0 vdd enable_in en    INVx2_ASAP7_75t_R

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
* per code, two periods at ss, after a 1.5 ns lead-in at 0 V. vset and the
* band pins move together in 20 ps ramps. tools/tuning.py finds the plateaus
* from vset and the band pins.
compose level values 0.2 0.325 0.45
let lead  = 1500
let ramp  = 20
let hold  = 760
let extra = 41
let codes = 32

* vset points, time and value, leaving out the end of the last plateau
let setting = vector(4 + 12 * codes)
let setting[0] = 0
let setting[1] = 0
let setting[2] = (lead - ramp) * 1e-12
let setting[3] = 0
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

tran 1p 137.388n 0 2p uic
wrdata ring.dat v(ck) i(vring) v(vset) v(band0) v(band1) v(band2) v(band3) v(band4)
wrdata ring_start.dat v(en) v(ck)
.endc

.end
