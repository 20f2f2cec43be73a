v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
fujor_pfd.sch    tristate phase-frequency detector
--------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 40 0 0 {name=p2 lab=div}
C {ipin.sym} -200 80 0 0 {name=p3 lab=rst}
C {opin.sym} -200 120 0 0 {name=p4 lab=up}
C {opin.sym} -200 160 0 0 {name=p5 lab=upb}
C {opin.sym} -200 200 0 0 {name=p6 lab=dn}
C {opin.sym} -200 240 0 0 {name=p7 lab=dnb}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss}
T {up flip-flop} 0 -90 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ua}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {2 fins: arms ux while ref is low} 40 10 0 0 0.2 0.2 {}
C {pfet.sym} 340 0 0 0 {name=N2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 30 0 0 {name=l5 sig_type=std_logic lab=ux}
C {lab_pin.sym} 320 0 0 1 {name=l6 sig_type=std_logic lab=rsi}
C {lab_pin.sym} 360 -30 0 0 {name=l7 sig_type=std_logic lab=ua}
C {lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2 fins: arming blocked in reset} 380 10 0 0 0.2 0.2 {}
C {nfet.sym} 680 0 0 0 {name=N3 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 -30 0 0 {name=l9 sig_type=std_logic lab=ux}
C {lab_pin.sym} 660 0 0 1 {name=l10 sig_type=std_logic lab=rsi}
C {lab_pin.sym} 700 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2 fins: outruns the off PMOS stack} 720 10 0 0 0.2 0.2 {}
C {nfet.sym} 1020 0 0 0 {name=N4 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1000 0 0 1 {name=l14 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1040 30 0 0 {name=l15 sig_type=std_logic lab=um}
C {lab_pin.sym} 1040 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {4 fins: sets upb on the ref edge} 1060 10 0 0 0.2 0.2 {}
C {nfet.sym} 1360 0 0 0 {name=N5 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1380 -30 0 0 {name=l17 sig_type=std_logic lab=um}
C {lab_pin.sym} 1340 0 0 1 {name=l18 sig_type=std_logic lab=ux}
C {lab_pin.sym} 1380 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {4 fins: matches N4} 1400 10 0 0 0.2 0.2 {}
C {pfet.sym} 1700 0 0 0 {name=N6 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1720 30 0 0 {name=l21 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1680 0 0 1 {name=l22 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1720 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {4 fins: reset beats N4 and N5} 1740 10 0 0 0.2 0.2 {}
C {pfet.sym} 2040 0 0 0 {name=N7 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2060 30 0 0 {name=l25 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2020 0 0 1 {name=l26 sig_type=std_logic lab=up}
C {lab_pin.sym} 2060 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {1 fin: weak keeper} 2080 10 0 0 0.2 0.2 {}
C {nfet.sym} 2380 0 0 0 {name=N8 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l29 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2360 0 0 1 {name=l30 sig_type=std_logic lab=up}
C {lab_pin.sym} 2400 30 0 0 {name=l31 sig_type=std_logic lab=uk}
C {lab_pin.sym} 2400 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {1 fin: weak keeper} 2420 10 0 0 0.2 0.2 {}
C {nfet.sym} 2720 0 0 0 {name=N9 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2740 -30 0 0 {name=l33 sig_type=std_logic lab=uk}
C {lab_pin.sym} 2700 0 0 1 {name=l34 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 2740 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {1 fin: keeper off in reset} 2760 10 0 0 0.2 0.2 {}
C {pfet.sym} 3060 0 0 0 {name=N10 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 3080 30 0 0 {name=l37 sig_type=std_logic lab=up}
C {lab_pin.sym} 3040 0 0 1 {name=l38 sig_type=std_logic lab=upb}
C {lab_pin.sym} 3080 -30 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {6 fins: drives the pump switches} 3100 10 0 0 0.2 0.2 {}
C {nfet.sym} 3400 0 0 0 {name=N11 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 3420 -30 0 0 {name=l41 sig_type=std_logic lab=up}
C {lab_pin.sym} 3380 0 0 1 {name=l42 sig_type=std_logic lab=upb}
C {lab_pin.sym} 3420 30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 0 0 0 {name=l44 sig_type=std_logic lab=vss}
T {4 fins: drives the pump switches} 3440 10 0 0 0.2 0.2 {}
T {dn flip-flop} 0 170 0 0 0.4 0.4 {}
C {pfet.sym} 0 260 0 0 {name=N12 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 290 0 0 {name=l45 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 260 0 1 {name=l46 sig_type=std_logic lab=div}
C {lab_pin.sym} 20 230 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {2 fins: as N1} 40 270 0 0 0.2 0.2 {}
C {pfet.sym} 340 260 0 0 {name=N13 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 290 0 0 {name=l49 sig_type=std_logic lab=dx}
C {lab_pin.sym} 320 260 0 1 {name=l50 sig_type=std_logic lab=rsi}
C {lab_pin.sym} 360 230 0 0 {name=l51 sig_type=std_logic lab=da}
C {lab_pin.sym} 360 260 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {2 fins: as N2} 380 270 0 0 0.2 0.2 {}
C {nfet.sym} 680 260 0 0 {name=N14 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 230 0 0 {name=l53 sig_type=std_logic lab=dx}
C {lab_pin.sym} 660 260 0 1 {name=l54 sig_type=std_logic lab=rsi}
C {lab_pin.sym} 700 290 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 260 0 0 {name=l56 sig_type=std_logic lab=vss}
T {2 fins: as N3} 720 270 0 0 0.2 0.2 {}
C {nfet.sym} 1020 260 0 0 {name=N15 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1040 230 0 0 {name=l57 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1000 260 0 1 {name=l58 sig_type=std_logic lab=div}
C {lab_pin.sym} 1040 290 0 0 {name=l59 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1040 260 0 0 {name=l60 sig_type=std_logic lab=vss}
T {4 fins: as N4} 1060 270 0 0 0.2 0.2 {}
C {nfet.sym} 1360 260 0 0 {name=N16 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1380 230 0 0 {name=l61 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1340 260 0 1 {name=l62 sig_type=std_logic lab=dx}
C {lab_pin.sym} 1380 290 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 260 0 0 {name=l64 sig_type=std_logic lab=vss}
T {4 fins: as N5} 1400 270 0 0 0.2 0.2 {}
C {pfet.sym} 1700 260 0 0 {name=N17 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1720 290 0 0 {name=l65 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1680 260 0 1 {name=l66 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1720 230 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 260 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {4 fins: as N6} 1740 270 0 0 0.2 0.2 {}
C {pfet.sym} 2040 260 0 0 {name=N18 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2060 290 0 0 {name=l69 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2020 260 0 1 {name=l70 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2060 230 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 260 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {1 fin: as N7} 2080 270 0 0 0.2 0.2 {}
C {nfet.sym} 2380 260 0 0 {name=N19 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2400 230 0 0 {name=l73 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2360 260 0 1 {name=l74 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2400 290 0 0 {name=l75 sig_type=std_logic lab=dk}
C {lab_pin.sym} 2400 260 0 0 {name=l76 sig_type=std_logic lab=vss}
T {1 fin: as N8} 2420 270 0 0 0.2 0.2 {}
C {nfet.sym} 2720 260 0 0 {name=N20 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2740 230 0 0 {name=l77 sig_type=std_logic lab=dk}
C {lab_pin.sym} 2700 260 0 1 {name=l78 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 2740 290 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 260 0 0 {name=l80 sig_type=std_logic lab=vss}
T {1 fin: as N9} 2760 270 0 0 0.2 0.2 {}
C {pfet.sym} 3060 260 0 0 {name=N21 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 3080 290 0 0 {name=l81 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3040 260 0 1 {name=l82 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3080 230 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 260 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {6 fins: as N10} 3100 270 0 0 0.2 0.2 {}
C {nfet.sym} 3400 260 0 0 {name=N22 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 3420 230 0 0 {name=l85 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3380 260 0 1 {name=l86 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3420 290 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 260 0 0 {name=l88 sig_type=std_logic lab=vss}
T {4 fins: as N11} 3440 270 0 0 0.2 0.2 {}
T {reset with delay} 0 430 0 0 0.4 0.4 {}
C {pfet.sym} 0 520 0 0 {name=N23 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 550 0 0 {name=l89 sig_type=std_logic lab=ra}
C {lab_pin.sym} -20 520 0 1 {name=l90 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 490 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {2 fins: rst forces reset} 40 530 0 0 0.2 0.2 {}
C {pfet.sym} 340 520 0 0 {name=N24 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 360 550 0 0 {name=l93 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 320 520 0 1 {name=l94 sig_type=std_logic lab=up}
C {lab_pin.sym} 360 490 0 0 {name=l95 sig_type=std_logic lab=ra}
C {lab_pin.sym} 360 520 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {2 fins: slow rise sets the delay} 380 530 0 0 0.2 0.2 {}
C {pfet.sym} 680 520 0 0 {name=N25 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 700 550 0 0 {name=l97 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 660 520 0 1 {name=l98 sig_type=std_logic lab=dn}
C {lab_pin.sym} 700 490 0 0 {name=l99 sig_type=std_logic lab=ra}
C {lab_pin.sym} 700 520 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {2 fins: as N24} 720 530 0 0 0.2 0.2 {}
C {nfet.sym} 1020 520 0 0 {name=N26 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1040 490 0 0 {name=l101 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1000 520 0 1 {name=l102 sig_type=std_logic lab=up}
C {lab_pin.sym} 1040 550 0 0 {name=l103 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1040 520 0 0 {name=l104 sig_type=std_logic lab=vss}
T {2 fins: up and dn both high} 1060 530 0 0 0.2 0.2 {}
C {nfet.sym} 1360 520 0 0 {name=N27 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1380 490 0 0 {name=l105 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1340 520 0 1 {name=l106 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1380 550 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 520 0 0 {name=l108 sig_type=std_logic lab=vss}
T {2 fins: as N26} 1400 530 0 0 0.2 0.2 {}
C {nfet.sym} 1700 520 0 0 {name=N28 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1720 490 0 0 {name=l109 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1680 520 0 1 {name=l110 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1720 550 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 520 0 0 {name=l112 sig_type=std_logic lab=vss}
T {2 fins: rst forces reset} 1740 530 0 0 0.2 0.2 {}
C {capa.sym} 2040 520 0 0 {name=C1 value="\{0.5f*cscale\}"}
C {lab_pin.sym} 2040 490 0 1 {name=l113 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 2040 550 0 1 {name=l114 sig_type=std_logic lab=vss}
T {0.5 fF: reset pulse near 50 ps at tt} 2080 530 0 0 0.2 0.2 {}
C {pfet.sym} 2380 520 0 0 {name=N29 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2400 550 0 0 {name=l115 sig_type=std_logic lab=rsi}
C {lab_pin.sym} 2360 520 0 1 {name=l116 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 2400 490 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 520 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {2 fins: active-high reset} 2420 530 0 0 0.2 0.2 {}
C {nfet.sym} 2720 520 0 0 {name=N30 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2740 490 0 0 {name=l119 sig_type=std_logic lab=rsi}
C {lab_pin.sym} 2700 520 0 1 {name=l120 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 2740 550 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 520 0 0 {name=l122 sig_type=std_logic lab=vss}
T {2 fins: active-high reset} 2760 530 0 0 0.2 0.2 {}
