v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
fujor_filter.sch    third-order passive loop filter
--------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcp}
C {opin.sym} -200 40 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vss}
T {loop filter values} 0 -90 0 0 0.4 0.4 {}
C {res.sym} 0 0 0 0 {name=R1 value="\{2.7k*rscale\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vc1}
T {R1 2.7k: zero near fc/4, from model.design at 2.0 GHz/V} 40 10 0 0 0.2 0.2 {}
C {capa.sym} 340 0 0 0 {name=C1 value="\{110p*cscale\}"}
C {lab_pin.sym} 340 -30 0 1 {name=l3 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 340 30 0 1 {name=l4 sig_type=std_logic lab=vss}
T {C1 110p: sets the zero with R1} 380 10 0 0 0.2 0.2 {}
C {capa.sym} 680 0 0 0 {name=C2 value="\{2.8p*cscale\}"}
C {lab_pin.sym} 680 -30 0 1 {name=l5 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 680 30 0 1 {name=l6 sig_type=std_logic lab=vss}
T {C2 2.8p: shunt pole above fc} 720 10 0 0 0.2 0.2 {}
C {res.sym} 1020 0 0 0 {name=R3 value="\{7.4k*rscale\}"}
C {lab_pin.sym} 1020 -30 0 1 {name=l7 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1020 30 0 1 {name=l8 sig_type=std_logic lab=vctrl}
T {R3 7.4k: third pole at twice the shunt pole} 1060 10 0 0 0.2 0.2 {}
C {capa.sym} 1360 0 0 0 {name=C3 value="\{0.49p*cscale\}"}
C {lab_pin.sym} 1360 -30 0 1 {name=l9 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1360 30 0 1 {name=l10 sig_type=std_logic lab=vss}
T {C3 0.49p: 0.51p with the ring input, under C2/5} 1400 10 0 0 0.2 0.2 {}
