loop bench: $name, operating point of bias, pump and ring
* ----------------------------------------------------------------------------
* operating.sp    DC presets for the loop deck at the lock point
* ----------------------------------------------------------------------------
* The pump sits idle (PFD outputs at rest) with vcp held at the lock point,
* so the nodes found here are where the loop deck must start. Instance and
* net names follow fujor_pll.

.include $header
.include $netlist

vdd vdd 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vlock vcp 0 $vlock
$bands

xbias    en ibias_cp ibias_ring vmid vdd 0                          fujor_bias
xpump    up upb dn dnb hold vmid ibias_cp vcp vdd 0                 fujor_pump
xfilter  vcp vctrl 0                                                fujor_filter
xring    vctrl band0 band1 band2 band3 band4 en ibias_ring ck vdd 0 fujor_ring

.control
op
print all > $name.txt
print i(vlock) >> $name.txt
.endc
.end
