FUJOR bias start-up bench
* ----------------------------------------------------------------------------
* bias.sp    bias start-up on fast and slow supply ramps
* ----------------------------------------------------------------------------

* A start counts when each ramp ends at the on state of a reference bias on a
* steady supply. The reference must carry at least onratio times the shut-down
* current, because a bias stuck in its zero state would match a stuck
* reference. Its level is judged on its own against the nominals, which follow
* rscale through R1 and the supply trim. The ring sink is 23 fins a device,
* and the trim at mid-code brings the ring its other 19.0 uA.
.csparam tolerance = 0.01
.csparam onratio   = 10
.csparam inominal  = {10u/rscale}
.csparam iring     = {13.3u/rscale}

* Each ramp gets its own transient, and the other supply stays at 0 V meanwhile.
.param fast_at = 10n
.param slow_at = 1

* ----------------------------------------------------------------------------
* Fast ramp with an enable cycle
* ----------------------------------------------------------------------------

Vfast      vdd_fast  0  PWL(0 0 {fast_at} 0 {fast_at+10n} {vdd})
Venf       enf_src   0  PWL(0 0 {fast_at} 0 {fast_at+10n} {vdd} 0.3u {vdd} 0.31u 0 0.6u 0 0.61u {vdd})
Renf       enf_src   en_fast  1k

Xfast      en_fast cp_fast ring_fast vmid_fast 0 0 vdd_fast 0  fujor_bias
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

Xslow      en_slow cp_slow ring_slow vmid_slow 0 0 vdd_slow 0  fujor_bias
Vcp_slow   cp_load_slow    cp_slow    0
Vring_slow ring_load_slow  ring_slow  0
Ncp_slow   cp_load_slow   cp_load_slow   vdd_slow vdd_slow pmos_lvt l=20n nfin=4
Nring_slow ring_load_slow ring_load_slow vdd_slow vdd_slow pmos_lvt l=20n nfin=16
Xvmid_slow 0 vdd_slow vmid_slow vmid_out_slow  INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Reference on a steady supply
* ----------------------------------------------------------------------------

Vref       vdd_ref  0  {vdd}
Renr       vdd_ref  en_ref  1k

Xref       en_ref cp_ref ring_ref vmid_ref 0 0 vdd_ref 0  fujor_bias
Vcp_ref    cp_load_ref    cp_ref    0
Vring_ref  ring_load_ref  ring_ref  0
Ncp_ref    cp_load_ref   cp_load_ref   vdd_ref vdd_ref pmos_lvt l=20n nfin=4
Nring_ref  ring_load_ref ring_load_ref vdd_ref vdd_ref pmos_lvt l=20n nfin=16
Xvmid_ref  0 vdd_ref vmid_ref vmid_out_ref  INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Transients and figures
* ----------------------------------------------------------------------------

.control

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
meas tran cp_ref          find i(vcp_ref)    at=0.29u
meas tran ring_ref        find i(vring_ref)  at=0.29u
meas tran vmid_on         find v(vmid_fast)  at=0.29u
let off      = max(abs(cp_fast_off), abs(ring_fast_off))
let on_ok    = (abs(cp_ref) ge onratio * abs(cp_fast_off)) * (abs(ring_ref) ge onratio * abs(ring_fast_off))
let fast_ok  = (abs(cp_fast_on / cp_ref - 1) le tolerance) * (abs(ring_fast_on / ring_ref - 1) le tolerance)
let again_ok = (abs(cp_fast_again / cp_ref - 1) le tolerance) * (abs(ring_fast_again / ring_ref - 1) le tolerance)
let cp_ua    = cp_fast_on * 1e6
let ring_ua  = ring_fast_on * 1e6
let off_nano = off * 1e9
let current_error = max(abs(cp_ref / inominal - 1), abs(ring_ref / iring - 1)) * 100
set current_value  = "$&current_error"
set cp_ref_value   = "$&cp_ref"
set ring_ref_value = "$&ring_ref"
set on_value       = "$&on_ok"
set fast_value     = "$&fast_ok"
set again_value    = "$&again_ok"
set cp_value       = "$&cp_ua"
set ring_value     = "$&ring_ua"
set off_value      = "$&off_nano"
set vmid_value     = "$&vmid_on"

* slow ramp
alterparam fast_at = 1
alterparam slow_at = 100n
reset
tran 10n 12u 0 10n
meas tran cp_slow_on   find i(vcp_slow)   at=11.9u
meas tran ring_slow_on find i(vring_slow) at=11.9u
let slow_ok = (abs(cp_slow_on / $cp_ref_value - 1) le tolerance) * (abs(ring_slow_on / $ring_ref_value - 1) le tolerance)

let started       = $on_value * $fast_value * slow_ok
let restarted     = $on_value * $again_value
let ibias_cp_ua   = $cp_value
let ibias_ring_ua = $ring_value
let ref_cp_ua     = $cp_ref_value * 1e6
let ref_ring_ua   = $ring_ref_value * 1e6
let off_na        = $off_value
let vmid_v        = $vmid_value
let current_error_pct = $current_value
print started restarted ibias_cp_ua ibias_ring_ua ref_cp_ua ref_ring_ua current_error_pct off_na vmid_v
.endc

.end
