* compare_garbled.spice    a device line cut short
.subckt cell in out vdd vss
N1 mid in vdd vdd pmos_rvt l=20n nfin=2
N2 mid in vss
N3 out mid vdd vdd pmos_rvt l=20n nfin=2
.ends cell
