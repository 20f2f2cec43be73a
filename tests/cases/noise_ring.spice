* noise_ring.spice: three-stage ring reduced to its stage nodes, for the probe tests
.subckt fujor_ring vctrl band0 band1 band2 band3 band4 en ibias ck vdd vss
N1 stage1 stage3 vdd vdd pmos_rvt l=20n nfin=24
N2 stage1 stage3 vss vss nmos_rvt l=20n nfin=16
N3 stage2 stage1 vdd vdd pmos_rvt l=20n nfin=24
N4 stage2 stage1 vss vss nmos_rvt l=20n nfin=16
N5 stage3 stage2 vdd vdd pmos_rvt l=20n nfin=24
N6 stage3 stage2 vss vss nmos_rvt l=20n nfin=16
N7 ck stage3 vdd vdd pmos_rvt l=20n nfin=8
N8 ck stage3 vss vss nmos_rvt l=20n nfin=8
.ends fujor_ring
