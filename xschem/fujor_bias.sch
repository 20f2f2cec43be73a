v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=en}
C {iopin.sym} -200 40 0 0 {name=p2 lab=ibias_cp}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ibias_ring}
C {opin.sym} -200 120 0 0 {name=p4 lab=vmid}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {16 slvt fins: 0.25 V of gate drive at 40 uA, four cells wide to halve the current noise} 40 10 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {16 slvt fins: matches N1} 440 10 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=N3 model=nmos_rvt l=20n nfin=24}
C {lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 200 0 1 {name=l10 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {24 rvt fins: low current density} 40 210 0 0 0.2 0.2 {}
C {nfet.sym} 400 200 0 0 {name=N4 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 170 0 0 {name=l13 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 380 200 0 1 {name=l14 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 420 230 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {8 slvt fins: threshold step over R1} 440 210 0 0 0.2 0.2 {}
C {res.sym} 420 330 0 0 {name=R1 value="\{2k*rscale\}"}
C {lab_pin.sym} 420 300 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 360 0 1 {name=l18 sig_type=std_logic lab=vss}
T {2k: 40 uA at tt} 460 340 0 0 0.2 0.2 {}
C {nfet.sym} 800 200 0 0 {name=N5 model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 820 170 0 0 {name=l19 sig_type=std_logic lab=ibias_cp}
C {lab_pin.sym} 780 200 0 1 {name=l20 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 820 230 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {6 rvt fins: a quarter of N3, 10 uA to the pump} 840 210 0 0 0.2 0.2 {}
C {nfet.sym} 1200 200 0 0 {name=N6 model=nmos_rvt l=20n nfin=24}
C {lab_pin.sym} 1220 170 0 0 {name=l23 sig_type=std_logic lab=ibias_ring}
C {lab_pin.sym} 1180 200 0 1 {name=l24 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1220 230 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {24 rvt fins: copies N3, 40 uA to the ring} 1240 210 0 0 0.2 0.2 {}
C {pfet.sym} 0 500 0 0 {name=N7 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 530 0 0 {name=l27 sig_type=std_logic lab=kick}
C {lab_pin.sym} -20 500 0 1 {name=l28 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 470 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {1 rvt fin: weak pull-up} 40 510 0 0 0.2 0.2 {}
C {nfet.sym} 0 650 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 620 0 0 {name=l31 sig_type=std_logic lab=kick}
C {lab_pin.sym} -20 650 0 1 {name=l32 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 680 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 650 0 0 {name=l34 sig_type=std_logic lab=vss}
T {2 lvt fins: wins once ngate is up} 40 660 0 0 0.2 0.2 {}
C {nfet.sym} 400 500 0 0 {name=N9 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 420 470 0 0 {name=l35 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 380 500 0 1 {name=l36 sig_type=std_logic lab=kick}
C {lab_pin.sym} 420 530 0 0 {name=l37 sig_type=std_logic lab=kick_tail}
C {lab_pin.sym} 420 500 0 0 {name=l38 sig_type=std_logic lab=vss}
T {8 rvt fins: start-up pull on pgate} 440 510 0 0 0.2 0.2 {}
C {nfet.sym} 400 650 0 0 {name=N10 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 420 620 0 0 {name=l39 sig_type=std_logic lab=kick_tail}
C {lab_pin.sym} 380 650 0 1 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 680 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 650 0 0 {name=l42 sig_type=std_logic lab=vss}
T {8 rvt fins: start-up only while en} 440 660 0 0 0.2 0.2 {}
C {pfet.sym} 800 500 0 0 {name=N11 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 530 0 0 {name=l43 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 780 500 0 1 {name=l44 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 470 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 500 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {2 rvt fins: holds pgate at vdd while off} 840 510 0 0 0.2 0.2 {}
C {res.sym} 1200 480 0 0 {name=R2 value="\{90k*rscale\}"}
C {lab_pin.sym} 1200 450 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 510 0 1 {name=l48 sig_type=std_logic lab=vmid}
T {90k over 80k: 0.471 of vdd} 1240 490 0 0 0.2 0.2 {}
C {res.sym} 1200 560 0 0 {name=R3 value="\{80k*rscale\}"}
C {lab_pin.sym} 1200 530 0 1 {name=l49 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1200 590 0 1 {name=l50 sig_type=std_logic lab=divider}
C {nfet.sym} 1180 650 0 0 {name=N12 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1200 620 0 0 {name=l51 sig_type=std_logic lab=divider}
C {lab_pin.sym} 1160 650 0 1 {name=l52 sig_type=std_logic lab=en}
C {lab_pin.sym} 1200 680 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 650 0 0 {name=l54 sig_type=std_logic lab=vss}
T {4 lvt fins: switch under 1% of R3} 1220 660 0 0 0.2 0.2 {}
