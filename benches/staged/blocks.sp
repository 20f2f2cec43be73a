* ----------------------------------------------------------------------------
* blocks.sp    behavioural stand-ins for staged loop runs
* ----------------------------------------------------------------------------
* Each stand-in has the ports of the block it replaces. They serve only the
* staged loop runs, which close the loop before each block is swapped for its
* transistors.

* ----------------------------------------------------------------------------
* Phase detector
* ----------------------------------------------------------------------------

.subckt model_pfd ref div rst up upb dn dnb vdd vss
.model pfd_in   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model pfd_out  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
.model pfd_ff   d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p
.model pfd_and  d_and rise_delay=5p fall_delay=5p
.model pfd_or   d_or rise_delay=5p fall_delay=5p
.model pfd_hold d_buffer rise_delay=40p fall_delay=5p
.model pfd_inv  d_inverter rise_delay=1p fall_delay=1p
.model pfd_one  d_pullup
.model pfd_zero d_pulldown
ain    [ref div rst] [ref_d div_d rst_d] pfd_in
aone   one  pfd_one
azero  zero pfd_zero
aup    one ref_d zero clear up_d upn_d pfd_ff
adown  one div_d zero clear dn_d dnn_d pfd_ff
aboth  [up_d dn_d] both pfd_and
adelay both both_late pfd_hold
aclear [both_late rst_d] clear pfd_or
aout   [up_d upn_d dn_d dnn_d] [up upb dn dnb] pfd_out
.ends model_pfd

* ----------------------------------------------------------------------------
* Charge pump
* ----------------------------------------------------------------------------

.subckt model_pump up upb dn dnb hold vmid ibias vcp vdd vss
bpump vss vcp i = {icp}*(v(up)-v(dn))/{vdd}
rload ibias vdd 30k
.ends model_pump

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
* Phase in cycles on a 1 F node, so its voltage counts oscillator periods.

.subckt model_ring vctrl band0 band1 band2 band3 band4 en hold ibias ck vdd vss
bfreq vss phase i = {f_centre}+{kvco}*(v(vctrl)-{v_centre})
cphase phase vss 1
rleak phase vss 1e15
bck ck vss v = {vdd}*(0.5+0.5*tanh(6*sin(2*pi*v(phase))))
rload ibias vdd 30k
.ends model_ring
