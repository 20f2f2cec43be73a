* ----------------------------------------------------------------------------
* divider.sp    behavioural divider with the modulator in d_cosim
* ----------------------------------------------------------------------------
* The counter and fujor_mash run in one Icarus model (settle_counter, card
* written by the bench), because Icarus loads once in an ngspice process. The
* divider edge comes from the flip-flop here, so its time is exact and not
* rounded to the Verilog time unit. p0 to p4 are probes of the word in use.
* The flip-flop and the output inverter add about 6 ps to delay (ff). That is
* a constant offset, which moves the settled phase and not the step response.

.subckt settle_divider ck out p0 p1 p2 p3 p4 vdd vss
+ delay=40p

.model divider_retime d_dff clk_delay={delay} set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p
.model divider_out    dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=10p t_fall=10p

* counter, modulator and retiming
acounter [ck] [fire p0_d p1_d p2_d p3_d p4_d] settle_counter
aretime  fire ck null null out_d null divider_retime

* output through a source resistance and a kit inverter
aout     [~out_d] [outb_source] divider_out
rout     outb_source outb 100
xout     vss vdd outb out INVx2_ASAP7_75t_R

* word probes
aword    [p0_d p1_d p2_d p3_d p4_d] [p0 p1 p2 p3 p4] divider_out

.ends settle_divider
