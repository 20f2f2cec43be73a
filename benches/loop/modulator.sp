* ----------------------------------------------------------------------------
* modulator.sp    co-simulated modulator and its bit drivers
* ----------------------------------------------------------------------------
* The bridges work against ground, so vss must be node 0.

.model modulator_mash d_cosim simulation="ivlng" delay=$delay sim_args=["$simulation"]

.subckt modulator clock rstn p0 p1 p2 p3 p4 vdd vss

* ----------------------------------------------------------------------------
* Bridges and logic
* ----------------------------------------------------------------------------
* Every word leaves the logic through a d_buffer. A word passed straight from
* d_cosim into the dac_bridges stopped the transient with a collapsing step
* during the bit edges (doc/notes/loop-timestep.md).

.model modulator_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=2p fall_delay=2p
.model modulator_register d_buffer rise_delay=10p fall_delay=10p
.model modulator_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=20p t_fall=20p

amodulator_in  [clock rstn] [clock_d rstn_d] modulator_in
amash          [clock_d rstn_d] [word0 word1 word2 word3 word4] modulator_mash
aregister0     word0 q0 modulator_register
aregister1     word1 q1 modulator_register
aregister2     word2 q2 modulator_register
aregister3     word3 q3 modulator_register
aregister4     word4 q4 modulator_register
amodulator_out [~q0 ~q1 ~q2 ~q3 ~q4] [p0_b p1_b p2_b p3_b p4_b] modulator_out

* ----------------------------------------------------------------------------
* Bit drivers
* ----------------------------------------------------------------------------

rsource0 p0_b p0_in 1k
rsource1 p1_b p1_in 1k
rsource2 p2_b p2_in 1k
rsource3 p3_b p3_in 1k
rsource4 p4_b p4_in 1k
xdrive0 vss vdd p0_in p0 INVx2_ASAP7_75t_R
xdrive1 vss vdd p1_in p1 INVx2_ASAP7_75t_R
xdrive2 vss vdd p2_in p2 INVx2_ASAP7_75t_R
xdrive3 vss vdd p3_in p3 INVx2_ASAP7_75t_R
xdrive4 vss vdd p4_in p4 INVx2_ASAP7_75t_R

.ends modulator
