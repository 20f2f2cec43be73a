v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {1 fins: small input: hangs on the ring} 40 10 0 0 0.2 0.2 {}
C {nfet.sym} 0 120 0 0 {name=N2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -20 120 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1 fins: p to n set for 50% duty} 40 130 0 0 0.2 0.2 {}
C {pfet.sym} 300 0 0 0 {name=N3 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 320 30 0 0 {name=l9 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 280 0 0 1 {name=l10 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 320 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {4 fins: taper about 4} 340 10 0 0 0.2 0.2 {}
C {nfet.sym} 300 120 0 0 {name=N4 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 320 90 0 0 {name=l13 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 280 120 0 1 {name=l14 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 320 150 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 120 0 0 {name=l16 sig_type=std_logic lab=vss}
T {3 fins: p to n set for 50% duty} 340 130 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=N5 model=pmos_rvt l=20n nfin=10}
C {lab_pin.sym} 620 30 0 0 {name=l17 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 580 0 0 1 {name=l18 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 620 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {10 fins: taper about 2} 640 10 0 0 0.2 0.2 {}
C {nfet.sym} 600 120 0 0 {name=N6 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 620 90 0 0 {name=l21 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 580 120 0 1 {name=l22 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 620 150 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 120 0 0 {name=l24 sig_type=std_logic lab=vss}
T {8 fins: p to n set for 50% duty} 640 130 0 0 0.2 0.2 {}
C {pfet.sym} 900 0 0 0 {name=N7 model=pmos_rvt l=20n nfin=22}
C {lab_pin.sym} 920 30 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 0 0 1 {name=l26 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 920 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {22 fins: drives 50 fF} 940 10 0 0 0.2 0.2 {}
C {nfet.sym} 900 120 0 0 {name=N8 model=nmos_rvt l=20n nfin=20}
C {lab_pin.sym} 920 90 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 120 0 1 {name=l30 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 920 150 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 120 0 0 {name=l32 sig_type=std_logic lab=vss}
T {20 fins: p to n set for 50% duty} 940 130 0 0 0.2 0.2 {}
