* fujor_filter: netlisted from its xschem schematic by tools/netlist.py
.subckt fujor_filter vcp vctrl vss
R1 vcp vc1 {2.7k*rscale} m=1
C1 vc1 vss {110p*cscale} m=1
R3 vcp vctrl {7.4k*rscale} m=1
C3 vctrl vss {0.49p*cscale} m=1
* wire loads
Cwire_0 vcp vss {0.15f*wirescale}
.ends fujor_filter
