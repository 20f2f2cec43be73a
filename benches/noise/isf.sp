noise bench: fujor_ring kicks at band $band, $label
* ----------------------------------------------------------------------------
* isf.sp    fujor_ring charge kicks with its real loads
* ----------------------------------------------------------------------------

.include $header
.include $netlist
.include $probe

Vdd      vdd    0  {vdd}
Vring    vring  0  {vdd}

* oscillator and its bias
Xring    vctrl band0 band1 band2 band3 band4 en ibias ck vring 0 stage1 stage2 stage3  fujor_ring_probe
Xbias    en ibias_cp ibias vmid vdd 0                                                fujor_bias
Rpump    vdd ibias_cp  20k

* loads
Xbuffer  ck out_en clk_out vdd 0                                  fujor_outbuf
Xdivider ck vdd vdd modout divided vdd 0 vdd modout               fujor_div23
Cout     clk_out  0  50f
Cnext    divided  0  1f
Croute   ck       0  {0.3f*wirescale}

* output enable high as after lock, from a kit inverter
Rout_en  out_en_in  0  1k
Xout_en  0 vdd out_en_in out_en  INVx2_ASAP7_75t_R

* enable through a kit inverter
Ven      enable     0          pwl(0 {vdd} 0.1n {vdd} 0.12n 0)
Ren      enable     enable_in  1k
Xenable  0 vdd enable_in en    INVx2_ASAP7_75t_R

* control voltage through the loop filter's R3 and C3, band code by tie cells
Vset     vset   0      $vctrl
R3       vset   vctrl  {2.9k*rscale}
C3       vctrl  0      {1.3p*cscale}
$bands

* kicks
$kicks

* C3 starts at the control voltage, because its R3 time constant is longer
* than the lead-in.
.ic v(vctrl)=$vctrl

.control
tran 1p $stop 0 $step uic
set wr_singlescale
wrdata $data v(ck) v(stage1) v(stage2) v(stage3)
.endc

.end
