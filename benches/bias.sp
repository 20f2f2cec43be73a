FUJOR bias start-up bench
* ----------------------------------------------------------------------------
* bias.sp    bias start-up on fast and slow supply ramps
* ----------------------------------------------------------------------------

* The currents are set by R1 and the supply trim of the bias, so the nominals
* follow rscale. The ring sink is 14 fins a device, about 32 uA.
.csparam inominal = {10u/rscale}
.csparam iring    = {32u/rscale}
.csparam tolerance = 0.2

* Each ramp gets its own transient, and the other supply stays at 0 V meanwhile.
.param fast_at = 10n
.param slow_at = 1

* ----------------------------------------------------------------------------
* Fast ramp with an enable cycle
* ----------------------------------------------------------------------------

Vfast      vdd_fast  0  PWL(0 0 {fast_at} 0 {fast_at+10n} {vdd})
Venf       enf_src   0  PWL(0 0 {fast_at} 0 {fast_at+10n} {vdd} 0.3u {vdd} 0.31u 0 0.6u 0 0.61u {vdd})
Renf       enf_src   en_fast  1k

Xfast      en_fast cp_fast ring_fast vmid_fast vdd_fast 0  fujor_bias
Vcp_fast   cp_load_fast    cp_fast    0
Vring_fast ring_load_fast  ring_fast  0
Ncp_fast   cp_load_fast   cp_load_fast   vdd_fast vdd_fast pmos_lvt l=20n nfin=4
Nring_fast ring_load_fast ring_load_fast vdd_fast vdd_fast pmos_lvt l=20n nfin=16
Xvmid_fast 0 vdd_fast vmid_fast vmid_out_fast  INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Slow ramp
* ----------------------------------------------------------------------------

Vslow      vdd_slow  0  PWL(0 0 {slow_at} 0 {slow_at+10u} {vdd})
Rens       vdd_slow  en_slow  1k

Xslow      en_slow cp_slow ring_slow vmid_slow vdd_slow 0  fujor_bias
Vcp_slow   cp_load_slow    cp_slow    0
Vring_slow ring_load_slow  ring_slow  0
Ncp_slow   cp_load_slow   cp_load_slow   vdd_slow vdd_slow pmos_lvt l=20n nfin=4
Nring_slow ring_load_slow ring_load_slow vdd_slow vdd_slow pmos_lvt l=20n nfin=16
Xvmid_slow 0 vdd_slow vmid_slow vmid_out_slow  INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Transients and figures
* ----------------------------------------------------------------------------

.control
let low  = inominal * (1 - tolerance)
let high = inominal * (1 + tolerance)
let ring_low  = iring * (1 - tolerance)
let ring_high = iring * (1 + tolerance)
set low_value  = "$&low"
set high_value = "$&high"
set ring_low_value  = "$&ring_low"
set ring_high_value = "$&ring_high"

* fast ramp
* A step cap of 20 ps is kept here because larger steps on this 10 ns ramp and on the
* en edges end the run with a timestep error.
tran 10p 0.9u 0 20p
meas tran cp_fast_on      find i(vcp_fast)   at=0.29u
meas tran ring_fast_on    find i(vring_fast) at=0.29u
meas tran cp_fast_off     find i(vcp_fast)   at=0.59u
meas tran ring_fast_off   find i(vring_fast) at=0.59u
meas tran cp_fast_again   find i(vcp_fast)   at=0.89u
meas tran ring_fast_again find i(vring_fast) at=0.89u
meas tran vmid_on         find v(vmid_fast)  at=0.29u
let fast_ok  = (cp_fast_on gt low) * (cp_fast_on lt high) * (ring_fast_on gt ring_low) * (ring_fast_on lt ring_high)
let again_ok = (cp_fast_again gt low) * (cp_fast_again lt high) * (ring_fast_again gt ring_low) * (ring_fast_again lt ring_high)
let cp_ua    = cp_fast_on * 1e6
let ring_ua  = ring_fast_on * 1e6
let off      = max(abs(cp_fast_off), abs(ring_fast_off)) * 1e9
set fast_value  = "$&fast_ok"
set again_value = "$&again_ok"
set cp_value    = "$&cp_ua"
set ring_value  = "$&ring_ua"
set off_value   = "$&off"
set vmid_value  = "$&vmid_on"

* slow ramp
alterparam fast_at = 1
alterparam slow_at = 100n
reset
tran 10n 12u 0 10n
meas tran cp_slow_on   find i(vcp_slow)   at=11.9u
meas tran ring_slow_on find i(vring_slow) at=11.9u
let slow_ok = (cp_slow_on gt $low_value) * (cp_slow_on lt $high_value) * (ring_slow_on gt $ring_low_value) * (ring_slow_on lt $ring_high_value)

let started       = $fast_value * slow_ok
let restarted     = $again_value
let ibias_cp_ua   = $cp_value
let ibias_ring_ua = $ring_value
let off_na        = $off_value
let vmid_v        = $vmid_value
print started restarted ibias_cp_ua ibias_ring_ua off_na vmid_v
.endc

.end
