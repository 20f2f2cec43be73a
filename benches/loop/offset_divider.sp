loop offset: $name, PFD and pump fed by the transistor divider
* ----------------------------------------------------------------------------
* offset_divider.sp    pump charge per cycle against lag, divider at div
* ----------------------------------------------------------------------------
* The ring runs at the lock point with vctrl held, and the divider counts 14
* from tie cells. div and mclk carry their loads of the loop deck. The
* reference period is a little longer than the divider's, so the lag moves
* across zero from cycle to cycle. vcp is held at the lock point.

.include $header
.include $netlist
.include $divider_chain

.option rshunt=1e9 itl1=1000

vdd vdd 0 {vdd}

vreference reference_source 0 $reference
rreference reference_source reference_in 100
xreference 0 vdd reference_in ref INVx2_ASAP7_75t_R

xhold 0 vdd hold TIELOx1_ASAP7_75t_R
ren vdd en 1k
xbias en ibias_cp ibias_ring vmid ibias_trim 0 vdd 0 fujor_bias
xtrim 0 0 0 0 0 0 vdd ibias_trim ibias_ring vdd 0 fujor_trim

* ring at the lock point and its loads
vcontrol vctrl 0 $vlock
$bands
xring vctrl band0 band1 band2 band3 band4 en hold ibias_ring ck vdd 0 fujor_ring
rout_en out_en_in 0 1k
xout_en 0 vdd out_en_in out_en INVx2_ASAP7_75t_R
xbuffer ck out_en clk_out vdd 0 fujor_outbuf
cout clk_out 0 50f

* divider and the loads of div and mclk
$ties
xdivider ck p0 p1 p2 p3 p4 div mclk vdd 0 fujor_divider
cmclkwire mclk 0 {1f*wirescale}
xclockroot 0 vdd mclk logic_clock BUFx2_ASAP7_75t_R
cclocktree logic_clock 0 20f
cdivwire div 0 {1f*wirescale}
xcounter 0 vdd div counter_clock INVx2_ASAP7_75t_R
xdetector 0 vdd div detector_clock INVx2_ASAP7_75t_R

xpfd ref div hold up upb dn dnb vdd 0 fujor_pfd
xpump up upb dn dnb hold vmid ibias_cp vcp vdd 0 fujor_pump
vlock vcp 0 $vlock

$presets

.control
tran $step $stop 0 $step
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata $name.dat v(ref) v(div) v(up) v(dn) i(vlock)
quit
.endc
.end
