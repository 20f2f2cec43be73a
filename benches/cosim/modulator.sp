* ----------------------------------------------------------------------------
* modulator.sp    MASH modulator in d_cosim for the loop deck
* ----------------------------------------------------------------------------
* Run make cosim first. It compiles the logic and writes the model card below
* with the absolute path of the compiled simulation, so a deck in any folder
* can load it. The bridges work against ground, so vss must be node 0.

.include ../../build/cosim/modulator_model.sp

.subckt modulator div rstn p0 p1 p2 p3 p4 vdd vss

* ----------------------------------------------------------------------------
* Bridges and logic
* ----------------------------------------------------------------------------

.model modulator_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=2p fall_delay=2p
.model modulator_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=5p t_fall=5p

amodulator_in  [div rstn] [div_d rstn_d] modulator_in
amash          [div_d rstn_d] [p0_d p1_d p2_d p3_d p4_d] modulator_mash
amodulator_out [~p0_d ~p1_d ~p2_d ~p3_d ~p4_d] [p0_b p1_b p2_b p3_b p4_b] modulator_out

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
* The bridge drives inverted bits into kit inverters. BUFx2_ASAP7_75t_R has no
* operating point with its input near 0 V and stalls the transient when a
* bridge holds it there.

xdrive0 vss vdd p0_b p0 INVx2_ASAP7_75t_R
xdrive1 vss vdd p1_b p1 INVx2_ASAP7_75t_R
xdrive2 vss vdd p2_b p2 INVx2_ASAP7_75t_R
xdrive3 vss vdd p3_b p3 INVx2_ASAP7_75t_R
xdrive4 vss vdd p4_b p4 INVx2_ASAP7_75t_R

.ends modulator
