* ----------------------------------------------------------------------------
* fujor_divider.sp    extended-range divider, moduli 8 to 31
* ----------------------------------------------------------------------------
* Every cell reads its p bit only while out is high, through its strobe input.
* mclk is mod2, which rises once a cycle about 2.8 input periods before out,
* while clock3 is high. Cell 3 takes p4 on en, so with p4 low its headers have
* no supply and it parks with modout asserted.

.subckt fujor_divider ck p0 p1 p2 p3 p4 out mclk vdd vss
xcell0  ck      mod1    p0  out     clock1  vdd  vss  vdd  out  fujor_div23
xcell1  clock1  mclk    p1  mod1    clock2  vdd  vss  vdd  out  fujor_div23
xcell2  clock2  mod3    p2  mclk    clock3  vdd  vss  vdd  out  fujor_div23
xcell3  clock3  vdd     p3  mod3    clock4  vdd  vss  p4   out  fujor_div23
.ends fujor_divider
