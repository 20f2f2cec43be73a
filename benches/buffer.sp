FUJOR output buffer duty bench
* ----------------------------------------------------------------------------
* buffer.sp    output duty cycle into 50 fF at 4.0 GHz
* ----------------------------------------------------------------------------

.param period = 250p
.csparam half = {vdd/2}

* ----------------------------------------------------------------------------
* Clock source, like the ring's ck
* ----------------------------------------------------------------------------

Vck     ck_src  0  PULSE(0 {vdd} 0 15p 15p {period/2-15p} {period})
Rck     ck_src  ck_in  1k
Xdrive1 0 vdd ck_in ck_mid  INVx2_ASAP7_75t_R
Xdrive2 0 vdd ck_mid ck     INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Buffer into 50 fF
* ----------------------------------------------------------------------------

Vsupply vdd 0 {vdd}
Xbuffer ck en out vdd 0  fujor_outbuf
Cload   out 0  50f

* enable high as after lock, from a kit inverter
Ren     en_in 0  1k
Xenable 0 vdd en_in en  INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Transient and figures
* ----------------------------------------------------------------------------

.control
tran 1p 4n 0 2p
meas tran rise_at when v(out)=$&half rise=8
meas tran fall_at when v(out)=$&half fall=1 td=$&rise_at
meas tran next_at when v(out)=$&half rise=1 td=$&fall_at
meas tran ck_rise when v(ck)=$&half rise=8
meas tran ck_fall when v(ck)=$&half fall=1 td=$&ck_rise
meas tran ck_next when v(ck)=$&half rise=1 td=$&ck_fall
let duty_pct    = (fall_at - rise_at) / (next_at - rise_at) * 100
let ck_duty_pct = (ck_fall - ck_rise) / (ck_next - ck_rise) * 100
print duty_pct ck_duty_pct
.endc

.end
