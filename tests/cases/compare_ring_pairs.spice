* compare_ring_pairs.spice    two rings of three inverters
.subckt ring vdd vss
N1 r0_1 r0_0 vdd vdd pmos_rvt l=20n nfin=1
N2 r0_1 r0_0 vss vss nmos_rvt l=20n nfin=1
N3 r0_2 r0_1 vdd vdd pmos_rvt l=20n nfin=1
N4 r0_2 r0_1 vss vss nmos_rvt l=20n nfin=1
N5 r0_0 r0_2 vdd vdd pmos_rvt l=20n nfin=1
N6 r0_0 r0_2 vss vss nmos_rvt l=20n nfin=1
N7 r1_1 r1_0 vdd vdd pmos_rvt l=20n nfin=1
N8 r1_1 r1_0 vss vss nmos_rvt l=20n nfin=1
N9 r1_2 r1_1 vdd vdd pmos_rvt l=20n nfin=1
N10 r1_2 r1_1 vss vss nmos_rvt l=20n nfin=1
N11 r1_0 r1_2 vdd vdd pmos_rvt l=20n nfin=1
N12 r1_0 r1_2 vss vss nmos_rvt l=20n nfin=1
.ends ring
