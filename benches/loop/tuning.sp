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
xbias en ibias_cp ibias_ring vmid ibias_trim 0 vdd 0 fujor_bias
xtrim 0 0 0 0 0 0 vdd ibias_trim ibias_ring vdd 0 fujor_trim
rhold hold 0 1k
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
xring vctrl band0 band1 band2 band3 band4 en hold ibias_ring ck vdd 0 fujor_ring
xbuffer ck out_en clk_out vdd 0 fujor_outbuf
cout clk_out 0 50f
$ties
xdivider ck p0 p1 p2 p3 p4 div mclk vdd 0 fujor_divider

* The divider has no DC operating point, so its nodes are held at 0 V while
* the operating point is found, and the ring stages start as an enable edge
* leaves them. The operating point sets the fixed branch's filter, which
* would take about 100 ns to charge from a uic start. hold is low as in lock.
.ic v(div)=0 v(mclk)=0 v(xdivider.mod1)=0 v(xdivider.mod3)=0
.ic v(xdivider.clock1)=0 v(xdivider.clock2)=0 v(xdivider.clock3)=0 v(xdivider.clock4)=0
.ic v(xdivider.xcell0.n1)=0 v(xdivider.xcell0.x1)=0 v(xdivider.xcell0.head)=0 v(xdivider.xcell0.ya)=0 v(xdivider.xcell0.n2a)=0 v(xdivider.xcell0.n2m)=0 v(xdivider.xcell0.headm)=0 v(xdivider.xcell0.ym)=0
.ic v(xdivider.xcell0.za)=0 v(xdivider.xcell0.zm)=0 v(xdivider.xcell0.n2s)=0 v(xdivider.xcell0.ys)=0 v(xdivider.xcell0.zs)=0 v(xdivider.xcell0.sw)=0 v(xdivider.xcell0.ws)=0
.ic v(xdivider.xcell1.n1)=0 v(xdivider.xcell1.x1)=0 v(xdivider.xcell1.head)=0 v(xdivider.xcell1.ya)=0 v(xdivider.xcell1.n2a)=0 v(xdivider.xcell1.n2m)=0 v(xdivider.xcell1.headm)=0 v(xdivider.xcell1.ym)=0
.ic v(xdivider.xcell1.za)=0 v(xdivider.xcell1.zm)=0 v(xdivider.xcell1.n2s)=0 v(xdivider.xcell1.ys)=0 v(xdivider.xcell1.zs)=0 v(xdivider.xcell1.sw)=0 v(xdivider.xcell1.ws)=0
.ic v(xdivider.xcell2.n1)=0 v(xdivider.xcell2.x1)=0 v(xdivider.xcell2.head)=0 v(xdivider.xcell2.ya)=0 v(xdivider.xcell2.n2a)=0 v(xdivider.xcell2.n2m)=0 v(xdivider.xcell2.headm)=0 v(xdivider.xcell2.ym)=0
.ic v(xdivider.xcell2.za)=0 v(xdivider.xcell2.zm)=0 v(xdivider.xcell2.n2s)=0 v(xdivider.xcell2.ys)=0 v(xdivider.xcell2.zs)=0 v(xdivider.xcell2.sw)=0 v(xdivider.xcell2.ws)=0
.ic v(xdivider.xcell3.n1)=0 v(xdivider.xcell3.x1)=0 v(xdivider.xcell3.head)=0 v(xdivider.xcell3.ya)=0 v(xdivider.xcell3.n2a)=0 v(xdivider.xcell3.n2m)=0 v(xdivider.xcell3.headm)=0 v(xdivider.xcell3.ym)=0
.ic v(xdivider.xcell3.za)=0 v(xdivider.xcell3.zm)=0 v(xdivider.xcell3.n2s)=0 v(xdivider.xcell3.ys)=0 v(xdivider.xcell3.zs)=0 v(xdivider.xcell3.sw)=0 v(xdivider.xcell3.ws)=0
.ic v(xring.stage1)={vdd} v(xring.stage2)=0 v(xring.stage3)={vdd} v(xring.restore)=0 v(ck)={vdd}

.control
tran $step $stop 0 $step
set wr_singlescale
wrdata $name.txt v(ck) v(vctrl)
.endc
.end
