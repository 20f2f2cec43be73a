FUJOR modulator co-simulation at 400 MHz against the Python copy
* ----------------------------------------------------------------------------
* check.sp    d_cosim modulator driven by a kit inverter
* ----------------------------------------------------------------------------
* Reset is released at 3.6 ns, between divider edges, and the first 50 moduli
* after it are decoded by check_cosim.py from the waveform file.

.include modulator.sp

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Divider clock and reset through kit inverters
* ----------------------------------------------------------------------------

vclock clocksource 0 pulse({vdd} 0 1n 20p 20p 1.23n 2.5n)
rclock clocksource clockin 1k
xclock 0 vdd clockin div INVx2_ASAP7_75t_R

vreset resetsource 0 pwl(0 {vdd} 3.6n {vdd} 3.62n 0)
rreset resetsource resetin 1k
xreset 0 vdd resetin rstn INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Modulator, loaded by inverters in place of the divider inputs
* ----------------------------------------------------------------------------

xmodulator div rstn p0 p1 p2 p3 p4 vdd 0 modulator

xload0 0 vdd p0 load0 INVx2_ASAP7_75t_R
xload1 0 vdd p1 load1 INVx2_ASAP7_75t_R
xload2 0 vdd p2 load2 INVx2_ASAP7_75t_R
xload3 0 vdd p3 load3 INVx2_ASAP7_75t_R
xload4 0 vdd p4 load4 INVx2_ASAP7_75t_R

.control
tran 1p 135n 0 1p
set wr_singlescale
set wr_vecnames
wrdata cosim_waves.txt v(div) v(rstn) v(p0) v(p1) v(p2) v(p3) v(p4)
.endc
.end
