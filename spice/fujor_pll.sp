* ----------------------------------------------------------------------------
* fujor_pll.sp    FUJOR analog top, leaf blocks joined
* ----------------------------------------------------------------------------
* The logic sits outside. It drives hold, bias_en, ring_en, out_en, band and
* the modulus p, and the modulator is clocked by mclk, whose rising edge opens
* the divider's window for a new modulus word. The bias is enabled ahead of
* the ring, so that the ring starts on a settled current. out_en may change at
* any time, and fujor_outbuf takes it in on ck.
* hi and lo of the window detector go to the logic's synchronisers, and the
* logic's trim word sets the ring's fixed branch.

.include fujor_divider.sp

.subckt fujor_pll ref hold bias_en ring_en band0 band1 band2 band3 band4 p0 p1 p2 p3 p4
+ div mclk out_en clk_out vcp vctrl vdd vss hi lo trim0 trim1 trim2 trim3 trim4 trim5 trim6

* bias
xbias    bias_en ibias_cp ibias_ring vmid ibias_trim ibias_window vdd vss fujor_bias

* phase detector and pump
xpfd     ref div hold up upb dn dnb vdd vss                       fujor_pfd
xpump    up upb dn dnb hold vmid ibias_cp vcp vdd vss             fujor_pump
xfilter  vcp vctrl vss                                            fujor_filter

* window detector on vctrl
xwindow  vctrl ibias_window hi lo vdd vss                         fujor_window

* oscillator
xring    vctrl band0 band1 band2 band3 band4 ring_en hold ibias_ring ck vdd vss fujor_ring

* ring trim
xtrim    trim0 trim1 trim2 trim3 trim4 trim5 trim6 ibias_trim ibias_ring vdd vss fujor_trim

* divider and output
xdivider ck p0 p1 p2 p3 p4 div mclk vdd vss                       fujor_divider
xoutbuf  ck out_en clk_out vdd vss                                fujor_outbuf

.ends fujor_pll
