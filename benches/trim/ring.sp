trim bench: ring frequency at trim codes and supplies
* ----------------------------------------------------------------------------
* ring.sp    fujor_ring with its trim at band $band and fixed vctrl
* ----------------------------------------------------------------------------

.include $header
.include $netlist

Vdd      vdd    0  {vdd}

* bias, trim and ring, enabled through 1k, hold low as in lock
Ven      enable  0  {vdd}
Ren      enable  en 1k
Rhold    hold    0  1k
Xbias    en ibias_cp ibias_ring vmid ibias_trim 0 vdd 0             fujor_bias
Rpump    vdd ibias_cp  20k
Xtrim    trim0 trim1 trim2 trim3 trim4 trim5 trim6 ibias_trim iout vdd 0  fujor_trim
Vsense   iout  ibias_ring  0
Xring    vctrl band0 band1 band2 band3 band4 en hold ibias_ring ck vdd 0  fujor_ring
$bands

* vctrl through the loop filter's R3
Vset     vset   0  $vctrl
R3       vset   vctrl  {2.9k*rscale}

* loads as in the ring bench
Xbuffer  ck out_en clk_out vdd 0                                  fujor_outbuf
Xdivider ck vdd vdd modout divided vdd 0 vdd modout               fujor_div23
Cout     clk_out  0  50f
Cnext    divided  0  1f
Croute   ck       0  {0.3f*wirescale}
Rout_en  out_en  vdd  1k

* code bits through 1k, set by the runs below
Vbit0    code0  0  0
Rbit0    code0  trim0  1k
Vbit1    code1  0  0
Rbit1    code1  trim1  1k
Vbit2    code2  0  0
Rbit2    code2  trim2  1k
Vbit3    code3  0  0
Rbit3    code3  trim3  1k
Vbit4    code4  0  0
Rbit4    code4  trim4  1k
Vbit5    code5  0  0
Rbit5    code5  trim5  1k
Vbit6    code6  0  0
Rbit6    code6  trim6  1k

* fujor_div23 has no DC operating point, so its nodes are held at 0 V while
* the operating point is found, and the ring stages start as an enable edge
* leaves them.
.ic v(xdivider.n1)=0 v(xdivider.x1)=0 v(xdivider.head)=0 v(xdivider.ya)=0 v(xdivider.n2a)=0
.ic v(xdivider.n2m)=0 v(xdivider.headm)=0 v(xdivider.ym)=0 v(xdivider.za)=0 v(xdivider.zm)=0
.ic v(xdivider.n2s)=0 v(xdivider.ys)=0 v(xdivider.zs)=0 v(xdivider.sw)=0 v(xdivider.ws)=0
.ic v(modout)=0 v(divided)=0
.ic v(xring.stage1)={vdd} v(xring.stage2)=0 v(xring.stage3)={vdd} v(xring.restore)=0 v(ck)={vdd}

.control
set wr_singlescale
$runs
.endc

.end
