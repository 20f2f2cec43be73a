blocks bench: ring control input capacitance
* ----------------------------------------------------------------------------
* input.sp    charge into the ring control input over two steps
* ----------------------------------------------------------------------------

.include $header
.include $netlist

Vdd      vdd      0  {vdd}
Vring    vring    0  {vdd}

* oscillator, bias and band code
Xring    vctrl band0 band1 band2 band3 band4 en hold ibias ck vring 0  fujor_ring
Xbias    en ibias_cp ibias vmid ibias_trim 0 vdd 0                    fujor_bias
Rpump    vdd ibias_cp  20k
$bands

* loads as in the ring bench
Xbuffer  ck out_en clk_out vdd 0                                  fujor_outbuf
Xdivider ck vdd vdd modout divided vdd 0 vdd modout               fujor_div23
Cout     clk_out  0  50f
Cnext    divided  0  1f
Croute   ck       0  {0.3f*wirescale}

* output enable high as after lock, from a kit inverter
Rout_en  out_en_in  0  1k
Xout_en  0 vdd out_en_in out_en  INVx2_ASAP7_75t_R

* enable from a kit inverter, hold low as in lock, trim at mid-code
Ren      enable_in  0  1k
Xenable  0 vdd enable_in en    INVx2_ASAP7_75t_R
Rhold    hold       0  1k
Xtrim    0 0 0 0 0 0 vdd ibias_trim ibias vdd 0                   fujor_trim

* control voltage from the measuring source, low, high and low again
Vcontrol vctrl    0  $control

* fujor_div23 has no DC operating point, so its nodes are held at 0 V while
* the operating point is found, and the ring stages start as an enable edge
* leaves them. The operating point sets the fixed branch's filter, which
* would take about 100 ns to charge from a uic start.
.ic v(xdivider.n1)=0 v(xdivider.x1)=0 v(xdivider.head)=0 v(xdivider.ya)=0 v(xdivider.n2a)=0
.ic v(xdivider.n2m)=0 v(xdivider.headm)=0 v(xdivider.ym)=0 v(xdivider.za)=0 v(xdivider.zm)=0
.ic v(xdivider.n2s)=0 v(xdivider.ys)=0 v(xdivider.zs)=0 v(xdivider.sw)=0 v(xdivider.ws)=0
.ic v(modout)=0 v(divided)=0
.ic v(xring.stage1)={vdd} v(xring.stage2)=0 v(xring.stage3)={vdd} v(xring.restore)=0 v(ck)={vdd}

.control
tran 1p $stop 0 $step
set wr_singlescale
wrdata $data i(vcontrol) v(ck)
.endc

.end
