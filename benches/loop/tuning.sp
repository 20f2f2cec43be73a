loop bench: $name, fujor_ring band and control for the lock point
* ----------------------------------------------------------------------------
* tuning.sp    ring with its loop loads at stepped band codes
* ----------------------------------------------------------------------------

.include $header
.include $netlist
.include $divider

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Bias and enable
* ----------------------------------------------------------------------------

xenable 0 vdd enable_tie TIEHIx1_ASAP7_75t_R
renable enable_tie en 1k
xbias en ibias_cp ibias_ring vmid vdd 0 fujor_bias
rpump vdd ibias_cp 20k

* output enable high as after lock, from a kit inverter
rout_en out_en_in 0 1k
xout_en 0 vdd out_en_in out_en INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Ring and its loads in the loop
* ----------------------------------------------------------------------------
* vctrl is driven through a resistor of R3's value without C3, so that a step
* settles in about 0.2 ns. The divider runs at modulus 14 from tie cells.

$control
$bands
xring vctrl band0 band1 band2 band3 band4 en ibias_ring ck vdd 0 fujor_ring
xbuffer ck out_en clk_out vdd 0 fujor_outbuf
cout clk_out 0 50f
$ties
xdivider ck p0 p1 p2 p3 p4 div mclk vdd 0 fujor_divider

.control
tran $step $stop 0 $step uic
set wr_singlescale
wrdata $name.txt v(ck) v(vctrl)
.endc
.end
