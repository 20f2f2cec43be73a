v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
fujor_outbuf.sch    tapered inverter chain into 50 fF
--------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -160 180 0 0 {name=p1 lab=in}
C {opin.sym} 1060 180 0 0 {name=p2 lab=out}
C {iopin.sym} -160 0 0 1 {name=p3 lab=vdd}
C {iopin.sym} -160 360 0 1 {name=p4 lab=vss}
C {pfet.sym} 0 80 0 0 {name=Ninput_p model=pmos_rvt l=20n nfin=1}
T {1 fin: small input: hangs on the ring} 30 98 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 80 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 280 0 0 {name=Ninput_n model=nmos_rvt l=20n nfin=1}
T {1 fin: p to n set for 50% duty} 30 298 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 280 0 1 {name=l2 sig_type=std_logic lab=vss}
N -20 80 -60 80 {}
N -60 80 -60 180 {}
N -60 180 -60 280 {}
N -60 280 -20 280 {}
N 20 110 20 180 {}
N 20 180 20 250 {}
N 20 50 20 0 {}
N 20 310 20 360 {}
N 20 180 120 180 {}
N 120 180 240 180 {}
C {lab_wire.sym} 120 180 0 0 {name=l3 sig_type=std_logic lab=stage1}
C {pfet.sym} 300 80 0 0 {name=Ntaper1_p model=pmos_rvt l=20n nfin=4}
T {4 fins: taper about 4} 330 98 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 80 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {nfet.sym} 300 280 0 0 {name=Ntaper1_n model=nmos_rvt l=20n nfin=3}
T {3 fins: p to n set for 50% duty} 330 298 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 280 0 1 {name=l5 sig_type=std_logic lab=vss}
N 280 80 240 80 {}
N 240 80 240 180 {}
N 240 180 240 280 {}
N 240 280 280 280 {}
N 320 110 320 180 {}
N 320 180 320 250 {}
N 320 50 320 0 {}
N 320 310 320 360 {}
N 320 180 420 180 {}
N 420 180 540 180 {}
C {lab_wire.sym} 420 180 0 0 {name=l6 sig_type=std_logic lab=stage2}
C {pfet.sym} 600 80 0 0 {name=Ntaper2_p model=pmos_rvt l=20n nfin=10}
T {10 fins: taper about 2} 630 98 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 80 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 280 0 0 {name=Ntaper2_n model=nmos_rvt l=20n nfin=8}
T {8 fins: p to n set for 50% duty} 630 298 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 280 0 1 {name=l8 sig_type=std_logic lab=vss}
N 580 80 540 80 {}
N 540 80 540 180 {}
N 540 180 540 280 {}
N 540 280 580 280 {}
N 620 110 620 180 {}
N 620 180 620 250 {}
N 620 50 620 0 {}
N 620 310 620 360 {}
N 620 180 720 180 {}
N 720 180 840 180 {}
C {lab_wire.sym} 720 180 0 0 {name=l9 sig_type=std_logic lab=stage3}
C {pfet.sym} 900 80 0 0 {name=Ndrive_p model=pmos_rvt l=20n nfin=22}
T {22 fins: drives 50 fF} 930 98 0 0 0.18 0.18 {}
C {lab_pin.sym} 920 80 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {nfet.sym} 900 280 0 0 {name=Ndrive_n model=nmos_rvt l=20n nfin=20}
T {20 fins: p to n set for 50% duty} 930 298 0 0 0.18 0.18 {}
C {lab_pin.sym} 920 280 0 1 {name=l11 sig_type=std_logic lab=vss}
N 880 80 840 80 {}
N 840 80 840 180 {}
N 840 180 840 280 {}
N 840 280 880 280 {}
N 920 110 920 180 {}
N 920 180 920 250 {}
N 920 50 920 0 {}
N 920 310 920 360 {}
N -160 180 -60 180 {}
N 920 180 1060 180 {}
N -160 0 20 0 {}
N 20 0 320 0 {}
N 320 0 620 0 {}
N 620 0 920 0 {}
N -160 360 20 360 {}
N 20 360 320 360 {}
N 320 360 620 360 {}
N 620 360 920 360 {}
