cycles bench: ring frequency at band code $code
* ----------------------------------------------------------------------------
* ring.sp    fujor_ring with its loop loads at stepped vctrl
* ----------------------------------------------------------------------------

.include $header
.include $netlist
.include $divider

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Oscillator and bias
* ----------------------------------------------------------------------------
* rpump stands in for the pump's bias input, as in the ring bench. hold is
* low as in lock, and the trim sits at mid-code.

renable vdd en 1k
rhold   hold 0 1k
xbias   en ibias_cp ibias_ring vmid ibias_trim 0 vdd 0 fujor_bias
rpump   vdd ibias_cp 20k
xtrim   0 0 0 0 0 0 vdd ibias_trim ibias_ring vdd 0 fujor_trim
xring   vctrl band0 band1 band2 band3 band4 en hold ibias_ring ck vdd 0 fujor_ring

$bands
* control voltage through the filter's R3
vset    control_source 0 pwl($steps)
r3      control_source vctrl {2.9k*rscale}

* ----------------------------------------------------------------------------
* Loads of ck as in fujor_pll
* ----------------------------------------------------------------------------

xoutbuf  ck out_en clk_out vdd 0 fujor_outbuf
cout     clk_out 0 50f
xdivider ck p0 p1 p2 p3 p4 div mclk vdd 0 fujor_divider

* modulus 16 from kit inverters, as the bits are driven in the loop
rp0      vdd p0_in 1k
rp1      vdd p1_in 1k
rp2      vdd p2_in 1k
rp3      vdd p3_in 1k
rp4      p4_in 0 1k
xp0      0 vdd p0_in p0 INVx2_ASAP7_75t_R
xp1      0 vdd p1_in p1 INVx2_ASAP7_75t_R
xp2      0 vdd p2_in p2 INVx2_ASAP7_75t_R
xp3      0 vdd p3_in p3 INVx2_ASAP7_75t_R
xp4      0 vdd p4_in p4 INVx2_ASAP7_75t_R

* output enable high as after lock, from a kit inverter
rout_en  out_en_in 0 1k
xout_en  0 vdd out_en_in out_en INVx2_ASAP7_75t_R

xdivnext 0 vdd div div_next INVx2_ASAP7_75t_R
cdivwire div 0 {0.5f*wirescale}
xtree1   0 vdd mclk tree_mid INVx2_ASAP7_75t_R
xtree2   0 vdd tree_mid logic_clock INVx2_ASAP7_75t_R
ctree    logic_clock 0 20f

* ring stages and divider held while the operating point is found
$presets

.control
tran $step $stop 0 $step
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(ck) v(vctrl)
.endc
.end
