v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
fujor_filter.sch    third-order passive loop filter
--------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -120 -160 0 1 {name=p1 lab=vcp}
C {opin.sym} 1000 -160 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -120 240 0 1 {name=p3 lab=vss}
C {res.sym} 0 -60 0 0 {name=R1 value="\{1.1k*rscale\}"}
T {1.1k: zero near fc/4, from
model.design at 5.4 GHz/V, 40 uA} 100 -90 0 0 0.18 0.18 {}
C {capa.sym} 0 100 0 0 {name=C1 value="\{270p*cscale\}"}
T {270p: sets the zero with R1} 100 90 0 0 0.18 0.18 {}
C {capa.sym} 360 40 0 0 {name=C2 value="\{7.2p*cscale\}"}
T {7.2p: shunt pole above fc} 460 30 0 0 0.18 0.18 {}
C {res.sym} 600 -160 3 0 {name=R3 value="\{2.9k*rscale\}"}
T {2.9k: third pole at
twice the shunt pole} 560 -120 0 0 0.18 0.18 {}
C {capa.sym} 840 40 0 0 {name=C3 value="\{1.3p*cscale\}"}
T {1.3p: under C2/5
with the ring input} 940 20 0 0 0.18 0.18 {}
N -120 -160 0 -160 {}
N 0 -160 360 -160 {}
N 360 -160 570 -160 {}
N 0 -160 0 -90 {}
N 0 -30 0 20 {}
N 0 20 0 70 {}
C {lab_wire.sym} 0 20 0 0 {name=l1 sig_type=std_logic lab=vc1}
N 360 -160 360 10 {}
N 630 -160 840 -160 {}
N 840 -160 1000 -160 {}
N 840 -160 840 10 {}
N 0 130 0 240 {}
N 360 70 360 240 {}
N 840 70 840 240 {}
N -120 240 0 240 {}
N 0 240 360 240 {}
N 360 240 840 240 {}
