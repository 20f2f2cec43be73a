* ----------------------------------------------------------------------------
* loads.sp    next stages of out and mclk
* ----------------------------------------------------------------------------
* out drives the PFD, held in reset so that its div input stays a plain gate
* load. The logic takes no input from out. Its modulator, edge counter and lock
* detection run on div_clk, which is mclk, so mclk drives the root buffer of
* that clock tree.

xidle 0 vdd idle TIELOx1_ASAP7_75t_R
cout out 0 {0.5f*wirescale}
xpfd idle out vdd up upb dn dnb vdd 0 fujor_pfd
cmclk mclk 0 {0.5f*wirescale}
xtree 0 vdd mclk tree BUFx2_ASAP7_75t_R
ctree tree 0 {20f*wirescale}
