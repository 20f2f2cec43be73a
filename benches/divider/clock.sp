* ----------------------------------------------------------------------------
* clock.sp    kit-inverter clock and the divider on its own supply
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}

* clock at the run's rate, through 200 ohm and two kit inverters
vclock clock_source 0 pulse(0 {vdd} 100p 20p 20p {clock_high} {clock_period})
rclock clock_source clock_in 200
xclock_a 0 vdd clock_in clock_mid INVx2_ASAP7_75t_R
xclock_b 0 vdd clock_mid ck INVx2_ASAP7_75t_R

* divider
vdivider vdd_divider 0 {vdd}
xdivider ck p0 p1 p2 p3 p4 out mclk vdd_divider 0 fujor_divider
