FUJOR whole loop on transistors at L = 14, K = 128, dithered
* ----------------------------------------------------------------------------
* loop.sp    whole transistor loop from a phase error at the lock point
* ----------------------------------------------------------------------------
* The loop starts at the preset band code and control voltage of 3.625 GHz,
* with the first reference edge placed about 100 ps ahead of the first
* divider edge, and runs until that error has settled and held. tfirst comes
* from the first divider edge of a 320 ns run at tt (4.04 ns); the lock judge
* prints the error that the run really started with as initial_error_ps.

.include ../spice/fujor_pll.sp
.include cosim/modulator.sp

* ----------------------------------------------------------------------------
* Lock point and run
* ----------------------------------------------------------------------------

.param vlock    = 0.33
.param tfirst   = 3.90n
.param tstop    = 320n

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Reference through a source resistance and a kit inverter
* ----------------------------------------------------------------------------

vreference refsource 0 pulse({vdd} 0 {tfirst} 20p 20p {2n-20p} 4n)
rreference refsource refin 100
xreference 0 vdd refin ref INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Loop and modulator
* ----------------------------------------------------------------------------
* The preset band code 01001 (3.62 GHz at 0.325 V in the ring bench at tt),
* enable and hold are tied to the rails, as the sequencer holds them once the
* loop is released.

vreset resetsource 0 pwl(0 0 0.5n 0 0.52n {vdd})
rreset resetsource rstn 100

xpll ref 0 vdd vdd 0 0 vdd 0 p0 p1 p2 p3 p4 div mclk clk_out vcp vctrl vdd 0 fujor_pll
cout clk_out 0 50f
cdivwire div 0 {0.5f*wirescale}
xmodulator mclk rstn p0 p1 p2 p3 p4 vdd 0 modulator

* Filter at the lock point. The bias nodes start at their operating point at
* tt (a DC run of bias, pump and ring at vcp = 0.33 V), because from 0 V the
* pump's sink bias takes about 100 ns to settle.
.ic v(vcp)={vlock} v(vctrl)={vlock} v(xpll.xfilter.vc1)={vlock}
.ic v(xpll.vmid)=0.332 v(xpll.ibias_cp)=0.412 v(xpll.ibias_ring)=0.406
+ v(xpll.xbias.ngate)=0.346 v(xpll.xbias.pgate)=0.450 v(xpll.xbias.tail)=0.076
+ v(xpll.xbias.kick)=0.015
+ v(xpll.xpump.vbn)=0.232 v(xpll.xpump.md)=0.223 v(xpll.xpump.tm)=0.452
+ v(xpll.xpump.idle)=0.331 v(xpll.xpump.ob)=0.425 v(xpll.xpump.od)=0.394
+ v(xpll.xpump.tb)=0.200 v(xpll.xpump.sp)=0.369 v(xpll.xpump.sn)=0.310
+ v(xpll.xpump.rep)=0.330 v(xpll.xpump.rp)=0.369 v(xpll.xpump.rn)=0.309
+ v(xpll.xring.diode)=0.676 v(xpll.xring.control)=0.188
+ v(xpll.xring.source1)=0.667 v(xpll.xring.series1)=0.685

.tran 4p {tstop} uic

.meas tran vctrl_end avg v(vctrl) from={tstop-160n} to={tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat v(ref) v(div) v(xpll.up) v(xpll.dn) v(xpll.ck) v(p0) v(p1) v(p2) v(p3) v(p4) v(vctrl) v(mclk)
rusage totcputime
quit
.endc
.end
