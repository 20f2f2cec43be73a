v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
fujor_div23.sch    TSPC 2/3 divider cell with strobed read
--------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=modin}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=p}
C {opin.sym} -400 -280 0 0 {name=p4 lab=modout}
C {opin.sym} -400 -240 0 0 {name=p5 lab=o}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=en}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=strobe}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=o}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {2 fins: stage-1 pull-up} 50 -10 0 0 0.2 0.2 {}
C {nfet.sym} 260 0 0 0 {name=N2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=x1}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2 fins: clock next to n1 against charge sharing} 310 -10 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=N3 model=nmos_rvt nfin=2}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=x1}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=o}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2 fins: stage-1 pull-down} 570 -10 0 0 0.2 0.2 {}
C {pfet.sym} 780 0 0 0 {name=N4 model=pmos_rvt nfin=4}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=ck}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=head}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {4 fins: header of the n2a stage} 830 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1040 0 0 0 {name=N5 model=pmos_rvt nfin=4}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=head}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {4 fins: series pair into n2a} 1090 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1300 0 0 0 {name=N6 model=pmos_rvt nfin=4}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=sw}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {4 fins: series pair into n2a} 1350 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=N7 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=n2a}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {2 fins: discharges n2a, and n2m through N10 and N24} 50 190 0 0 0.2 0.2 {}
C {pfet.sym} 260 200 0 0 {name=N8 model=pmos_rvt nfin=2}
C {lab_pin.sym} 280 170 0 0 {name=l29 sig_type=std_logic lab=headm}
C {lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 230 0 0 {name=l31 sig_type=std_logic lab=n2m}
C {lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {2 fins: n2m pull-up} 310 190 0 0 0.2 0.2 {}
C {pfet.sym} 520 200 0 0 {name=N9 model=pmos_rvt nfin=2}
C {lab_pin.sym} 540 170 0 0 {name=l33 sig_type=std_logic lab=en}
C {lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=ck}
C {lab_pin.sym} 540 230 0 0 {name=l35 sig_type=std_logic lab=headm}
C {lab_pin.sym} 540 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {2 fins: own header, since head would drain n2m into n2a while ck is high} 570 190 0 0 0.2 0.2 {}
C {nfet.sym} 780 200 0 0 {name=N10 model=nmos_rvt nfin=1}
C {lab_pin.sym} 800 170 0 0 {name=l37 sig_type=std_logic lab=n2m}
C {lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=modin}
C {lab_pin.sym} 800 230 0 0 {name=l39 sig_type=std_logic lab=ym}
C {lab_pin.sym} 800 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {1 fin: n2m falls only ahead of a rise of modout, and its channel couples into modin} 830 190 0 0 0.2 0.2 {}
C {pfet.sym} 1040 200 0 0 {name=N11 model=pmos_rvt nfin=4}
C {lab_pin.sym} 1060 170 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 230 0 0 {name=l43 sig_type=std_logic lab=za}
C {lab_pin.sym} 1060 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {4 fins: clock on the supply side, see the note on charge sharing} 1090 190 0 0 0.2 0.2 {}
C {pfet.sym} 1300 200 0 0 {name=N12 model=pmos_rvt nfin=4}
C {lab_pin.sym} 1320 170 0 0 {name=l45 sig_type=std_logic lab=za}
C {lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 1320 230 0 0 {name=l47 sig_type=std_logic lab=o}
C {lab_pin.sym} 1320 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {4 fins: o drives the next clock} 1350 190 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=N13 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=o}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {2 fins: o pull-down} 50 390 0 0 0.2 0.2 {}
C {pfet.sym} 260 400 0 0 {name=N14 model=pmos_rvt nfin=3}
C {lab_pin.sym} 280 370 0 0 {name=l53 sig_type=std_logic lab=zm}
C {lab_pin.sym} 240 400 0 0 {name=l54 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 430 0 0 {name=l55 sig_type=std_logic lab=modout}
C {lab_pin.sym} 280 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {3 fins: clock next to modout, because zm is charged only ahead of a rise} 310 390 0 0 0.2 0.2 {}
C {pfet.sym} 520 400 0 0 {name=N15 model=pmos_rvt nfin=3}
C {lab_pin.sym} 540 370 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l58 sig_type=std_logic lab=n2m}
C {lab_pin.sym} 540 430 0 0 {name=l59 sig_type=std_logic lab=zm}
C {lab_pin.sym} 540 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {3 fins: modout drives out in cell 0} 570 390 0 0 0.2 0.2 {}
C {nfet.sym} 780 400 0 0 {name=N16 model=nmos_rvt nfin=2}
C {lab_pin.sym} 800 370 0 0 {name=l61 sig_type=std_logic lab=modout}
C {lab_pin.sym} 760 400 0 0 {name=l62 sig_type=std_logic lab=n2m}
C {lab_pin.sym} 800 430 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {2 fins: modout pull-down} 830 390 0 0 0.2 0.2 {}
C {pfet.sym} 1040 400 0 0 {name=N17 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1060 370 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l66 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 430 0 0 {name=l67 sig_type=std_logic lab=n2s}
C {lab_pin.sym} 1060 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {1 fin: precharge while ck low} 1090 390 0 0 0.2 0.2 {}
C {nfet.sym} 1300 400 0 0 {name=N18 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1320 370 0 0 {name=l69 sig_type=std_logic lab=n2s}
C {lab_pin.sym} 1280 400 0 0 {name=l70 sig_type=std_logic lab=p}
C {lab_pin.sym} 1320 430 0 0 {name=l71 sig_type=std_logic lab=ys}
C {lab_pin.sym} 1320 400 0 0 {name=l72 sig_type=std_logic lab=vss}
T {1 fin: p next to n2s, so a low p isolates it} 1350 390 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=N19 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=ys}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=zs}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {1 fin: reads p only while out is high} 50 590 0 0 0.2 0.2 {}
C {nfet.sym} 260 600 0 0 {name=N20 model=nmos_rvt nfin=1}
C {lab_pin.sym} 280 570 0 0 {name=l77 sig_type=std_logic lab=zs}
C {lab_pin.sym} 240 600 0 0 {name=l78 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 630 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l80 sig_type=std_logic lab=vss}
T {1 fin: clock foot of the p sample} 310 590 0 0 0.2 0.2 {}
C {pfet.sym} 520 600 0 0 {name=N21 model=pmos_rvt nfin=1}
C {lab_pin.sym} 540 570 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l82 sig_type=std_logic lab=n2s}
C {lab_pin.sym} 540 630 0 0 {name=l83 sig_type=std_logic lab=sw}
C {lab_pin.sym} 540 600 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {1 fin: swallow flag} 570 590 0 0 0.2 0.2 {}
C {nfet.sym} 780 600 0 0 {name=N22 model=nmos_rvt nfin=1}
C {lab_pin.sym} 800 570 0 0 {name=l85 sig_type=std_logic lab=sw}
C {lab_pin.sym} 760 600 0 0 {name=l86 sig_type=std_logic lab=ck}
C {lab_pin.sym} 800 630 0 0 {name=l87 sig_type=std_logic lab=ws}
C {lab_pin.sym} 800 600 0 0 {name=l88 sig_type=std_logic lab=vss}
T {1 fin: clock next to sw, which is held while ck is low} 830 590 0 0 0.2 0.2 {}
C {nfet.sym} 1040 600 0 0 {name=N23 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1060 570 0 0 {name=l89 sig_type=std_logic lab=ws}
C {lab_pin.sym} 1020 600 0 0 {name=l90 sig_type=std_logic lab=n2s}
C {lab_pin.sym} 1060 630 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {1 fin: swallow flag} 1090 590 0 0 0.2 0.2 {}
C {nfet.sym} 1300 600 0 0 {name=N24 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1320 570 0 0 {name=l93 sig_type=std_logic lab=ym}
C {lab_pin.sym} 1280 600 0 0 {name=l94 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1320 630 0 0 {name=l95 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 1320 600 0 0 {name=l96 sig_type=std_logic lab=vss}
T {1 fin: n1 in the n2m discharge, which ends on n2a to save a clocked device} 1350 590 0 0 0.2 0.2 {}
