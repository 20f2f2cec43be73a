* ----------------------------------------------------------------------------
* words.sp    moving modulus word on a kit-inverter clock
* ----------------------------------------------------------------------------
* The top-rate trials and the modulus sequence use this deck. Every run
* starts from 0 V, because the divider chain has no DC operating point.

.include clock.sp
.include loads.sp
.include program.sp

.control
tran 1p $stop 0 $maxstep uic
set wr_singlescale
wrdata $data v(ck) v(out) v(mclk) v(p0) v(p1) v(p2) v(p3) v(p4)
.endc
