v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
fujor_ring.sch    starved three-stage ring with band bank
--------------------------------------------------------} -700 -400 0 0 0.3 0.3 {}
T {Bias mirror and control} -460 -200 0 0 0.3 0.3 {}
T {27 slvt fins: fixed diode, 32 uA of bias
and trim at the density of the old 48-fin diode} -300 -20 0 0 0.2 0.2 {}
T {27 lvt fins: a higher threshold than the copies,
so their current falls with temperature} -300 80 0 0 0.2 0.2 {}
T {64 slvt fins: low gate drive,
so Rdegen sets the slope} -300 205 0 0 0.2 0.2 {}
T {16 fins: cuts the control
current while off} -300 310 0 0 0.2 0.2 {}
T {5k: about 4.7 GHz/V, so the window
holds the supply and temperature drift} -300 410 0 0 0.2 0.2 {}
T {Stage 1} 40 -200 0 0 0.3 0.3 {}
T {18 slvt fins, two in series:
fixed share, 2/3 of the fixed diode,
twice minimum length for flicker noise} 160 -25 0 0 0.2 0.2 {}
T {24 fins: little drop under
the starved source} 160 140 0 0 0.2 0.2 {}
T {32 fins: fast falling edge,
less drift with temperature} 160 235 0 0 0.2 0.2 {}
T {32 fins: series gate of the
enable NAND, keeps stage 1
as fast as the others} 160 310 0 0 0.2 0.2 {}
T {2 fins: holds stage 1
high while off} 430 100 0 0 0.2 0.2 {}
T {bit 0: 0.6 fF,
1 fin} 500 520 0 0 0.2 0.2 {}
T {bit 1: 1.2 fF,
1 fin} 700 520 0 0 0.2 0.2 {}
T {bit 2: 2.3 fF,
2 fins} 900 520 0 0 0.2 0.2 {}
T {bit 3: 4.4 fF,
4 fins} 1100 520 0 0 0.2 0.2 {}
T {bit 4: 8.6 fF,
8 fins} 1300 520 0 0 0.2 0.2 {}
T {Bits 0 to 2 are sized above binary to make up for the wire
and drain load left in series by an open switch} 500 580 0 0 0.2 0.2 {}
T {3.5 fF: fixed load sets the top
band, leaving room for doubled
wire loads at ss} 1570 330 0 0 0.2 0.2 {}
T {Stage 2} 1720 -200 0 0 0.3 0.3 {}
T {Stage 3} 3400 -200 0 0 0.3 0.3 {}
T {Level restorer} 5080 -200 0 0 0.3 0.3 {}
T {4 fins each: light
load on stage 3} 5200 250 0 0 0.2 0.2 {}
T {8 fins each: drives the
buffer and divider} 5400 250 0 0 0.2 0.2 {}
N -380 -80 -380 -30 {}
N -380 30 -380 70 {}
N -440 0 -420 0 {}
N -440 0 -440 100 {}
N -440 100 -440 150 {}
N -440 100 -420 100 {}
N -380 130 -380 150 {}
N -500 150 -440 150 {}
N -440 150 -380 150 {}
N -500 220 -420 220 {}
N -380 250 -380 290 {}
N -440 320 -420 320 {}
N -380 350 -380 390 {}
N -380 450 -380 500 {}
N 80 -80 80 -30 {}
N 80 30 80 50 {}
N 80 110 80 130 {}
N 20 0 40 0 {}
N 20 0 20 40 {}
N 20 40 20 80 {}
N 20 80 40 80 {}
N 0 40 20 40 {}
N 80 190 80 200 {}
N 80 200 80 210 {}
N 20 160 40 160 {}
N 20 160 20 200 {}
N 20 200 20 240 {}
N 20 240 40 240 {}
N -20 200 20 200 {}
N 80 270 80 290 {}
N 20 320 40 320 {}
N 80 350 80 500 {}
N 380 -80 380 90 {}
N 380 150 380 200 {}
N 320 120 340 120 {}
N 540 200 540 250 {}
N 540 310 540 340 {}
N 480 370 500 370 {}
N 540 400 540 500 {}
N 740 200 740 250 {}
N 740 310 740 340 {}
N 680 370 700 370 {}
N 740 400 740 500 {}
N 940 200 940 250 {}
N 940 310 940 340 {}
N 880 370 900 370 {}
N 940 400 940 500 {}
N 1140 200 1140 250 {}
N 1140 310 1140 340 {}
N 1080 370 1100 370 {}
N 1140 400 1140 500 {}
N 1340 200 1340 250 {}
N 1340 310 1340 340 {}
N 1280 370 1300 370 {}
N 1340 400 1340 500 {}
N 1540 200 1540 250 {}
N 1540 310 1540 500 {}
N 80 200 180 200 {}
N 180 200 380 200 {}
N 380 200 540 200 {}
N 540 200 740 200 {}
N 740 200 940 200 {}
N 940 200 1140 200 {}
N 1140 200 1340 200 {}
N 1340 200 1540 200 {}
N 1540 200 1700 200 {}
N 1760 -80 1760 -30 {}
N 1760 30 1760 50 {}
N 1760 110 1760 130 {}
N 1700 0 1720 0 {}
N 1700 0 1700 40 {}
N 1700 40 1700 80 {}
N 1700 80 1720 80 {}
N 1680 40 1700 40 {}
N 1760 190 1760 200 {}
N 1760 200 1760 210 {}
N 1700 160 1720 160 {}
N 1700 160 1700 200 {}
N 1700 200 1700 240 {}
N 1700 240 1720 240 {}
N 1760 270 1760 500 {}
N 2220 200 2220 250 {}
N 2220 310 2220 340 {}
N 2160 370 2180 370 {}
N 2220 400 2220 500 {}
N 2420 200 2420 250 {}
N 2420 310 2420 340 {}
N 2360 370 2380 370 {}
N 2420 400 2420 500 {}
N 2620 200 2620 250 {}
N 2620 310 2620 340 {}
N 2560 370 2580 370 {}
N 2620 400 2620 500 {}
N 2820 200 2820 250 {}
N 2820 310 2820 340 {}
N 2760 370 2780 370 {}
N 2820 400 2820 500 {}
N 3020 200 3020 250 {}
N 3020 310 3020 340 {}
N 2960 370 2980 370 {}
N 3020 400 3020 500 {}
N 3220 200 3220 250 {}
N 3220 310 3220 500 {}
N 1760 200 1860 200 {}
N 1860 200 2220 200 {}
N 2220 200 2420 200 {}
N 2420 200 2620 200 {}
N 2620 200 2820 200 {}
N 2820 200 3020 200 {}
N 3020 200 3220 200 {}
N 3220 200 3380 200 {}
N 3440 -80 3440 -30 {}
N 3440 30 3440 50 {}
N 3440 110 3440 130 {}
N 3380 0 3400 0 {}
N 3380 0 3380 40 {}
N 3380 40 3380 80 {}
N 3380 80 3400 80 {}
N 3360 40 3380 40 {}
N 3440 190 3440 200 {}
N 3440 200 3440 210 {}
N 3380 160 3400 160 {}
N 3380 160 3380 200 {}
N 3380 200 3380 240 {}
N 3380 240 3400 240 {}
N 3440 270 3440 500 {}
N 3900 200 3900 250 {}
N 3900 310 3900 340 {}
N 3840 370 3860 370 {}
N 3900 400 3900 500 {}
N 4100 200 4100 250 {}
N 4100 310 4100 340 {}
N 4040 370 4060 370 {}
N 4100 400 4100 500 {}
N 4300 200 4300 250 {}
N 4300 310 4300 340 {}
N 4240 370 4260 370 {}
N 4300 400 4300 500 {}
N 4500 200 4500 250 {}
N 4500 310 4500 340 {}
N 4440 370 4460 370 {}
N 4500 400 4500 500 {}
N 4700 200 4700 250 {}
N 4700 310 4700 340 {}
N 4640 370 4660 370 {}
N 4700 400 4700 500 {}
N 4900 200 4900 250 {}
N 4900 310 4900 500 {}
N 3440 200 3540 200 {}
N 3540 200 3900 200 {}
N 3900 200 4100 200 {}
N 4100 200 4300 200 {}
N 4300 200 4500 200 {}
N 4500 200 4700 200 {}
N 4700 200 4900 200 {}
N 4900 200 5060 200 {}
N 5120 -80 5120 130 {}
N 5120 270 5120 500 {}
N 5060 160 5080 160 {}
N 5060 160 5060 200 {}
N 5060 200 5060 240 {}
N 5060 240 5080 240 {}
N 5120 190 5120 200 {}
N 5120 200 5120 210 {}
N 5320 -80 5320 130 {}
N 5320 270 5320 500 {}
N 5260 160 5280 160 {}
N 5260 160 5260 200 {}
N 5260 200 5260 240 {}
N 5260 240 5280 240 {}
N 5320 190 5320 200 {}
N 5320 200 5320 210 {}
N 5120 200 5190 200 {}
N 5190 200 5260 200 {}
N 5320 200 5420 200 {}
N -540 -80 -380 -80 {}
N -380 -80 80 -80 {}
N 80 -80 380 -80 {}
N 380 -80 1760 -80 {}
N 1760 -80 3440 -80 {}
N 3440 -80 5120 -80 {}
N 5120 -80 5320 -80 {}
N -540 500 -380 500 {}
N -380 500 80 500 {}
N 80 500 540 500 {}
N 540 500 740 500 {}
N 740 500 940 500 {}
N 940 500 1140 500 {}
N 1140 500 1340 500 {}
N 1340 500 1540 500 {}
N 1540 500 1760 500 {}
N 1760 500 2220 500 {}
N 2220 500 2420 500 {}
N 2420 500 2620 500 {}
N 2620 500 2820 500 {}
N 2820 500 3020 500 {}
N 3020 500 3220 500 {}
N 3220 500 3440 500 {}
N 3440 500 3900 500 {}
N 3900 500 4100 500 {}
N 4100 500 4300 500 {}
N 4300 500 4500 500 {}
N 4500 500 4700 500 {}
N 4700 500 4900 500 {}
N 4900 500 5120 500 {}
N 5120 500 5320 500 {}
C {ipin.sym} -500 220 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -580 580 0 0 {name=p2 lab=band0}
C {ipin.sym} -580 610 0 0 {name=p3 lab=band1}
C {ipin.sym} -580 640 0 0 {name=p4 lab=band2}
C {ipin.sym} -580 670 0 0 {name=p5 lab=band3}
C {ipin.sym} -580 700 0 0 {name=p6 lab=band4}
C {ipin.sym} -580 730 0 0 {name=p7 lab=en}
C {ipin.sym} -580 760 0 0 {name=p8 lab=hold}
C {ipin.sym} -500 150 0 0 {name=p9 lab=ibias}
C {opin.sym} 5420 200 0 0 {name=p10 lab=ck}
C {iopin.sym} -540 -80 0 1 {name=p11 lab=vdd}
C {iopin.sym} -540 500 0 1 {name=p12 lab=vss}
C {pfet.sym} -400 0 0 0 {name=Nfixed_diode_upper model=pmos_slvt nfin=27}
C {lab_pin.sym} -380 0 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {pfet.sym} -400 100 0 0 {name=Nfixed_diode_lower model=pmos_lvt nfin=27}
C {lab_pin.sym} -380 100 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -380 50 0 0 {name=l3 sig_type=std_logic lab=fixed_middle}
C {nfet.sym} -400 220 0 0 {name=Ncontrol_input model=nmos_slvt nfin=64}
C {lab_pin.sym} -380 220 0 1 {name=l4 sig_type=std_logic lab=vss}
C {nfet.sym} -400 320 0 0 {name=Ncontrol_switch model=nmos_rvt nfin=16}
C {lab_pin.sym} -380 320 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} -380 270 0 0 {name=l6 sig_type=std_logic lab=control}
C {lab_pin.sym} -440 320 0 0 {name=l7 sig_type=std_logic lab=en}
C {res.sym} -380 420 0 0 {name=Rdegen value="\{5k*rscale\}"}
C {lab_wire.sym} -380 370 0 0 {name=l8 sig_type=std_logic lab=degen}
C {pfet.sym} 60 0 0 0 {name=Nstarve1_upper model=pmos_slvt nfin=18}
C {pfet.sym} 60 80 0 0 {name=Nstarve1_lower model=pmos_slvt nfin=18}
C {pfet.sym} 60 160 0 0 {name=Nstage1_p model=pmos_rvt nfin=24}
C {nfet.sym} 60 240 0 0 {name=Nstage1_n model=nmos_rvt nfin=32}
C {lab_pin.sym} 80 0 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 80 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 160 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 240 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 40 0 0 {name=l13 sig_type=std_logic lab=fixed_gate}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=stage3}
C {nfet.sym} 60 320 0 0 {name=Nenable model=nmos_rvt nfin=32}
C {lab_pin.sym} 80 320 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l16 sig_type=std_logic lab=en}
C {pfet.sym} 360 120 0 0 {name=Nhold model=pmos_rvt nfin=2}
C {lab_pin.sym} 380 120 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 120 0 0 {name=l18 sig_type=std_logic lab=en}
C {capa.sym} 540 280 0 0 {name=Cbank1_0 value="\{0.6f*cscale\}"}
C {nfet.sym} 520 370 0 0 {name=Nbank1_0 model=nmos_rvt nfin=1}
C {lab_pin.sym} 540 370 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 370 0 0 {name=l20 sig_type=std_logic lab=band0}
C {capa.sym} 740 280 0 0 {name=Cbank1_1 value="\{1.2f*cscale\}"}
C {nfet.sym} 720 370 0 0 {name=Nbank1_1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 370 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 370 0 0 {name=l22 sig_type=std_logic lab=band1}
C {capa.sym} 940 280 0 0 {name=Cbank1_2 value="\{2.3f*cscale\}"}
C {nfet.sym} 920 370 0 0 {name=Nbank1_2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 940 370 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 370 0 0 {name=l24 sig_type=std_logic lab=band2}
C {capa.sym} 1140 280 0 0 {name=Cbank1_3 value="\{4.4f*cscale\}"}
C {nfet.sym} 1120 370 0 0 {name=Nbank1_3 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1140 370 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 370 0 0 {name=l26 sig_type=std_logic lab=band3}
C {capa.sym} 1340 280 0 0 {name=Cbank1_4 value="\{8.6f*cscale\}"}
C {nfet.sym} 1320 370 0 0 {name=Nbank1_4 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1340 370 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 370 0 0 {name=l28 sig_type=std_logic lab=band4}
C {capa.sym} 1540 280 0 0 {name=Cload1 value="\{3.5f*cscale\}"}
C {lab_wire.sym} 180 200 0 0 {name=l29 sig_type=std_logic lab=stage1}
C {pfet.sym} 1740 0 0 0 {name=Nstarve2_upper model=pmos_slvt nfin=18}
C {pfet.sym} 1740 80 0 0 {name=Nstarve2_lower model=pmos_slvt nfin=18}
C {pfet.sym} 1740 160 0 0 {name=Nstage2_p model=pmos_rvt nfin=24}
C {nfet.sym} 1740 240 0 0 {name=Nstage2_n model=nmos_rvt nfin=32}
C {lab_pin.sym} 1760 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 80 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 160 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 240 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 40 0 0 {name=l34 sig_type=std_logic lab=fixed_gate}
C {capa.sym} 2220 280 0 0 {name=Cbank2_0 value="\{0.6f*cscale\}"}
C {nfet.sym} 2200 370 0 0 {name=Nbank2_0 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2220 370 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 370 0 0 {name=l36 sig_type=std_logic lab=band0}
C {capa.sym} 2420 280 0 0 {name=Cbank2_1 value="\{1.2f*cscale\}"}
C {nfet.sym} 2400 370 0 0 {name=Nbank2_1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2420 370 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 370 0 0 {name=l38 sig_type=std_logic lab=band1}
C {capa.sym} 2620 280 0 0 {name=Cbank2_2 value="\{2.3f*cscale\}"}
C {nfet.sym} 2600 370 0 0 {name=Nbank2_2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2620 370 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 370 0 0 {name=l40 sig_type=std_logic lab=band2}
C {capa.sym} 2820 280 0 0 {name=Cbank2_3 value="\{4.4f*cscale\}"}
C {nfet.sym} 2800 370 0 0 {name=Nbank2_3 model=nmos_rvt nfin=4}
C {lab_pin.sym} 2820 370 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 370 0 0 {name=l42 sig_type=std_logic lab=band3}
C {capa.sym} 3020 280 0 0 {name=Cbank2_4 value="\{8.6f*cscale\}"}
C {nfet.sym} 3000 370 0 0 {name=Nbank2_4 model=nmos_rvt nfin=8}
C {lab_pin.sym} 3020 370 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 370 0 0 {name=l44 sig_type=std_logic lab=band4}
C {capa.sym} 3220 280 0 0 {name=Cload2 value="\{3.5f*cscale\}"}
C {lab_wire.sym} 1860 200 0 0 {name=l45 sig_type=std_logic lab=stage2}
C {pfet.sym} 3420 0 0 0 {name=Nstarve3_upper model=pmos_slvt nfin=18}
C {pfet.sym} 3420 80 0 0 {name=Nstarve3_lower model=pmos_slvt nfin=18}
C {pfet.sym} 3420 160 0 0 {name=Nstage3_p model=pmos_rvt nfin=24}
C {nfet.sym} 3420 240 0 0 {name=Nstage3_n model=nmos_rvt nfin=32}
C {lab_pin.sym} 3440 0 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3440 80 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3440 160 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3440 240 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3360 40 0 0 {name=l50 sig_type=std_logic lab=fixed_gate}
C {capa.sym} 3900 280 0 0 {name=Cbank3_0 value="\{0.6f*cscale\}"}
C {nfet.sym} 3880 370 0 0 {name=Nbank3_0 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3900 370 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3840 370 0 0 {name=l52 sig_type=std_logic lab=band0}
C {capa.sym} 4100 280 0 0 {name=Cbank3_1 value="\{1.2f*cscale\}"}
C {nfet.sym} 4080 370 0 0 {name=Nbank3_1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 4100 370 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 370 0 0 {name=l54 sig_type=std_logic lab=band1}
C {capa.sym} 4300 280 0 0 {name=Cbank3_2 value="\{2.3f*cscale\}"}
C {nfet.sym} 4280 370 0 0 {name=Nbank3_2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 4300 370 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4240 370 0 0 {name=l56 sig_type=std_logic lab=band2}
C {capa.sym} 4500 280 0 0 {name=Cbank3_3 value="\{4.4f*cscale\}"}
C {nfet.sym} 4480 370 0 0 {name=Nbank3_3 model=nmos_rvt nfin=4}
C {lab_pin.sym} 4500 370 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4440 370 0 0 {name=l58 sig_type=std_logic lab=band3}
C {capa.sym} 4700 280 0 0 {name=Cbank3_4 value="\{8.6f*cscale\}"}
C {nfet.sym} 4680 370 0 0 {name=Nbank3_4 model=nmos_rvt nfin=8}
C {lab_pin.sym} 4700 370 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4640 370 0 0 {name=l60 sig_type=std_logic lab=band4}
C {capa.sym} 4900 280 0 0 {name=Cload3 value="\{3.5f*cscale\}"}
C {lab_wire.sym} 3540 200 0 0 {name=l61 sig_type=std_logic lab=stage3}
C {pfet.sym} 5100 160 0 0 {name=Nrestore_p model=pmos_rvt nfin=4}
C {nfet.sym} 5100 240 0 0 {name=Nrestore_n model=nmos_rvt nfin=4}
C {lab_pin.sym} 5120 160 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5120 240 0 1 {name=l63 sig_type=std_logic lab=vss}
C {pfet.sym} 5300 160 0 0 {name=Ndrive_p model=pmos_rvt nfin=8}
C {nfet.sym} 5300 240 0 0 {name=Ndrive_n model=nmos_rvt nfin=8}
C {lab_pin.sym} 5320 160 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5320 240 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_wire.sym} 5190 200 0 0 {name=l66 sig_type=std_logic lab=restore}
T {Control diode} -1100 -200 0 0 0.3 0.3 {}
C {pfet.sym} -1000 0 0 0 {name=Ncontrol_diode_upper model=pmos_slvt nfin=20}
C {lab_pin.sym} -980 -30 0 1 {name=l_cdu_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1020 0 0 0 {name=l_cdu_g sig_type=std_logic lab=control_gate}
C {lab_pin.sym} -980 30 0 1 {name=l_cdu_d sig_type=std_logic lab=control_middle}
C {lab_pin.sym} -980 0 0 1 {name=l_cdu_b sig_type=std_logic lab=vdd}
C {pfet.sym} -1000 100 0 0 {name=Ncontrol_diode_lower model=pmos_lvt nfin=20}
C {lab_pin.sym} -980 70 0 1 {name=l_cdl_s sig_type=std_logic lab=control_middle}
C {lab_pin.sym} -1020 100 0 0 {name=l_cdl_g sig_type=std_logic lab=control_gate}
C {lab_pin.sym} -980 130 0 1 {name=l_cdl_d sig_type=std_logic lab=control_gate}
C {lab_pin.sym} -980 100 0 1 {name=l_cdl_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 190 0 1 {name=l_cin_d sig_type=std_logic lab=control_gate}
T {20 slvt fins: control diode near the
fixed diode's density at mid window} -940 -20 0 0 0.2 0.2 {}
T {20 lvt fins: lvt as in the fixed
diode, for the same temperature slope} -940 80 0 0 0.2 0.2 {}
T {Fixed branch filter} -1100 200 0 0 0.3 0.3 {}
C {res.sym} -1000 300 0 0 {name=Rfilter value="\{1Meg*rscale\}"}
C {lab_pin.sym} -1000 270 0 0 {name=l_rf_a sig_type=std_logic lab=ibias}
C {lab_pin.sym} -1000 330 0 0 {name=l_rf_b sig_type=std_logic lab=fixed_gate}
C {capa.sym} -860 300 0 0 {name=Cfilter value="\{2p*cscale\}"}
C {lab_pin.sym} -860 270 0 1 {name=l_cf_a sig_type=std_logic lab=vdd}
C {lab_pin.sym} -860 330 0 1 {name=l_cf_b sig_type=std_logic lab=fixed_gate}
T {1M and 2p to vdd: 2 us, a corner at 80 kHz,
a thirtieth of the loop bandwidth; 45 uV rms kT/C,
2p so that the gate settles within the bias start-up} -800 270 0 0 0.2 0.2 {}
C {nfet.sym} -1000 450 0 0 {name=Nbypass model=nmos_slvt nfin=16}
C {lab_pin.sym} -980 420 0 1 {name=l_by_d sig_type=std_logic lab=ibias}
C {lab_pin.sym} -1020 450 0 0 {name=l_by_g sig_type=std_logic lab=hold}
C {lab_pin.sym} -980 480 0 1 {name=l_by_s sig_type=std_logic lab=fixed_gate}
C {lab_pin.sym} -980 450 0 1 {name=l_by_b sig_type=std_logic lab=vss}
T {16 slvt fins: shorts Rfilter while hold,
so a trim restart and start-up act at once} -800 430 0 0 0.2 0.2 {}
C {pfet.sym} 240 -250 0 0 {name=Nsteer1_upper model=pmos_slvt nfin=14}
C {lab_pin.sym} 260 -280 0 1 {name=l_s1u_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -250 0 0 {name=l_s1u_g sig_type=std_logic lab=control_gate}
C {lab_pin.sym} 260 -220 0 1 {name=l_s1u_d sig_type=std_logic lab=steer1_middle}
C {lab_pin.sym} 260 -250 0 1 {name=l_s1u_b sig_type=std_logic lab=vdd}
C {pfet.sym} 240 -170 0 0 {name=Nsteer1_lower model=pmos_slvt nfin=14}
C {lab_pin.sym} 260 -200 0 1 {name=l_s1l_s sig_type=std_logic lab=steer1_middle}
C {lab_pin.sym} 220 -170 0 0 {name=l_s1l_g sig_type=std_logic lab=control_gate}
C {lab_pin.sym} 260 -140 0 1 {name=l_s1l_d sig_type=std_logic lab=starved1}
C {lab_pin.sym} 260 -170 0 1 {name=l_s1l_b sig_type=std_logic lab=vdd}
C {lab_wire.sym} 80 120 0 0 {name=l_starved1 sig_type=std_logic lab=starved1}
T {14 slvt fins, two in series: 0.7 of
the control diode, which keeps the gain
at 3.625 GHz of the single 48-fin mirror} 320 -270 0 0 0.2 0.2 {}
C {pfet.sym} 1920 -250 0 0 {name=Nsteer2_upper model=pmos_slvt nfin=14}
C {lab_pin.sym} 1940 -280 0 1 {name=l_s2u_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -250 0 0 {name=l_s2u_g sig_type=std_logic lab=control_gate}
C {lab_pin.sym} 1940 -220 0 1 {name=l_s2u_d sig_type=std_logic lab=steer2_middle}
C {lab_pin.sym} 1940 -250 0 1 {name=l_s2u_b sig_type=std_logic lab=vdd}
C {pfet.sym} 1920 -170 0 0 {name=Nsteer2_lower model=pmos_slvt nfin=14}
C {lab_pin.sym} 1940 -200 0 1 {name=l_s2l_s sig_type=std_logic lab=steer2_middle}
C {lab_pin.sym} 1900 -170 0 0 {name=l_s2l_g sig_type=std_logic lab=control_gate}
C {lab_pin.sym} 1940 -140 0 1 {name=l_s2l_d sig_type=std_logic lab=starved2}
C {lab_pin.sym} 1940 -170 0 1 {name=l_s2l_b sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1760 120 0 0 {name=l_starved2 sig_type=std_logic lab=starved2}
C {pfet.sym} 3600 -250 0 0 {name=Nsteer3_upper model=pmos_slvt nfin=14}
C {lab_pin.sym} 3620 -280 0 1 {name=l_s3u_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -250 0 0 {name=l_s3u_g sig_type=std_logic lab=control_gate}
C {lab_pin.sym} 3620 -220 0 1 {name=l_s3u_d sig_type=std_logic lab=steer3_middle}
C {lab_pin.sym} 3620 -250 0 1 {name=l_s3u_b sig_type=std_logic lab=vdd}
C {pfet.sym} 3600 -170 0 0 {name=Nsteer3_lower model=pmos_slvt nfin=14}
C {lab_pin.sym} 3620 -200 0 1 {name=l_s3l_s sig_type=std_logic lab=steer3_middle}
C {lab_pin.sym} 3580 -170 0 0 {name=l_s3l_g sig_type=std_logic lab=control_gate}
C {lab_pin.sym} 3620 -140 0 1 {name=l_s3l_d sig_type=std_logic lab=starved3}
C {lab_pin.sym} 3620 -170 0 1 {name=l_s3l_b sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3440 120 0 0 {name=l_starved3 sig_type=std_logic lab=starved3}
