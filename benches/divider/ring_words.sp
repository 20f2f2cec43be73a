* ----------------------------------------------------------------------------
* ring_words.sp    moving modulus word clocked by fujor_ring
* ----------------------------------------------------------------------------
* The run's deck ties the band pins (band0 to band4) to the chosen code
* ahead of this deck.

vdd vdd 0 {vdd}

* ring with its bias and output buffer, enabled through 1k
venable enable_source 0 pwl(0 0 0.1n 0 0.12n {vdd})
renable enable_source en 1k
xbias en ibias_cp ibias_ring vmid ibias_trim 0 vdd 0 fujor_bias
xtrim 0 0 0 0 0 0 vdd ibias_trim ibias_ring vdd 0 fujor_trim
rpump vdd ibias_cp 20k

* vctrl held through R3
vcontrol control_source 0 0.325
rcontrol control_source vctrl {2.9k*rscale}
* hold low as in lock, with the fixed branch preset by the run's deck
rhold hold 0 1k
xring vctrl band0 band1 band2 band3 band4 en hold ibias_ring ck vdd 0 fujor_ring
xbuffer ck out_en clk_out vdd 0 fujor_outbuf
cclk_out clk_out 0 50f

* output enable high as after lock, from a kit inverter
rout_en out_en_in 0 1k
xout_en 0 vdd out_en_in out_en INVx2_ASAP7_75t_R

* divider
xdivider ck p0 p1 p2 p3 p4 out mclk vdd 0 fujor_divider

.include loads.sp
.include program.sp

.control
tran 1p $stop 0 $maxstep uic
set wr_singlescale
wrdata $data v(ck) v(out) v(mclk)
.endc
