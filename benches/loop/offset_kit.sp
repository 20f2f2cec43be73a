loop offset: $name, PFD and pump fed by kit inverter edges
* ----------------------------------------------------------------------------
* offset_kit.sp    pump charge per cycle against lag, kit inverter inputs
* ----------------------------------------------------------------------------
* ref and div each come from a kit inverter driven through 100 ohm, as ref
* does in the loop deck. vcp is held at the loop's lock point.

.include $header
.include $netlist

.option rshunt=1e9

vdd vdd 0 {vdd}

vreference reference_source 0 $reference
rreference reference_source reference_in 100
xreference 0 vdd reference_in ref INVx2_ASAP7_75t_R

vdivider divider_source 0 $divider
rdivider divider_source divider_in 100
xdivider 0 vdd divider_in div INVx2_ASAP7_75t_R

xhold 0 vdd hold TIELOx1_ASAP7_75t_R
ren vdd en 1k
xbias en ibias_cp ibias_ring vmid 0 0 vdd 0 fujor_bias
rring vdd ibias_ring 30k
xpfd ref div hold up upb dn dnb vdd 0 fujor_pfd
xpump up upb dn dnb hold vmid ibias_cp vcp vdd 0 fujor_pump
vlock vcp 0 $vlock

$presets

.control
tran $step $stop 0 $step
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata $name.dat v(ref) v(div) v(up) v(dn) i(vlock)
quit
.endc
.end
