v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
fujor_pump.sch    current-steering charge pump
--------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=up}
C {ipin.sym} -200 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -200 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -200 120 0 0 {name=p4 lab=dnb}
C {ipin.sym} -200 160 0 0 {name=p5 lab=hold}
C {ipin.sym} -200 200 0 0 {name=p6 lab=vmid}
C {iopin.sym} -200 240 0 0 {name=p7 lab=ibias}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vcp}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vss}
T {mirror input} 0 -90 0 0 0.4 0.4 {}
C {res.sym} 0 0 0 0 {name=R1 value="\{7k*rscale\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=spd}
T {70 mV at 10 uA} 40 10 0 0 0.2 0.2 {}
C {pfet.sym} 340 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=300}
C {lab_pin.sym} 360 30 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 360 -30 0 0 {name=l5 sig_type=std_logic lab=spd}
C {lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {300 fins: quarter of N2} 380 10 0 0 0.2 0.2 {}
C {res.sym} 680 0 0 0 {name=R6 value="\{28k*rscale\}"}
C {lab_pin.sym} 680 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 30 0 1 {name=l8 sig_type=std_logic lab=spt}
T {sixteenth of N2} 720 10 0 0 0.2 0.2 {}
C {pfet.sym} 1020 0 0 0 {name=N12 model=pmos_rvt l=20n nfin=75}
C {lab_pin.sym} 1040 30 0 0 {name=l9 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1000 0 0 1 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1040 -30 0 0 {name=l11 sig_type=std_logic lab=spt}
C {lab_pin.sym} 1040 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {75 fins: 2.5 uA amplifier tail} 1060 10 0 0 0.2 0.2 {}
T {pump sources and replica} 0 170 0 0 0.4 0.4 {}
C {res.sym} 0 260 0 0 {name=R2 value="\{1.75k*rscale\}"}
C {lab_pin.sym} 0 230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 290 0 1 {name=l14 sig_type=std_logic lab=spm}
T {degeneration for matching} 40 270 0 0 0.2 0.2 {}
C {pfet.sym} 340 260 0 0 {name=N2 model=pmos_rvt l=20n nfin=1200}
C {lab_pin.sym} 360 290 0 0 {name=l15 sig_type=std_logic lab=sp}
C {lab_pin.sym} 320 260 0 1 {name=l16 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 360 230 0 0 {name=l17 sig_type=std_logic lab=spm}
C {lab_pin.sym} 360 260 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {1200 fins: area for matching} 380 270 0 0 0.2 0.2 {}
C {res.sym} 680 260 0 0 {name=R3 value="\{1.75k*rscale\}"}
C {lab_pin.sym} 680 230 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 290 0 1 {name=l20 sig_type=std_logic lab=spr}
T {as R2} 720 270 0 0 0.2 0.2 {}
C {pfet.sym} 1020 260 0 0 {name=N3 model=pmos_rvt l=20n nfin=1200}
C {lab_pin.sym} 1040 290 0 0 {name=l21 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1000 260 0 1 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1040 230 0 0 {name=l23 sig_type=std_logic lab=spr}
C {lab_pin.sym} 1040 260 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {1200 fins: replica of N2} 1060 270 0 0 0.2 0.2 {}
C {res.sym} 1360 260 0 0 {name=R4 value="\{1.75k*rscale\}"}
C {lab_pin.sym} 1360 230 0 1 {name=l25 sig_type=std_logic lab=snm}
C {lab_pin.sym} 1360 290 0 1 {name=l26 sig_type=std_logic lab=vss}
T {degeneration for matching} 1400 270 0 0 0.2 0.2 {}
C {nfet.sym} 1700 260 0 0 {name=N4 model=nmos_lvt l=20n nfin=1200}
C {lab_pin.sym} 1720 230 0 0 {name=l27 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1680 260 0 1 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1720 290 0 0 {name=l29 sig_type=std_logic lab=snm}
C {lab_pin.sym} 1720 260 0 0 {name=l30 sig_type=std_logic lab=vss}
T {1200 fins: lvt keeps vbn low} 1740 270 0 0 0.2 0.2 {}
C {res.sym} 2040 260 0 0 {name=R5 value="\{1.75k*rscale\}"}
C {lab_pin.sym} 2040 230 0 1 {name=l31 sig_type=std_logic lab=snr}
C {lab_pin.sym} 2040 290 0 1 {name=l32 sig_type=std_logic lab=vss}
T {as R4} 2080 270 0 0 0.2 0.2 {}
C {nfet.sym} 2380 260 0 0 {name=N5 model=nmos_lvt l=20n nfin=1200}
C {lab_pin.sym} 2400 230 0 0 {name=l33 sig_type=std_logic lab=rn}
C {lab_pin.sym} 2360 260 0 1 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2400 290 0 0 {name=l35 sig_type=std_logic lab=snr}
C {lab_pin.sym} 2400 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {1200 fins: replica of N4} 2420 270 0 0 0.2 0.2 {}
T {steering switches} 0 430 0 0 0.4 0.4 {}
C {pfet.sym} 0 520 0 0 {name=N6 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 550 0 0 {name=l37 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 520 0 1 {name=l38 sig_type=std_logic lab=upb}
C {lab_pin.sym} 20 490 0 0 {name=l39 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 520 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {16 fins: conducts at vcp 0.2 V} 40 530 0 0 0.2 0.2 {}
C {pfet.sym} 340 520 0 0 {name=N7 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 360 550 0 0 {name=l41 sig_type=std_logic lab=idle}
C {lab_pin.sym} 320 520 0 1 {name=l42 sig_type=std_logic lab=up}
C {lab_pin.sym} 360 490 0 0 {name=l43 sig_type=std_logic lab=sp}
C {lab_pin.sym} 360 520 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {16 fins: as N6} 380 530 0 0 0.2 0.2 {}
C {nfet.sym} 680 520 0 0 {name=N8 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 700 490 0 0 {name=l45 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 660 520 0 1 {name=l46 sig_type=std_logic lab=dn}
C {lab_pin.sym} 700 550 0 0 {name=l47 sig_type=std_logic lab=sn}
C {lab_pin.sym} 700 520 0 0 {name=l48 sig_type=std_logic lab=vss}
T {16 fins: conducts at vcp 0.45 V} 720 530 0 0 0.2 0.2 {}
C {nfet.sym} 1020 520 0 0 {name=N9 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1040 490 0 0 {name=l49 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1000 520 0 1 {name=l50 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1040 550 0 0 {name=l51 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1040 520 0 0 {name=l52 sig_type=std_logic lab=vss}
T {16 fins: as N8} 1060 530 0 0 0.2 0.2 {}
C {pfet.sym} 1360 520 0 0 {name=N10 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1380 550 0 0 {name=l53 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1340 520 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 490 0 0 {name=l55 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1380 520 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {16 fins: copies the N6 drop} 1400 530 0 0 0.2 0.2 {}
C {nfet.sym} 1700 520 0 0 {name=N11 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1720 490 0 0 {name=l57 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1680 520 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 550 0 0 {name=l59 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1720 520 0 0 {name=l60 sig_type=std_logic lab=vss}
T {16 fins: copies the N8 drop} 1740 530 0 0 0.2 0.2 {}
T {matching amplifier} 0 690 0 0 0.4 0.4 {}
C {pfet.sym} 0 780 0 0 {name=N13 model=pmos_lvt l=20n nfin=120}
C {lab_pin.sym} 20 810 0 0 {name=l61 sig_type=std_logic lab=md}
C {lab_pin.sym} -20 780 0 1 {name=l62 sig_type=std_logic lab=rep}
C {lab_pin.sym} 20 750 0 0 {name=l63 sig_type=std_logic lab=tm}
C {lab_pin.sym} 20 780 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {120 fins: low offset} 40 790 0 0 0.2 0.2 {}
C {pfet.sym} 340 780 0 0 {name=N14 model=pmos_lvt l=20n nfin=120}
C {lab_pin.sym} 360 810 0 0 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 780 0 1 {name=l66 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 360 750 0 0 {name=l67 sig_type=std_logic lab=tm}
C {lab_pin.sym} 360 780 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {120 fins: low offset} 380 790 0 0 0.2 0.2 {}
C {nfet.sym} 680 780 0 0 {name=N15 model=nmos_rvt l=20n nfin=40}
C {lab_pin.sym} 700 750 0 0 {name=l69 sig_type=std_logic lab=md}
C {lab_pin.sym} 660 780 0 1 {name=l70 sig_type=std_logic lab=md}
C {lab_pin.sym} 700 810 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 780 0 0 {name=l72 sig_type=std_logic lab=vss}
T {40 fins: low offset} 720 790 0 0 0.2 0.2 {}
C {nfet.sym} 1020 780 0 0 {name=N16 model=nmos_rvt l=20n nfin=40}
C {lab_pin.sym} 1040 750 0 0 {name=l73 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1000 780 0 1 {name=l74 sig_type=std_logic lab=md}
C {lab_pin.sym} 1040 810 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 780 0 0 {name=l76 sig_type=std_logic lab=vss}
T {40 fins: low offset} 1060 790 0 0 0.2 0.2 {}
C {capa.sym} 1360 780 0 0 {name=C1 value="\{1p*cscale\}"}
C {lab_pin.sym} 1360 750 0 1 {name=l77 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1360 810 0 1 {name=l78 sig_type=std_logic lab=vss}
T {dominant pole of the replica loop} 1400 790 0 0 0.2 0.2 {}
T {idle buffer} 0 950 0 0 0.4 0.4 {}
C {res.sym} 0 1040 0 0 {name=R7 value="\{7k*rscale\}"}
C {lab_pin.sym} 0 1010 0 1 {name=l79 sig_type=std_logic lab=stb}
C {lab_pin.sym} 0 1070 0 1 {name=l80 sig_type=std_logic lab=vss}
T {as R1} 40 1050 0 0 0.2 0.2 {}
C {nfet.sym} 340 1040 0 0 {name=N17 model=nmos_lvt l=20n nfin=300}
C {lab_pin.sym} 360 1010 0 0 {name=l81 sig_type=std_logic lab=tb}
C {lab_pin.sym} 320 1040 0 1 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 360 1070 0 0 {name=l83 sig_type=std_logic lab=stb}
C {lab_pin.sym} 360 1040 0 0 {name=l84 sig_type=std_logic lab=vss}
T {300 fins: 10 uA tail} 380 1050 0 0 0.2 0.2 {}
C {nfet.sym} 680 1040 0 0 {name=N18 model=nmos_slvt l=20n nfin=40}
C {lab_pin.sym} 700 1010 0 0 {name=l85 sig_type=std_logic lab=od}
C {lab_pin.sym} 660 1040 0 1 {name=l86 sig_type=std_logic lab=idle}
C {lab_pin.sym} 700 1070 0 0 {name=l87 sig_type=std_logic lab=tb}
C {lab_pin.sym} 700 1040 0 0 {name=l88 sig_type=std_logic lab=vss}
T {40 fins: input down to 0.2 V} 720 1050 0 0 0.2 0.2 {}
C {nfet.sym} 1020 1040 0 0 {name=N19 model=nmos_slvt l=20n nfin=40}
C {lab_pin.sym} 1040 1010 0 0 {name=l89 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1000 1040 0 1 {name=l90 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1040 1070 0 0 {name=l91 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1040 1040 0 0 {name=l92 sig_type=std_logic lab=vss}
T {40 fins: as N18} 1060 1050 0 0 0.2 0.2 {}
C {pfet.sym} 1360 1040 0 0 {name=N20 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1380 1070 0 0 {name=l93 sig_type=std_logic lab=od}
C {lab_pin.sym} 1340 1040 0 1 {name=l94 sig_type=std_logic lab=od}
C {lab_pin.sym} 1380 1010 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1040 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {8 fins: load} 1400 1050 0 0 0.2 0.2 {}
C {pfet.sym} 1700 1040 0 0 {name=N21 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1720 1070 0 0 {name=l97 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1680 1040 0 1 {name=l98 sig_type=std_logic lab=od}
C {lab_pin.sym} 1720 1010 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1040 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {8 fins: load} 1740 1050 0 0 0.2 0.2 {}
C {pfet.sym} 2040 1040 0 0 {name=N22 model=pmos_rvt l=20n nfin=320}
C {lab_pin.sym} 2060 1070 0 0 {name=l101 sig_type=std_logic lab=idle}
C {lab_pin.sym} 2020 1040 0 1 {name=l102 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2060 1010 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 1040 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {320 fins: sources up to 250 uA in hold} 2080 1050 0 0 0.2 0.2 {}
C {res.sym} 2380 1040 0 0 {name=R8 value="\{0.78k*rscale\}"}
C {lab_pin.sym} 2380 1010 0 1 {name=l105 sig_type=std_logic lab=sob}
C {lab_pin.sym} 2380 1070 0 1 {name=l106 sig_type=std_logic lab=vss}
T {R4 scaled by 1200/2700} 2420 1050 0 0 0.2 0.2 {}
C {nfet.sym} 2720 1040 0 0 {name=N23 model=nmos_lvt l=20n nfin=2700}
C {lab_pin.sym} 2740 1010 0 0 {name=l107 sig_type=std_logic lab=idle}
C {lab_pin.sym} 2700 1040 0 1 {name=l108 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2740 1070 0 0 {name=l109 sig_type=std_logic lab=sob}
C {lab_pin.sym} 2740 1040 0 0 {name=l110 sig_type=std_logic lab=vss}
T {2700 fins: sinks 2.25 Icp} 2760 1050 0 0 0.2 0.2 {}
C {capa.sym} 3060 1040 0 0 {name=C2 value="\{50f*cscale\}"}
C {lab_pin.sym} 3060 1010 0 1 {name=l111 sig_type=std_logic lab=ob}
C {lab_pin.sym} 3060 1070 0 1 {name=l112 sig_type=std_logic lab=idle}
T {Miller compensation} 3100 1050 0 0 0.2 0.2 {}
T {hold} 0 1210 0 0 0.4 0.4 {}
C {nfet.sym} 0 1300 0 0 {name=N24 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 1270 0 0 {name=l113 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 1300 0 1 {name=l114 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 20 1330 0 0 {name=l115 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 1300 0 0 {name=l116 sig_type=std_logic lab=vss}
T {2 fins: buffer follows vcp} 40 1310 0 0 0.2 0.2 {}
C {nfet.sym} 340 1300 0 0 {name=N25 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 360 1270 0 0 {name=l117 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 1300 0 1 {name=l118 sig_type=std_logic lab=hold}
C {lab_pin.sym} 360 1330 0 0 {name=l119 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 360 1300 0 0 {name=l120 sig_type=std_logic lab=vss}
T {2 fins: buffer follows vmid} 380 1310 0 0 0.2 0.2 {}
C {nfet.sym} 680 1300 0 0 {name=N26 model=nmos_slvt l=20n nfin=2400}
C {lab_pin.sym} 700 1270 0 0 {name=l121 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 660 1300 0 1 {name=l122 sig_type=std_logic lab=hold}
C {lab_pin.sym} 700 1330 0 0 {name=l123 sig_type=std_logic lab=idle}
C {lab_pin.sym} 700 1300 0 0 {name=l124 sig_type=std_logic lab=vss}
T {2400 fins: under 1 mV at 150 uA} 720 1310 0 0 0.2 0.2 {}
C {pfet.sym} 1020 1300 0 0 {name=N27 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1040 1330 0 0 {name=l125 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1000 1300 0 1 {name=l126 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1040 1270 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1300 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {2 fins: hold inverter} 1060 1310 0 0 0.2 0.2 {}
C {nfet.sym} 1360 1300 0 0 {name=N28 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1380 1270 0 0 {name=l129 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1340 1300 0 1 {name=l130 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1380 1330 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1300 0 0 {name=l132 sig_type=std_logic lab=vss}
T {2 fins: hold inverter} 1400 1310 0 0 0.2 0.2 {}
