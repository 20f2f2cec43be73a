loop bench: $name, idle pump current at the lock point
* ----------------------------------------------------------------------------
* operating.sp    idle pump current into vcp at the lock point
* ----------------------------------------------------------------------------
* The pump sits idle (PFD outputs at rest) with vcp held at the lock point.
* The current it then drives into vcp flows through R1 alone, so C1 must
* start below vcp by R1 times that current. Net names follow fujor_pll.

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

xbias    en ibias_cp ibias_ring vmid ibias_trim 0 vdd 0                 fujor_bias
xpump    up upb dn dnb hold vmid ibias_cp vcp vdd 0                 fujor_pump
xfilter  vcp vctrl 0                                                fujor_filter
xring    vctrl band0 band1 band2 band3 band4 en hold ibias_ring ck vdd 0 fujor_ring
xtrim    0 0 0 0 0 0 vdd ibias_trim ibias_ring vdd 0                    fujor_trim

.control
op
print i(vlock) > $name.txt
.endc
.end
