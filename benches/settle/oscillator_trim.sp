* ----------------------------------------------------------------------------
* oscillator_trim.sp    behavioural ring with a lagged trim step
* ----------------------------------------------------------------------------
* As settle_oscillator, with one trim step added to the control voltage as
* its equivalent shift, through the fixed branch's first-order lag. ck is a
* digital node, so vss must be node 0.

.subckt settle_trim_oscillator vctrl band0 band1 band2 band3 band4 en ibias ck vdd vss
+ cin=50f shift=0 tau=2u start=1u

* control input and bias branch
cinput vctrl vss {cin}
rbias  vdd   ibias 30k

* trim step through the lag
vstep  stepped vss pwl(0 0 {start} 0 {start+1p} {shift})
rlag   stepped lagged 1meg
clag   lagged  vss {tau/1meg}
bsum   control vss v=v(vctrl)+v(lagged)

aoscillator control ck settle_tuning

.ends settle_trim_oscillator
