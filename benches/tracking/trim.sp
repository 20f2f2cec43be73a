tracking bench: ring at band $band, one copy per trim code ($codes)
* ----------------------------------------------------------------------------
* trim.sp    fujor_ring frequency against trim code and vctrl
* ----------------------------------------------------------------------------

.include $header
.include $netlist

Vdd      vdd    0  {vdd}

* enable through a kit inverter, shared by every copy
Ven      enable     0          pwl(0 {vdd} 0.1n {vdd} 0.12n 0)
Ren      enable     enable_in  1k
Xenable  0 vdd enable_in en    INVx2_ASAP7_75t_R

* output enable high as after lock, from a kit inverter
Rout_en  out_en_in  0  1k
Xout_en  0 vdd out_en_in out_en  INVx2_ASAP7_75t_R

* control voltage and band code, shared
Vset     vset   0  $control
$bands

* Each copy holds one trim code with hold low, its fixed branch's filter
* node preset to its operating point, so the fixed current is settled from
* the start and the bias start-up does not reach it through the filter.
$rings

.ic $presets

* fujor_div23 has no DC operating point when cold, so the run starts from uic.
.control
tran 1p $stop 0 $step uic
set wr_singlescale
set wr_vecnames
wrdata $data $probes
.endc

.end
