* ----------------------------------------------------------------------------
* fujor_pll.sp    FUJOR analog top, leaf blocks joined
* ----------------------------------------------------------------------------
* The logic sits outside. It drives hold, bias_en, ring_en, out_en, band and
* the modulus p, and the modulator is clocked by mclk, whose rising edge opens
* the divider's window for a new modulus word. The bias is enabled ahead of
* the ring, so that the ring starts on a settled current. out_en may change at
* any time, and fujor_outbuf takes it in on ck.

.include fujor_divider.sp

.subckt fujor_pll ref hold bias_en ring_en band0 band1 band2 band3 band4 p0 p1 p2 p3 p4
+ div mclk out_en clk_out vcp vctrl vdd vss

* bias
xbias    bias_en ibias_cp ibias_ring vmid vdd vss                 fujor_bias

* phase detector and pump
xpfd     ref div hold up upb dn dnb vdd vss                       fujor_pfd
xpump    up upb dn dnb hold vmid ibias_cp vcp vdd vss             fujor_pump
xfilter  vcp vctrl vss                                            fujor_filter

* oscillator
xring    vctrl band0 band1 band2 band3 band4 ring_en ibias_ring ck vdd vss fujor_ring

* divider and output
xdivider ck p0 p1 p2 p3 p4 div mclk vdd vss                       fujor_divider
xoutbuf  ck out_en clk_out vdd vss                                fujor_outbuf

.ends fujor_pll
