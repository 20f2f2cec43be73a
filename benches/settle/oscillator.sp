* ----------------------------------------------------------------------------
* oscillator.sp    behavioural ring with one band's tuning
* ----------------------------------------------------------------------------
* The frequency follows vctrl piecewise linearly through the band's measured
* points, held in the d_osc model card settle_tuning that the bench writes for
* its corner. ck is a digital node, so vss must be node 0.

.subckt settle_oscillator vctrl band0 band1 band2 band3 band4 en ibias ck vdd vss
+ cin=50f

* control input and bias branch
cinput vctrl vss {cin}
rbias  vdd   ibias 30k

aoscillator vctrl ck settle_tuning

.ends settle_oscillator
