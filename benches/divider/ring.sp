* ----------------------------------------------------------------------------
* ring.sp    fastest fujor_ring band, loaded as in fujor_pll
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}

* ring with its bias and output buffer, enabled through 1k
venable enable_source 0 pwl(0 0 0.1n 0 0.12n {vdd})
renable enable_source en 1k
xbias en ibias_cp ibias_ring vmid vdd 0 fujor_bias
rpump vdd ibias_cp 20k

* band 0, vctrl pulled to vdd through R3
rcontrol vdd vctrl 16k
xband0 0 vdd band0 TIELOx1_ASAP7_75t_R
xband1 0 vdd band1 TIELOx1_ASAP7_75t_R
xband2 0 vdd band2 TIELOx1_ASAP7_75t_R
xband3 0 vdd band3 TIELOx1_ASAP7_75t_R
xband4 0 vdd band4 TIELOx1_ASAP7_75t_R
xring vctrl band0 band1 band2 band3 band4 en ibias_ring ck vdd 0 fujor_ring
xbuffer ck clk_out vdd 0 fujor_outbuf
cclk_out clk_out 0 50f

* divider at modulus 31
xdivider ck vdd vdd vdd vdd vdd out mclk vdd 0 fujor_divider

.control
tran 1p $stop 0 $maxstep uic
set wr_singlescale
wrdata $data v(ck)
.endc
