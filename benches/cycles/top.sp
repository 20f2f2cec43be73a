cycles bench: $name run of fujor_pll at L = 15, K = 255, dithered
* ----------------------------------------------------------------------------
* top.sp    whole analog top started in lock
* ----------------------------------------------------------------------------

.include $header
.include $netlist
.include $pll
.include $model

* The analog top has its own supply for the power figure. The bit drivers
* share a second one, because p4 also feeds the header of the last divider cell.
vpll  vdd_pll  0 {vdd}
vbits vdd_bits 0 {vdd}
vdd   vdd      0 {vdd}

* ----------------------------------------------------------------------------
* Reference through a source resistance and a kit inverter
* ----------------------------------------------------------------------------

vreference reference_source 0 pulse({vdd} 0 $tfirst 20p 20p {2n-20p} 4n)
rreference reference_source reference_in 100
xreference 0 vdd reference_in ref INVx2_ASAP7_75t_R
$replica
* ----------------------------------------------------------------------------
* Analog top and its loads
* ----------------------------------------------------------------------------

* static logic levels through a source resistance
ren   vdd en 1k
rhold hold 0 1k

* trim at mid-code (64)
rtrim_low  trim_low 0 1k
rtrim_high vdd trim_high 1k

* output enable high as after lock, from a kit inverter
rout_en out_en_in 0 1k
xout_en 0 vdd out_en_in out_en INVx2_ASAP7_75t_R
$bands
xpll ref hold en en band0 band1 band2 band3 band4 p0 p1 p2 p3 p4
+ div mclk out_en clk_out vcp vctrl vdd_pll 0 hi lo
+ trim_low trim_low trim_low trim_low trim_low trim_low trim_high fujor_pll
cout clk_out 0 50f

* hi and lo into the inputs of the logic's synchronisers
xhi_load 0 vdd hi hi_next INVx2_ASAP7_75t_R
xlo_load 0 vdd lo lo_next INVx2_ASAP7_75t_R

* div clocks the lock detector, mclk the root of the logic clock tree (20 fF)
xdivnext 0 vdd div div_next INVx2_ASAP7_75t_R
cdivwire div 0 {0.5f*wirescale}
xtree1   0 vdd mclk tree_mid INVx2_ASAP7_75t_R
xtree2   0 vdd tree_mid logic_clock INVx2_ASAP7_75t_R
ctree    logic_clock 0 20f

* ----------------------------------------------------------------------------
* Modulator
* ----------------------------------------------------------------------------
* The bridge drives inverted bits into kit inverters, which restore the
* polarity. BUFx2_ASAP7_75t_R stalls the transient when held near 0 V.

vreset resetsource 0 pwl(0 0 $release 0 $released {vdd})
rreset resetsource rstn 100

.model modulator_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=2p fall_delay=2p
.model modulator_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=10p t_fall=10p

amodulator_in  [logic_clock rstn] [clock_d rstn_d] modulator_in
amash          [clock_d rstn_d] [p0_d p1_d p2_d p3_d p4_d] cycles_mash
amodulator_out [~p0_d ~p1_d ~p2_d ~p3_d ~p4_d] [pb0 pb1 pb2 pb3 pb4] modulator_out

rbit0 pb0 pi0 200
rbit1 pb1 pi1 200
rbit2 pb2 pi2 200
rbit3 pb3 pi3 200
rbit4 pb4 pi4 200
xbit0 0 vdd_bits pi0 p0 INVx2_ASAP7_75t_R
xbit1 0 vdd_bits pi1 p1 INVx2_ASAP7_75t_R
xbit2 0 vdd_bits pi2 p2 INVx2_ASAP7_75t_R
xbit3 0 vdd_bits pi3 p3 INVx2_ASAP7_75t_R
xbit4 0 vdd_bits pi4 p4 INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Lock point
* ----------------------------------------------------------------------------
* These nodes are held while the operating point is found and released at the
* start of the transient.

$presets

* The window detector's outputs are held low, as between its thresholds at the
* lock point. Without them the operating point failed in gmin and source
* stepping.
.ic v(hi)=0 v(lo)=0 v(xpll.xwindow.hi_b)={vdd} v(xpll.xwindow.lo_b)={vdd}
+ v(xpll.xwindow.hi_n)={vdd} v(xpll.xwindow.lo_n)={vdd}

* At ff the transient operating point from the presets needed more than the
* default 100 Newton iterations once the ring and bias were renetlisted.
.option itl1=1000

.control
tran $step $stop 0 $step
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(ref) v(div) v(xpll.up) v(xpll.dn) v(xpll.ck) v(p0) v(p1) v(p2) v(p3) v(p4) v(vcp) v(vctrl) v(xpll.xfilter.vc1) i(vpll) i(vbits) v(mclk) $extra
.endc
.end
