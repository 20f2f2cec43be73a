* compare_swapped_ds.spice    compare_base with drain and source of N5 swapped
.subckt cell in out vdd vss
N1 mid in vdd vdd pmos_rvt l=20n nfin=2
N2 mid in vss vss nmos_rvt l=20n nfin=1
N3 out mid vdd vdd pmos_rvt l=20n nfin=2
N4 out mid vss vss nmos_rvt l=20n nfin=1
N5 out in tap vss nmos_rvt l=20n nfin=1
R1 mid tap {2.7k*rscale} m=1
C1 tap vss {0.5f*cscale} m=1
.ends cell
