* compare_renamed.spice    compare_base with new names, order and spelling
.subckt cell a y vdd vss
Cload node2 vss {0.5f*CSCALE} m=1
Rseries node2 node1 {2.7k*rscale} m=1
Nout_n y node1 vss vss nmos_rvt l=0.02u nfin=1
Nout_p y node1 vdd vdd pmos_rvt l=20n nfin=2
Nin_p node1 a vdd vdd pmos_rvt l=20e-9 nfin=2
Npass node2 a y vss nmos_rvt nfin=1 l=20n
Nin_n node1 a vss vss nmos_rvt l=20n nfin=1
.ends cell
