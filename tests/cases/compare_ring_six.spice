* compare_ring_six.spice    one ring of six inverters
.subckt ring vdd vss
N1 n1 n0 vdd vdd pmos_rvt l=20n nfin=1
N2 n1 n0 vss vss nmos_rvt l=20n nfin=1
N3 n2 n1 vdd vdd pmos_rvt l=20n nfin=1
N4 n2 n1 vss vss nmos_rvt l=20n nfin=1
N5 n3 n2 vdd vdd pmos_rvt l=20n nfin=1
N6 n3 n2 vss vss nmos_rvt l=20n nfin=1
N7 n4 n3 vdd vdd pmos_rvt l=20n nfin=1
N8 n4 n3 vss vss nmos_rvt l=20n nfin=1
N9 n5 n4 vdd vdd pmos_rvt l=20n nfin=1
N10 n5 n4 vss vss nmos_rvt l=20n nfin=1
N11 n0 n5 vdd vdd pmos_rvt l=20n nfin=1
N12 n0 n5 vss vss nmos_rvt l=20n nfin=1
.ends ring
