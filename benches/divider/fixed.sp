* ----------------------------------------------------------------------------
* fixed.sp    operating point of the ring's fixed branch
* ----------------------------------------------------------------------------
* The ring runs start from uic, under which the fixed branch's filter would
* take about 100 ns to charge, so they preset it to this operating point.

vdd vdd 0 {vdd}
renable vdd en 1k
rhold hold 0 1k
xbias en ibias_cp ibias_ring vmid ibias_trim 0 vdd 0 fujor_bias
rpump vdd ibias_cp 20k
xtrim 0 0 0 0 0 0 vdd ibias_trim ibias_ring vdd 0 fujor_trim
vcontrol vctrl 0 0.325
xring vctrl 0 0 0 0 0 en hold ibias_ring ck vdd 0 fujor_ring

.control
op
let fixed_gate = v(xring.fixed_gate)
echo "fixed_gate $&fixed_gate"
.endc
