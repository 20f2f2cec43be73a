* ----------------------------------------------------------------------------
* program.sp    modulus words stepped by mclk into the p pins
* ----------------------------------------------------------------------------
* Each bit passes 1 kohm and a kit inverter. Do not drive BUFx2_ASAP7_75t_R
* straight from a bridge, because held at exactly 0 V it slows the transient
* about tenfold.

* reset of the word machine, released at release
* The machine leaves reset at the first rising edge of out after release. An
* mclk edge inside the release ramp may or may not step it, while out rises at
* least 2.8 input periods away from every mclk edge.
vrelease release_source 0 pwl(0 {vdd} {release} {vdd} {release_end} 0)

* one state a word in words.states, p0 to p3 late_delay and p4 early_delay after mclk
.model program_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model program_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.model program_sync d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model program_late d_state(clk_delay={late_delay} reset_delay=1p state_file="words.states" reset_state=0)
.model program_early d_state(clk_delay={early_delay} reset_delay=1p state_file="words.states" reset_state=0)
aprogram_in [mclk out 0 release_source] [mclk_d out_d zero_d release_d] program_in
aprogram_sync release_d out_d null null reset_d null program_sync
aprogram_late [zero_d] mclk_d reset_d [late0 late1 late2 late3 late4] program_late
aprogram_early [zero_d] mclk_d reset_d [early0 early1 early2 early3 early4] program_early
aprogram_out [~late0 ~late1 ~late2 ~late3 ~early4] [pb0 pb1 pb2 pb3 pb4] program_out

* bit drivers
rbit0 pb0 pr0 1k
xbit0 0 vdd pr0 p0 INVx2_ASAP7_75t_R
cbit0 p0 0 {0.5f*wirescale}
rbit1 pb1 pr1 1k
xbit1 0 vdd pr1 p1 INVx2_ASAP7_75t_R
cbit1 p1 0 {0.5f*wirescale}
rbit2 pb2 pr2 1k
xbit2 0 vdd pr2 p2 INVx2_ASAP7_75t_R
cbit2 p2 0 {0.5f*wirescale}
rbit3 pb3 pr3 1k
xbit3 0 vdd pr3 p3 INVx2_ASAP7_75t_R
cbit3 p3 0 {0.5f*wirescale}
rbit4 pb4 pr4 1k
xbit4 0 vdd pr4 p4 INVx2_ASAP7_75t_R
cbit4 p4 0 {0.5f*wirescale}
