blocks bench: divider chain delay
* ----------------------------------------------------------------------------
* divider.sp    divider chain clocked through a kit inverter
* ----------------------------------------------------------------------------

.include $header
.include $netlist
.include $chain

Vdd      vdd       0        {vdd}

* ring clock stand-in
Vclock   clock_in  0        $clock
Rclock   clock_in  clock_r  200
Xclock   0 vdd clock_r ck   INVx2_ASAP7_75t_R

* chain, modulus from tie cells
Xdivider ck p0 p1 p2 p3 p4 out mclk vdd 0                   fujor_divider
$ties

* next stages: the PFD div input, held in reset, and the modulator clock pin
Xpfd     0 out vdd up upb dn dnb vdd 0                      fujor_pfd
Cwire    out       0        {0.5f*wirescale}
Xmclk    0 vdd mclk mclk_next                               BUFx2_ASAP7_75t_R

* fujor_div23 has no DC operating point when cold, so the run starts from uic.
.control
tran 1p $stop 0 $step uic
set wr_singlescale
wrdata $data v(ck) v(out)
.endc

.end
