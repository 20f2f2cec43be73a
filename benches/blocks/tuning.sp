blocks bench: ring bands $first to $last
* ----------------------------------------------------------------------------
* tuning.sp    fujor_ring band sweep with its real loads
* ----------------------------------------------------------------------------

.include $header
.include $netlist

Vdd      vdd    0  {vdd}
Vring    vring  0  {vdd}

* oscillator and its bias
Xring    vctrl band0 band1 band2 band3 band4 en ibias ck vring 0  fujor_ring
Xbias    en ibias_cp ibias vmid vdd 0                             fujor_bias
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

* control voltage through the loop filter's R3, band code through 1k
Vset     vset   0  $control
R3       vset   vctrl  {2.9k*rscale}
$bands

* fujor_div23 has no DC operating point when cold, so the run starts from uic.
.control
tran 1p $stop 0 $step uic
wrdata $data v(ck) i(vring) v(vset) v(band0) v(band1) v(band2) v(band3) v(band4)
.endc

.end
