loop bench: $name, whole fujor_pll on transistors at L = 14, K = 128, dithered
* ----------------------------------------------------------------------------
* loop.sp    whole transistor loop from a phase error at the lock point
* ----------------------------------------------------------------------------

.include $header
.include $netlist
.include $pll
.include $modulator

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Reference, enable and reset
* ----------------------------------------------------------------------------
* en is high from the start, since it enables the bias as well as the ring,
* and the pump must sit at its operating point when the loop starts. The ring
* starts from the stage levels held during the operating point. The modulator
* leaves reset at 0.5 ns, after the spurious mclk edge of the divider's start
* from 0 V.

vreference reference_source 0 pulse({vdd} 0 $tfirst 20p 20p {2n-20p} 4n)
rreference reference_source reference_in 100
xreference 0 vdd reference_in ref INVx2_ASAP7_75t_R

venable enable_source 0 0
renable enable_source enable_in 1k
xenable 0 vdd enable_in en INVx2_ASAP7_75t_R

vreset reset_source 0 pwl(0 0 0.5n 0 0.52n {vdd})
rreset reset_source rstn 100

xhold 0 vdd hold TIELOx1_ASAP7_75t_R

* trim at mid-code (64)
xtrim_low  0 vdd trim_low  TIELOx1_ASAP7_75t_R
rtrim_high trim_high_in 0 1k
xtrim_high 0 vdd trim_high_in trim_high INVx2_ASAP7_75t_R

* output enable high as after lock, from a kit inverter
rout_en out_en_in 0 1k
xout_en 0 vdd out_en_in out_en INVx2_ASAP7_75t_R
$bands

* ----------------------------------------------------------------------------
* Loop and its loads
* ----------------------------------------------------------------------------
* mclk drives the root buffer of the logic clock tree, and div the counter
* and lock detector inputs beside the PFD.

xpll ref hold en en band0 band1 band2 band3 band4 p0 p1 p2 p3 p4
+ div mclk out_en clk_out vcp vctrl vdd 0 hi lo
+ trim_low trim_low trim_low trim_low trim_low trim_low trim_high fujor_pll
cout clk_out 0 50f

* hi and lo into the inputs of the logic's synchronisers
xhi_load 0 vdd hi hi_next INVx2_ASAP7_75t_R
xlo_load 0 vdd lo lo_next INVx2_ASAP7_75t_R

cmclkwire mclk 0 {1f*wirescale}
xclockroot 0 vdd mclk logic_clock BUFx2_ASAP7_75t_R
cclocktree logic_clock 0 20f

cdivwire div 0 {1f*wirescale}
xcounter 0 vdd div counter_clock INVx2_ASAP7_75t_R
xdetector 0 vdd div detector_clock INVx2_ASAP7_75t_R

xmodulator logic_clock rstn p0 p1 p2 p3 p4 vdd 0 modulator

* ----------------------------------------------------------------------------
* Lock point of this corner
* ----------------------------------------------------------------------------
* These nodes are held while the operating point is found and released at the
* start of the transient. Everything else, the transistors' internal nodes
* included, is solved at that vcp. Under uic the pump's internal nodes took
* charge from vcp, which fell by about 1 mV in the first nanoseconds (note
* "Loop presets lost at the first time point under uic").

$presets

* The window detector's outputs are held low, as between its thresholds at the
* lock point. Without them the operating point failed in gmin and source
* stepping.
.ic v(hi)=0 v(lo)=0 v(xpll.xwindow.hi_b)={vdd} v(xpll.xwindow.lo_b)={vdd}
+ v(xpll.xwindow.hi_n)={vdd} v(xpll.xwindow.lo_n)={vdd}

.option itl1=1000

* Time is written to 15 digits. At 10 digits two time points closer than the
* last digit print the same time, which the lock judge refuses.
.control
tran $step $tstop 0 $step
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata $name.dat v(ref) v(div) v(xpll.up) v(xpll.dn) v(xpll.ck) v(p0) v(p1) v(p2) v(p3) v(p4) v(vctrl) v(mclk) v(vcp) v(xpll.xfilter.vc1)
rusage totcputime
quit
.endc
.end
