v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fujor_ring} -560 -160 0 0 0.4 0.4 {}
C {ipin.sym} -520 -60 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -520 -30 0 0 {name=p2 lab=band0}
C {ipin.sym} -520 0 0 0 {name=p3 lab=band1}
C {ipin.sym} -520 30 0 0 {name=p4 lab=band2}
C {ipin.sym} -520 60 0 0 {name=p5 lab=band3}
C {ipin.sym} -520 90 0 0 {name=p6 lab=band4}
C {ipin.sym} -520 120 0 0 {name=p7 lab=en}
C {ipin.sym} -520 150 0 0 {name=p8 lab=ibias}
C {opin.sym} -520 180 0 0 {name=p9 lab=ck}
C {iopin.sym} -520 210 0 0 {name=p10 lab=vdd}
C {iopin.sym} -520 240 0 0 {name=p11 lab=vss}
T {Bias mirror and control} -120 -120 0 0 0.3 0.3 {}
C {pfet.sym} -100 0 0 0 {name=N1 model=pmos_lvt nfin=48}
C {lab_pin.sym} -80 30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -120 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -80 -30 0 0 {name=l3 lab=diode}
C {lab_pin.sym} -80 0 0 0 {name=l4 lab=vdd}
T {48 lvt fins: a higher threshold than the copies, so their current falls with temperature} -70 -10 0 0 0.2 0.2 {}
C {pfet.sym} -100 -100 0 0 {name=N2 model=pmos_slvt nfin=48}
C {lab_pin.sym} -80 -70 0 0 {name=l5 lab=diode}
C {lab_pin.sym} -120 -100 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} -80 -130 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -80 -100 0 0 {name=l8 lab=vdd}
T {48 slvt fins: diode for the 40 uA bias, wide so that its noise stays low} -70 -110 0 0 0.2 0.2 {}
C {nfet.sym} -100 200 0 0 {name=N3 model=nmos_slvt nfin=64}
C {lab_pin.sym} -80 170 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} -120 200 0 0 {name=l10 lab=vctrl}
C {lab_pin.sym} -80 230 0 0 {name=l11 lab=control}
C {lab_pin.sym} -80 200 0 0 {name=l12 lab=vss}
T {64 slvt fins: low gate drive, so R1 sets the slope} -70 190 0 0 0.2 0.2 {}
C {nfet.sym} -100 300 0 0 {name=N4 model=nmos_rvt nfin=16}
C {lab_pin.sym} -80 270 0 0 {name=l13 lab=control}
C {lab_pin.sym} -120 300 0 0 {name=l14 lab=en}
C {lab_pin.sym} -80 330 0 0 {name=l15 lab=degen}
C {lab_pin.sym} -80 300 0 0 {name=l16 lab=vss}
T {16 fins: cuts the control current while off} -70 290 0 0 0.2 0.2 {}
C {res.sym} -80 420 0 0 {name=R1 value="\{15k*rscale\}"}
C {lab_pin.sym} -80 390 0 0 {name=l17 lab=degen}
C {lab_pin.sym} -80 450 0 0 {name=l18 lab=vss}
T {15k: sets the gain near 2 GHz/V} -50 410 0 0 0.2 0.2 {}
T {Stage 1} 480 -220 0 0 0.3 0.3 {}
C {pfet.sym} 500 -100 0 0 {name=N5 model=pmos_slvt nfin=32}
C {lab_pin.sym} 520 -70 0 0 {name=l19 lab=series1}
C {lab_pin.sym} 480 -100 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 520 -130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 520 -100 0 0 {name=l22 lab=vdd}
T {32 slvt fins, two in series: about 60 uA, twice minimum length for flicker noise} 530 -110 0 0 0.2 0.2 {}
C {pfet.sym} 500 0 0 0 {name=N6 model=pmos_slvt nfin=32}
C {lab_pin.sym} 520 30 0 0 {name=l23 lab=source1}
C {lab_pin.sym} 480 0 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=series1}
C {lab_pin.sym} 520 0 0 0 {name=l26 lab=vdd}
C {pfet.sym} 500 100 0 0 {name=N7 model=pmos_rvt nfin=24}
C {lab_pin.sym} 520 130 0 0 {name=l27 lab=stage1}
C {lab_pin.sym} 480 100 0 0 {name=l28 lab=stage3}
C {lab_pin.sym} 520 70 0 0 {name=l29 lab=source1}
C {lab_pin.sym} 520 100 0 0 {name=l30 lab=vdd}
T {24 fins: little drop under the starved source} 530 90 0 0 0.2 0.2 {}
C {nfet.sym} 500 200 0 0 {name=N8 model=nmos_rvt nfin=16}
C {lab_pin.sym} 520 170 0 0 {name=l31 lab=stage1}
C {lab_pin.sym} 480 200 0 0 {name=l32 lab=stage3}
C {lab_pin.sym} 520 230 0 0 {name=l33 lab=enable}
C {lab_pin.sym} 520 200 0 0 {name=l34 lab=vss}
T {16 fins: fast falling edge} 530 190 0 0 0.2 0.2 {}
C {nfet.sym} 500 300 0 0 {name=N9 model=nmos_rvt nfin=32}
C {lab_pin.sym} 520 270 0 0 {name=l35 lab=enable}
C {lab_pin.sym} 480 300 0 0 {name=l36 lab=en}
C {lab_pin.sym} 520 330 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l38 lab=vss}
T {32 fins: series gate of the enable NAND, keeps stage 1 as fast as the others} 530 290 0 0 0.2 0.2 {}
C {pfet.sym} 650 100 0 0 {name=N10 model=pmos_rvt nfin=2}
C {lab_pin.sym} 670 130 0 0 {name=l39 lab=stage1}
C {lab_pin.sym} 630 100 0 0 {name=l40 lab=en}
C {lab_pin.sym} 670 70 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 670 100 0 0 {name=l42 lab=vdd}
T {2 fins: holds stage 1 high while off} 680 90 0 0 0.2 0.2 {}
C {capa.sym} 760 200 0 0 {name=C10 value="\{3.5f*cscale\}"}
C {lab_pin.sym} 760 170 0 0 {name=l43 lab=stage1}
C {lab_pin.sym} 760 230 0 0 {name=l44 lab=vss}
T {3.5 fF: fixed load sets the top band, leaving room for doubled wire loads at ss} 790 190 0 0 0.2 0.2 {}
C {capa.sym} 500 420 0 0 {name=C11 value="\{0.6f*cscale\}"}
C {lab_pin.sym} 500 390 0 0 {name=l45 lab=stage1}
C {lab_pin.sym} 500 450 0 0 {name=l46 lab=bank1_0}
C {nfet.sym} 580 480 0 0 {name=N11 model=nmos_rvt nfin=1}
C {lab_pin.sym} 600 450 0 0 {name=l47 lab=bank1_0}
C {lab_pin.sym} 560 480 0 0 {name=l48 lab=band0}
C {lab_pin.sym} 600 510 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 600 480 0 0 {name=l50 lab=vss}
T {Bits 0 to 2 are sized above binary to make up for the wire and drain load left in series by an open switch} 480 330 0 0 0.2 0.2 {}
T {bit 0: 0.6 fF, 1 fin} 630 460 0 0 0.2 0.2 {}
C {capa.sym} 500 580 0 0 {name=C12 value="\{1.2f*cscale\}"}
C {lab_pin.sym} 500 550 0 0 {name=l51 lab=stage1}
C {lab_pin.sym} 500 610 0 0 {name=l52 lab=bank1_1}
C {nfet.sym} 580 640 0 0 {name=N12 model=nmos_rvt nfin=1}
C {lab_pin.sym} 600 610 0 0 {name=l53 lab=bank1_1}
C {lab_pin.sym} 560 640 0 0 {name=l54 lab=band1}
C {lab_pin.sym} 600 670 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 600 640 0 0 {name=l56 lab=vss}
T {bit 1: 1.2 fF, 1 fin} 630 620 0 0 0.2 0.2 {}
C {capa.sym} 500 740 0 0 {name=C13 value="\{2.3f*cscale\}"}
C {lab_pin.sym} 500 710 0 0 {name=l57 lab=stage1}
C {lab_pin.sym} 500 770 0 0 {name=l58 lab=bank1_2}
C {nfet.sym} 580 800 0 0 {name=N13 model=nmos_rvt nfin=2}
C {lab_pin.sym} 600 770 0 0 {name=l59 lab=bank1_2}
C {lab_pin.sym} 560 800 0 0 {name=l60 lab=band2}
C {lab_pin.sym} 600 830 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 600 800 0 0 {name=l62 lab=vss}
T {bit 2: 2.3 fF, 2 fins} 630 780 0 0 0.2 0.2 {}
C {capa.sym} 500 900 0 0 {name=C14 value="\{4.4f*cscale\}"}
C {lab_pin.sym} 500 870 0 0 {name=l63 lab=stage1}
C {lab_pin.sym} 500 930 0 0 {name=l64 lab=bank1_3}
C {nfet.sym} 580 960 0 0 {name=N14 model=nmos_rvt nfin=4}
C {lab_pin.sym} 600 930 0 0 {name=l65 lab=bank1_3}
C {lab_pin.sym} 560 960 0 0 {name=l66 lab=band3}
C {lab_pin.sym} 600 990 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 600 960 0 0 {name=l68 lab=vss}
T {bit 3: 4.4 fF, 4 fins} 630 940 0 0 0.2 0.2 {}
C {capa.sym} 500 1060 0 0 {name=C15 value="\{8.6f*cscale\}"}
C {lab_pin.sym} 500 1030 0 0 {name=l69 lab=stage1}
C {lab_pin.sym} 500 1090 0 0 {name=l70 lab=bank1_4}
C {nfet.sym} 580 1120 0 0 {name=N15 model=nmos_rvt nfin=8}
C {lab_pin.sym} 600 1090 0 0 {name=l71 lab=bank1_4}
C {lab_pin.sym} 560 1120 0 0 {name=l72 lab=band4}
C {lab_pin.sym} 600 1150 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 600 1120 0 0 {name=l74 lab=vss}
T {bit 4: 8.6 fF, 8 fins} 630 1100 0 0 0.2 0.2 {}
T {Stage 2} 980 -220 0 0 0.3 0.3 {}
C {pfet.sym} 1000 -100 0 0 {name=N16 model=pmos_slvt nfin=32}
C {lab_pin.sym} 1020 -70 0 0 {name=l75 lab=series2}
C {lab_pin.sym} 980 -100 0 0 {name=l76 lab=ibias}
C {lab_pin.sym} 1020 -130 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1020 -100 0 0 {name=l78 lab=vdd}
C {pfet.sym} 1000 0 0 0 {name=N17 model=pmos_slvt nfin=32}
C {lab_pin.sym} 1020 30 0 0 {name=l79 lab=source2}
C {lab_pin.sym} 980 0 0 0 {name=l80 lab=ibias}
C {lab_pin.sym} 1020 -30 0 0 {name=l81 lab=series2}
C {lab_pin.sym} 1020 0 0 0 {name=l82 lab=vdd}
C {pfet.sym} 1000 100 0 0 {name=N18 model=pmos_rvt nfin=24}
C {lab_pin.sym} 1020 130 0 0 {name=l83 lab=stage2}
C {lab_pin.sym} 980 100 0 0 {name=l84 lab=stage1}
C {lab_pin.sym} 1020 70 0 0 {name=l85 lab=source2}
C {lab_pin.sym} 1020 100 0 0 {name=l86 lab=vdd}
C {nfet.sym} 1000 200 0 0 {name=N19 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1020 170 0 0 {name=l87 lab=stage2}
C {lab_pin.sym} 980 200 0 0 {name=l88 lab=stage1}
C {lab_pin.sym} 1020 230 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l90 lab=vss}
C {capa.sym} 1260 200 0 0 {name=C20 value="\{3.5f*cscale\}"}
C {lab_pin.sym} 1260 170 0 0 {name=l91 lab=stage2}
C {lab_pin.sym} 1260 230 0 0 {name=l92 lab=vss}
C {capa.sym} 1000 420 0 0 {name=C21 value="\{0.6f*cscale\}"}
C {lab_pin.sym} 1000 390 0 0 {name=l93 lab=stage2}
C {lab_pin.sym} 1000 450 0 0 {name=l94 lab=bank2_0}
C {nfet.sym} 1080 480 0 0 {name=N20 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1100 450 0 0 {name=l95 lab=bank2_0}
C {lab_pin.sym} 1060 480 0 0 {name=l96 lab=band0}
C {lab_pin.sym} 1100 510 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1100 480 0 0 {name=l98 lab=vss}
C {capa.sym} 1000 580 0 0 {name=C22 value="\{1.2f*cscale\}"}
C {lab_pin.sym} 1000 550 0 0 {name=l99 lab=stage2}
C {lab_pin.sym} 1000 610 0 0 {name=l100 lab=bank2_1}
C {nfet.sym} 1080 640 0 0 {name=N21 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1100 610 0 0 {name=l101 lab=bank2_1}
C {lab_pin.sym} 1060 640 0 0 {name=l102 lab=band1}
C {lab_pin.sym} 1100 670 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1100 640 0 0 {name=l104 lab=vss}
C {capa.sym} 1000 740 0 0 {name=C23 value="\{2.3f*cscale\}"}
C {lab_pin.sym} 1000 710 0 0 {name=l105 lab=stage2}
C {lab_pin.sym} 1000 770 0 0 {name=l106 lab=bank2_2}
C {nfet.sym} 1080 800 0 0 {name=N22 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1100 770 0 0 {name=l107 lab=bank2_2}
C {lab_pin.sym} 1060 800 0 0 {name=l108 lab=band2}
C {lab_pin.sym} 1100 830 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1100 800 0 0 {name=l110 lab=vss}
C {capa.sym} 1000 900 0 0 {name=C24 value="\{4.4f*cscale\}"}
C {lab_pin.sym} 1000 870 0 0 {name=l111 lab=stage2}
C {lab_pin.sym} 1000 930 0 0 {name=l112 lab=bank2_3}
C {nfet.sym} 1080 960 0 0 {name=N23 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1100 930 0 0 {name=l113 lab=bank2_3}
C {lab_pin.sym} 1060 960 0 0 {name=l114 lab=band3}
C {lab_pin.sym} 1100 990 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1100 960 0 0 {name=l116 lab=vss}
C {capa.sym} 1000 1060 0 0 {name=C25 value="\{8.6f*cscale\}"}
C {lab_pin.sym} 1000 1030 0 0 {name=l117 lab=stage2}
C {lab_pin.sym} 1000 1090 0 0 {name=l118 lab=bank2_4}
C {nfet.sym} 1080 1120 0 0 {name=N24 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1100 1090 0 0 {name=l119 lab=bank2_4}
C {lab_pin.sym} 1060 1120 0 0 {name=l120 lab=band4}
C {lab_pin.sym} 1100 1150 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1100 1120 0 0 {name=l122 lab=vss}
T {Stage 3} 1480 -220 0 0 0.3 0.3 {}
C {pfet.sym} 1500 -100 0 0 {name=N25 model=pmos_slvt nfin=32}
C {lab_pin.sym} 1520 -70 0 0 {name=l123 lab=series3}
C {lab_pin.sym} 1480 -100 0 0 {name=l124 lab=ibias}
C {lab_pin.sym} 1520 -130 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1520 -100 0 0 {name=l126 lab=vdd}
C {pfet.sym} 1500 0 0 0 {name=N26 model=pmos_slvt nfin=32}
C {lab_pin.sym} 1520 30 0 0 {name=l127 lab=source3}
C {lab_pin.sym} 1480 0 0 0 {name=l128 lab=ibias}
C {lab_pin.sym} 1520 -30 0 0 {name=l129 lab=series3}
C {lab_pin.sym} 1520 0 0 0 {name=l130 lab=vdd}
C {pfet.sym} 1500 100 0 0 {name=N27 model=pmos_rvt nfin=24}
C {lab_pin.sym} 1520 130 0 0 {name=l131 lab=stage3}
C {lab_pin.sym} 1480 100 0 0 {name=l132 lab=stage2}
C {lab_pin.sym} 1520 70 0 0 {name=l133 lab=source3}
C {lab_pin.sym} 1520 100 0 0 {name=l134 lab=vdd}
C {nfet.sym} 1500 200 0 0 {name=N28 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1520 170 0 0 {name=l135 lab=stage3}
C {lab_pin.sym} 1480 200 0 0 {name=l136 lab=stage2}
C {lab_pin.sym} 1520 230 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l138 lab=vss}
C {capa.sym} 1760 200 0 0 {name=C30 value="\{3.5f*cscale\}"}
C {lab_pin.sym} 1760 170 0 0 {name=l139 lab=stage3}
C {lab_pin.sym} 1760 230 0 0 {name=l140 lab=vss}
C {capa.sym} 1500 420 0 0 {name=C31 value="\{0.6f*cscale\}"}
C {lab_pin.sym} 1500 390 0 0 {name=l141 lab=stage3}
C {lab_pin.sym} 1500 450 0 0 {name=l142 lab=bank3_0}
C {nfet.sym} 1580 480 0 0 {name=N29 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1600 450 0 0 {name=l143 lab=bank3_0}
C {lab_pin.sym} 1560 480 0 0 {name=l144 lab=band0}
C {lab_pin.sym} 1600 510 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 1600 480 0 0 {name=l146 lab=vss}
C {capa.sym} 1500 580 0 0 {name=C32 value="\{1.2f*cscale\}"}
C {lab_pin.sym} 1500 550 0 0 {name=l147 lab=stage3}
C {lab_pin.sym} 1500 610 0 0 {name=l148 lab=bank3_1}
C {nfet.sym} 1580 640 0 0 {name=N30 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1600 610 0 0 {name=l149 lab=bank3_1}
C {lab_pin.sym} 1560 640 0 0 {name=l150 lab=band1}
C {lab_pin.sym} 1600 670 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1600 640 0 0 {name=l152 lab=vss}
C {capa.sym} 1500 740 0 0 {name=C33 value="\{2.3f*cscale\}"}
C {lab_pin.sym} 1500 710 0 0 {name=l153 lab=stage3}
C {lab_pin.sym} 1500 770 0 0 {name=l154 lab=bank3_2}
C {nfet.sym} 1580 800 0 0 {name=N31 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1600 770 0 0 {name=l155 lab=bank3_2}
C {lab_pin.sym} 1560 800 0 0 {name=l156 lab=band2}
C {lab_pin.sym} 1600 830 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1600 800 0 0 {name=l158 lab=vss}
C {capa.sym} 1500 900 0 0 {name=C34 value="\{4.4f*cscale\}"}
C {lab_pin.sym} 1500 870 0 0 {name=l159 lab=stage3}
C {lab_pin.sym} 1500 930 0 0 {name=l160 lab=bank3_3}
C {nfet.sym} 1580 960 0 0 {name=N32 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1600 930 0 0 {name=l161 lab=bank3_3}
C {lab_pin.sym} 1560 960 0 0 {name=l162 lab=band3}
C {lab_pin.sym} 1600 990 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1600 960 0 0 {name=l164 lab=vss}
C {capa.sym} 1500 1060 0 0 {name=C35 value="\{8.6f*cscale\}"}
C {lab_pin.sym} 1500 1030 0 0 {name=l165 lab=stage3}
C {lab_pin.sym} 1500 1090 0 0 {name=l166 lab=bank3_4}
C {nfet.sym} 1580 1120 0 0 {name=N33 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1600 1090 0 0 {name=l167 lab=bank3_4}
C {lab_pin.sym} 1560 1120 0 0 {name=l168 lab=band4}
C {lab_pin.sym} 1600 1150 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1600 1120 0 0 {name=l170 lab=vss}
T {Level restorer} 1980 -220 0 0 0.3 0.3 {}
C {pfet.sym} 2000 0 0 0 {name=N34 model=pmos_rvt nfin=4}
C {lab_pin.sym} 2020 30 0 0 {name=l171 lab=restore}
C {lab_pin.sym} 1980 0 0 0 {name=l172 lab=stage3}
C {lab_pin.sym} 2020 -30 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l174 lab=vdd}
C {nfet.sym} 2000 100 0 0 {name=N35 model=nmos_rvt nfin=4}
C {lab_pin.sym} 2020 70 0 0 {name=l175 lab=restore}
C {lab_pin.sym} 1980 100 0 0 {name=l176 lab=stage3}
C {lab_pin.sym} 2020 130 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l178 lab=vss}
T {4 fins each: light load on stage 3} 2030 90 0 0 0.2 0.2 {}
C {pfet.sym} 2300 0 0 0 {name=N36 model=pmos_rvt nfin=8}
C {lab_pin.sym} 2320 30 0 0 {name=l179 lab=ck}
C {lab_pin.sym} 2280 0 0 0 {name=l180 lab=restore}
C {lab_pin.sym} 2320 -30 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 2320 0 0 0 {name=l182 lab=vdd}
C {nfet.sym} 2300 100 0 0 {name=N37 model=nmos_rvt nfin=8}
C {lab_pin.sym} 2320 70 0 0 {name=l183 lab=ck}
C {lab_pin.sym} 2280 100 0 0 {name=l184 lab=restore}
C {lab_pin.sym} 2320 130 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 2320 100 0 0 {name=l186 lab=vss}
T {8 fins each: drives the buffer and divider} 2330 90 0 0 0.2 0.2 {}
