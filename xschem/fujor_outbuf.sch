v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
fujor_outbuf.sch    output buffer with a glitch-free enable
--------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -160 260 0 0 {name=p1 lab=in}
C {ipin.sym} -160 640 0 0 {name=p2 lab=en}
C {opin.sym} 1160 260 0 0 {name=p3 lab=out}
C {iopin.sym} -160 0 0 1 {name=p4 lab=vdd}
C {iopin.sym} -160 520 0 1 {name=p5 lab=vss}
T {clock path and gate} -160 -80 0 0 0.4 0.4 {}
N -160 0 20 0 {}
N 20 0 260 0 {}
N 260 0 500 0 {}
N 500 0 660 0 {}
N 660 0 900 0 {}
N -160 520 20 520 {}
N 20 520 260 520 {}
N 260 520 500 520 {}
N 500 520 660 520 {}
N 660 520 900 520 {}
N -160 260 -60 260 {}
C {pfet.sym} 0 80 0 0 {name=Ninput_p model=pmos_rvt l=20n nfin=1}
T {1 fin: keeps the load on ck} 30 98 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 80 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 440 0 0 {name=Ninput_n model=nmos_rvt l=20n nfin=1}
T {1 fin: p to n set for 50% duty} 30 458 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 440 0 1 {name=l2 sig_type=std_logic lab=vss}
N -20 80 -60 80 {}
N -60 80 -60 260 {}
N -60 260 -60 440 {}
N -60 440 -20 440 {}
N 20 50 20 0 {}
N 20 110 20 260 {}
N 20 260 20 410 {}
N 20 470 20 520 {}
N 20 260 120 260 {}
C {lab_wire.sym} 120 260 0 1 {name=l3 sig_type=std_logic lab=stage1}
C {pfet.sym} 240 80 0 0 {name=Ntaper1_p model=pmos_rvt l=20n nfin=4}
T {4 fins: taper about 4} 270 98 0 0 0.18 0.18 {}
C {lab_pin.sym} 260 80 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {nfet.sym} 240 440 0 0 {name=Ntaper1_n model=nmos_rvt l=20n nfin=3}
T {3 fins: p to n set for 50% duty} 270 458 0 0 0.18 0.18 {}
C {lab_pin.sym} 260 440 0 1 {name=l5 sig_type=std_logic lab=vss}
N 220 80 180 80 {}
N 180 80 180 260 {}
N 180 260 180 440 {}
N 180 440 220 440 {}
C {lab_pin.sym} 180 260 0 0 {name=l6 sig_type=std_logic lab=stage1}
N 260 50 260 0 {}
N 260 110 260 260 {}
N 260 260 260 410 {}
N 260 470 260 520 {}
N 260 260 360 260 {}
C {lab_wire.sym} 360 260 0 1 {name=l7 sig_type=std_logic lab=stage2}
C {pfet.sym} 480 80 0 0 {name=Ngate_clock_p model=pmos_rvt l=20n nfin=10}
T {10 fins: as the inverter it replaces} 510 98 0 0 0.18 0.18 {}
C {lab_pin.sym} 500 80 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 80 0 0 {name=l9 sig_type=std_logic lab=stage2}
C {pfet.sym} 640 80 0 0 {name=Ngate_hold_p model=pmos_rvt l=20n nfin=2}
T {2 fins: holds stage3 high while disabled} 670 98 0 0 0.18 0.18 {}
C {lab_pin.sym} 660 80 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 80 0 0 {name=l11 sig_type=std_logic lab=enable_gated}
C {nfet.sym} 480 320 0 0 {name=Ngate_enable_n model=nmos_rvt l=20n nfin=16}
T {16 fins: on top, isolates stage3 while disabled} 510 338 0 0 0.18 0.18 {}
C {lab_pin.sym} 500 320 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 320 0 0 {name=l13 sig_type=std_logic lab=enable_gated}
C {nfet.sym} 480 440 0 0 {name=Ngate_clock_n model=nmos_rvt l=20n nfin=16}
T {16 fins: two in series act as 8} 510 458 0 0 0.18 0.18 {}
C {lab_pin.sym} 500 440 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 440 0 0 {name=l15 sig_type=std_logic lab=stage2}
N 500 50 500 0 {}
N 660 50 660 0 {}
N 500 110 500 200 {}
N 660 110 660 200 {}
N 500 200 660 200 {}
N 500 200 500 290 {}
N 660 200 760 200 {}
C {lab_wire.sym} 760 200 0 1 {name=l16 sig_type=std_logic lab=stage3}
N 500 350 500 380 {}
N 500 380 500 410 {}
N 500 380 560 380 {}
C {lab_wire.sym} 560 380 0 1 {name=l17 sig_type=std_logic lab=stack}
N 500 470 500 520 {}
C {pfet.sym} 880 80 0 0 {name=Ndrive_p model=pmos_rvt l=20n nfin=22}
T {22 fins: drives 50 fF} 910 98 0 0 0.18 0.18 {}
C {lab_pin.sym} 900 80 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {nfet.sym} 880 440 0 0 {name=Ndrive_n model=nmos_rvt l=20n nfin=20}
T {20 fins: p to n set for 50% duty} 910 458 0 0 0.18 0.18 {}
C {lab_pin.sym} 900 440 0 1 {name=l19 sig_type=std_logic lab=vss}
N 860 80 820 80 {}
N 820 80 820 260 {}
N 820 260 820 440 {}
N 820 440 860 440 {}
C {lab_pin.sym} 820 260 0 0 {name=l20 sig_type=std_logic lab=stage3}
N 900 50 900 0 {}
N 900 110 900 260 {}
N 900 260 900 410 {}
N 900 470 900 520 {}
N 900 260 1000 260 {}
C {lab_wire.sym} 1000 260 0 1 {name=l21 sig_type=std_logic lab=out}
N 1000 260 1160 260 {}
T {synchroniser clocks and latch} -160 720 0 0 0.4 0.4 {}
T {The latch opens when stage2 falls and closes when it rises. The flip-flops take their edge from clock, two inverters later, so enable_gated moves only while stage2 is low.} -160 760 0 0 0.2 0.2 {}
N -160 800 20 800 {}
N 20 800 260 800 {}
N 260 800 500 800 {}
N 500 800 740 800 {}
N 740 800 980 800 {}
N 980 800 1220 800 {}
N 1220 800 1460 800 {}
N 1460 800 1700 800 {}
N -160 1320 20 1320 {}
N 20 1320 260 1320 {}
N 260 1320 500 1320 {}
N 500 1320 740 1320 {}
N 740 1320 980 1320 {}
N 980 1320 1220 1320 {}
N 1220 1320 1460 1320 {}
N 1460 1320 1700 1320 {}
C {lab_pin.sym} -160 800 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 1320 0 0 {name=l23 sig_type=std_logic lab=vss}
C {pfet.sym} 0 880 0 0 {name=Nopen_p model=pmos_rvt l=20n nfin=1}
T {1 fin: light load on stage2} 30 898 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 880 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 1240 0 0 {name=Nopen_n model=nmos_rvt l=20n nfin=1}
T {1 fin: light load on stage2} 30 1258 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 1240 0 1 {name=l25 sig_type=std_logic lab=vss}
N -20 880 -60 880 {}
N -60 880 -60 1060 {}
N -60 1060 -60 1240 {}
N -60 1240 -20 1240 {}
C {lab_pin.sym} -60 1060 0 0 {name=l26 sig_type=std_logic lab=stage2}
N 20 850 20 800 {}
N 20 910 20 1060 {}
N 20 1060 20 1210 {}
N 20 1270 20 1320 {}
N 20 1060 120 1060 {}
C {lab_wire.sym} 120 1060 0 1 {name=l27 sig_type=std_logic lab=open}
C {pfet.sym} 240 880 0 0 {name=Nclock_p model=pmos_rvt l=20n nfin=2}
T {2 fins: drives 12 fins of flop clocks} 270 898 0 0 0.18 0.18 {}
C {lab_pin.sym} 260 880 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {nfet.sym} 240 1240 0 0 {name=Nclock_n model=nmos_rvt l=20n nfin=2}
T {2 fins: drives 12 fins of flop clocks} 270 1258 0 0 0.18 0.18 {}
C {lab_pin.sym} 260 1240 0 1 {name=l29 sig_type=std_logic lab=vss}
N 220 880 180 880 {}
N 180 880 180 1060 {}
N 180 1060 180 1240 {}
N 180 1240 220 1240 {}
C {lab_pin.sym} 180 1060 0 0 {name=l30 sig_type=std_logic lab=open}
N 260 850 260 800 {}
N 260 910 260 1060 {}
N 260 1060 260 1210 {}
N 260 1270 260 1320 {}
N 260 1060 360 1060 {}
C {lab_wire.sym} 360 1060 0 1 {name=l31 sig_type=std_logic lab=clock}
C {pfet.sym} 480 880 0 0 {name=Nclock_bar_p model=pmos_rvt l=20n nfin=2}
T {2 fins: drives 8 fins of flop clocks} 510 898 0 0 0.18 0.18 {}
C {lab_pin.sym} 500 880 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {nfet.sym} 480 1240 0 0 {name=Nclock_bar_n model=nmos_rvt l=20n nfin=2}
T {2 fins: drives 8 fins of flop clocks} 510 1258 0 0 0.18 0.18 {}
C {lab_pin.sym} 500 1240 0 1 {name=l33 sig_type=std_logic lab=vss}
N 460 880 420 880 {}
N 420 880 420 1060 {}
N 420 1060 420 1240 {}
N 420 1240 460 1240 {}
C {lab_pin.sym} 420 1060 0 0 {name=l34 sig_type=std_logic lab=clock}
N 500 850 500 800 {}
N 500 910 500 1060 {}
N 500 1060 500 1210 {}
N 500 1270 500 1320 {}
N 500 1060 600 1060 {}
C {lab_wire.sym} 600 1060 0 1 {name=l35 sig_type=std_logic lab=clock_bar}
C {pfet.sym} 720 1000 0 0 {name=Nlatch_pass_p model=pmos_rvt l=20n nfin=1}
T {1 fin: passes while stage2 is low} 750 1018 0 0 0.18 0.18 {}
C {lab_pin.sym} 740 1000 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1000 0 0 {name=l37 sig_type=std_logic lab=stage2}
C {nfet.sym} 720 1120 0 0 {name=Nlatch_pass_n model=nmos_rvt l=20n nfin=1}
T {1 fin: passes while stage2 is low} 750 1138 0 0 0.18 0.18 {}
C {lab_pin.sym} 740 1120 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1120 0 0 {name=l39 sig_type=std_logic lab=open}
N 740 1030 740 1060 {}
N 740 1060 740 1090 {}
N 740 970 740 940 {}
N 740 1150 740 1180 {}
C {lab_pin.sym} 740 940 0 1 {name=l40 sig_type=std_logic lab=sync2}
C {lab_pin.sym} 740 1180 0 1 {name=l41 sig_type=std_logic lab=sync2}
N 740 1060 840 1060 {}
C {lab_wire.sym} 840 1060 0 1 {name=l42 sig_type=std_logic lab=latch}
C {pfet.sym} 960 880 0 0 {name=Nlatch_inv_p model=pmos_rvt l=20n nfin=1}
T {1 fin: smallest} 990 898 0 0 0.18 0.18 {}
C {lab_pin.sym} 980 880 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {nfet.sym} 960 1240 0 0 {name=Nlatch_inv_n model=nmos_rvt l=20n nfin=1}
T {1 fin: smallest} 990 1258 0 0 0.18 0.18 {}
C {lab_pin.sym} 980 1240 0 1 {name=l44 sig_type=std_logic lab=vss}
N 940 880 900 880 {}
N 900 880 900 1060 {}
N 900 1060 900 1240 {}
N 900 1240 940 1240 {}
C {lab_pin.sym} 900 1060 0 0 {name=l45 sig_type=std_logic lab=latch}
N 980 850 980 800 {}
N 980 910 980 1060 {}
N 980 1060 980 1210 {}
N 980 1270 980 1320 {}
N 980 1060 1080 1060 {}
C {lab_wire.sym} 1080 1060 0 1 {name=l46 sig_type=std_logic lab=latch_bar}
C {pfet.sym} 1200 880 0 0 {name=Nlatch_keep_p model=pmos_rvt l=20n nfin=1}
T {1 fin: keeper} 1230 898 0 0 0.18 0.18 {}
C {lab_pin.sym} 1220 880 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {nfet.sym} 1200 1240 0 0 {name=Nlatch_keep_n model=nmos_rvt l=20n nfin=1}
T {1 fin: keeper} 1230 1258 0 0 0.18 0.18 {}
C {lab_pin.sym} 1220 1240 0 1 {name=l48 sig_type=std_logic lab=vss}
N 1180 880 1140 880 {}
N 1140 880 1140 1060 {}
N 1140 1060 1140 1240 {}
N 1140 1240 1180 1240 {}
C {lab_pin.sym} 1140 1060 0 0 {name=l49 sig_type=std_logic lab=latch_bar}
N 1220 850 1220 800 {}
N 1220 910 1220 1060 {}
N 1220 1060 1220 1210 {}
N 1220 1270 1220 1320 {}
N 1220 1060 1320 1060 {}
C {lab_wire.sym} 1320 1060 0 1 {name=l50 sig_type=std_logic lab=latch_keep}
C {pfet.sym} 1440 1000 0 0 {name=Nlatch_hold_p model=pmos_rvt l=20n nfin=1}
T {1 fin: closes the keeper while stage2 is high} 1470 1018 0 0 0.18 0.18 {}
C {lab_pin.sym} 1460 1000 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1000 0 0 {name=l52 sig_type=std_logic lab=open}
C {nfet.sym} 1440 1120 0 0 {name=Nlatch_hold_n model=nmos_rvt l=20n nfin=1}
T {1 fin: closes the keeper while stage2 is high} 1470 1138 0 0 0.18 0.18 {}
C {lab_pin.sym} 1460 1120 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1120 0 0 {name=l54 sig_type=std_logic lab=stage2}
N 1460 1030 1460 1060 {}
N 1460 1060 1460 1090 {}
N 1460 970 1460 940 {}
N 1460 1150 1460 1180 {}
C {lab_pin.sym} 1460 940 0 1 {name=l55 sig_type=std_logic lab=latch_keep}
C {lab_pin.sym} 1460 1180 0 1 {name=l56 sig_type=std_logic lab=latch_keep}
N 1460 1060 1560 1060 {}
C {lab_wire.sym} 1560 1060 0 1 {name=l57 sig_type=std_logic lab=latch}
C {pfet.sym} 1680 880 0 0 {name=Nenable_drive_p model=pmos_rvt l=20n nfin=4}
T {4 fins: drives 18 fins of the gate} 1710 898 0 0 0.18 0.18 {}
C {lab_pin.sym} 1700 880 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {nfet.sym} 1680 1240 0 0 {name=Nenable_drive_n model=nmos_rvt l=20n nfin=4}
T {4 fins: drives 18 fins of the gate} 1710 1258 0 0 0.18 0.18 {}
C {lab_pin.sym} 1700 1240 0 1 {name=l59 sig_type=std_logic lab=vss}
N 1660 880 1620 880 {}
N 1620 880 1620 1060 {}
N 1620 1060 1620 1240 {}
N 1620 1240 1660 1240 {}
C {lab_pin.sym} 1620 1060 0 0 {name=l60 sig_type=std_logic lab=latch_bar}
N 1700 850 1700 800 {}
N 1700 910 1700 1060 {}
N 1700 1060 1700 1210 {}
N 1700 1270 1700 1320 {}
N 1700 1060 1800 1060 {}
C {lab_wire.sym} 1800 1060 0 1 {name=l61 sig_type=std_logic lab=enable_gated}
T {first synchroniser flip-flop} -160 1520 0 0 0.4 0.4 {}
N -160 1600 20 1600 {}
N 20 1600 260 1600 {}
N 260 1600 500 1600 {}
N 500 1600 740 1600 {}
N 740 1600 980 1600 {}
N 980 1600 1220 1600 {}
N 1220 1600 1460 1600 {}
N 1460 1600 1700 1600 {}
N -160 2120 20 2120 {}
N 20 2120 260 2120 {}
N 260 2120 500 2120 {}
N 500 2120 740 2120 {}
N 740 2120 980 2120 {}
N 980 2120 1220 2120 {}
N 1220 2120 1460 2120 {}
N 1460 2120 1700 2120 {}
C {lab_pin.sym} -160 1600 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 2120 0 0 {name=l63 sig_type=std_logic lab=vss}
C {pfet.sym} 0 1800 0 0 {name=Nfirst_master_pass_p model=pmos_rvt l=20n nfin=1}
T {1 fin: passes while clock is low} 30 1818 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 1800 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l65 sig_type=std_logic lab=clock}
C {nfet.sym} 0 1920 0 0 {name=Nfirst_master_pass_n model=nmos_rvt l=20n nfin=1}
T {1 fin: passes while clock is low} 30 1938 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 1920 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1920 0 0 {name=l67 sig_type=std_logic lab=clock_bar}
N 20 1830 20 1860 {}
N 20 1860 20 1890 {}
N 20 1770 20 1740 {}
N 20 1950 20 1980 {}
C {lab_pin.sym} 20 1740 0 1 {name=l68 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1980 0 1 {name=l69 sig_type=std_logic lab=en}
N 20 1860 120 1860 {}
C {lab_wire.sym} 120 1860 0 1 {name=l70 sig_type=std_logic lab=first_master}
C {pfet.sym} 240 1680 0 0 {name=Nfirst_master_inv_p model=pmos_rvt l=20n nfin=1}
T {1 fin: smallest} 270 1698 0 0 0.18 0.18 {}
C {lab_pin.sym} 260 1680 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {nfet.sym} 240 2040 0 0 {name=Nfirst_master_inv_n model=nmos_rvt l=20n nfin=1}
T {1 fin: smallest} 270 2058 0 0 0.18 0.18 {}
C {lab_pin.sym} 260 2040 0 1 {name=l72 sig_type=std_logic lab=vss}
N 220 1680 180 1680 {}
N 180 1680 180 1860 {}
N 180 1860 180 2040 {}
N 180 2040 220 2040 {}
C {lab_pin.sym} 180 1860 0 0 {name=l73 sig_type=std_logic lab=first_master}
N 260 1650 260 1600 {}
N 260 1710 260 1860 {}
N 260 1860 260 2010 {}
N 260 2070 260 2120 {}
N 260 1860 360 1860 {}
C {lab_wire.sym} 360 1860 0 1 {name=l74 sig_type=std_logic lab=first_master_bar}
C {pfet.sym} 480 1680 0 0 {name=Nfirst_master_keep_p model=pmos_rvt l=20n nfin=1}
T {1 fin: keeper} 510 1698 0 0 0.18 0.18 {}
C {lab_pin.sym} 500 1680 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {nfet.sym} 480 2040 0 0 {name=Nfirst_master_keep_n model=nmos_rvt l=20n nfin=1}
T {1 fin: keeper} 510 2058 0 0 0.18 0.18 {}
C {lab_pin.sym} 500 2040 0 1 {name=l76 sig_type=std_logic lab=vss}
N 460 1680 420 1680 {}
N 420 1680 420 1860 {}
N 420 1860 420 2040 {}
N 420 2040 460 2040 {}
C {lab_pin.sym} 420 1860 0 0 {name=l77 sig_type=std_logic lab=first_master_bar}
N 500 1650 500 1600 {}
N 500 1710 500 1860 {}
N 500 1860 500 2010 {}
N 500 2070 500 2120 {}
N 500 1860 600 1860 {}
C {lab_wire.sym} 600 1860 0 1 {name=l78 sig_type=std_logic lab=first_master_keep}
C {pfet.sym} 720 1800 0 0 {name=Nfirst_master_hold_p model=pmos_rvt l=20n nfin=1}
T {1 fin: closes the keeper while clock is high} 750 1818 0 0 0.18 0.18 {}
C {lab_pin.sym} 740 1800 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1800 0 0 {name=l80 sig_type=std_logic lab=clock_bar}
C {nfet.sym} 720 1920 0 0 {name=Nfirst_master_hold_n model=nmos_rvt l=20n nfin=1}
T {1 fin: closes the keeper while clock is high} 750 1938 0 0 0.18 0.18 {}
C {lab_pin.sym} 740 1920 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1920 0 0 {name=l82 sig_type=std_logic lab=clock}
N 740 1830 740 1860 {}
N 740 1860 740 1890 {}
N 740 1770 740 1740 {}
N 740 1950 740 1980 {}
C {lab_pin.sym} 740 1740 0 1 {name=l83 sig_type=std_logic lab=first_master_keep}
C {lab_pin.sym} 740 1980 0 1 {name=l84 sig_type=std_logic lab=first_master_keep}
N 740 1860 840 1860 {}
C {lab_wire.sym} 840 1860 0 1 {name=l85 sig_type=std_logic lab=first_master}
C {pfet.sym} 960 1800 0 0 {name=Nfirst_slave_pass_p model=pmos_rvt l=20n nfin=1}
T {1 fin: passes while clock is high} 990 1818 0 0 0.18 0.18 {}
C {lab_pin.sym} 980 1800 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1800 0 0 {name=l87 sig_type=std_logic lab=clock_bar}
C {nfet.sym} 960 1920 0 0 {name=Nfirst_slave_pass_n model=nmos_rvt l=20n nfin=1}
T {1 fin: passes while clock is high} 990 1938 0 0 0.18 0.18 {}
C {lab_pin.sym} 980 1920 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1920 0 0 {name=l89 sig_type=std_logic lab=clock}
N 980 1830 980 1860 {}
N 980 1860 980 1890 {}
N 980 1770 980 1740 {}
N 980 1950 980 1980 {}
C {lab_pin.sym} 980 1740 0 1 {name=l90 sig_type=std_logic lab=first_master_bar}
C {lab_pin.sym} 980 1980 0 1 {name=l91 sig_type=std_logic lab=first_master_bar}
N 980 1860 1080 1860 {}
C {lab_wire.sym} 1080 1860 0 1 {name=l92 sig_type=std_logic lab=first_slave}
C {pfet.sym} 1200 1680 0 0 {name=Nfirst_slave_inv_p model=pmos_rvt l=20n nfin=1}
T {1 fin: smallest} 1230 1698 0 0 0.18 0.18 {}
C {lab_pin.sym} 1220 1680 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {nfet.sym} 1200 2040 0 0 {name=Nfirst_slave_inv_n model=nmos_rvt l=20n nfin=1}
T {1 fin: smallest} 1230 2058 0 0 0.18 0.18 {}
C {lab_pin.sym} 1220 2040 0 1 {name=l94 sig_type=std_logic lab=vss}
N 1180 1680 1140 1680 {}
N 1140 1680 1140 1860 {}
N 1140 1860 1140 2040 {}
N 1140 2040 1180 2040 {}
C {lab_pin.sym} 1140 1860 0 0 {name=l95 sig_type=std_logic lab=first_slave}
N 1220 1650 1220 1600 {}
N 1220 1710 1220 1860 {}
N 1220 1860 1220 2010 {}
N 1220 2070 1220 2120 {}
N 1220 1860 1320 1860 {}
C {lab_wire.sym} 1320 1860 0 1 {name=l96 sig_type=std_logic lab=sync1}
C {pfet.sym} 1440 1680 0 0 {name=Nfirst_slave_keep_p model=pmos_rvt l=20n nfin=1}
T {1 fin: keeper} 1470 1698 0 0 0.18 0.18 {}
C {lab_pin.sym} 1460 1680 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {nfet.sym} 1440 2040 0 0 {name=Nfirst_slave_keep_n model=nmos_rvt l=20n nfin=1}
T {1 fin: keeper} 1470 2058 0 0 0.18 0.18 {}
C {lab_pin.sym} 1460 2040 0 1 {name=l98 sig_type=std_logic lab=vss}
N 1420 1680 1380 1680 {}
N 1380 1680 1380 1860 {}
N 1380 1860 1380 2040 {}
N 1380 2040 1420 2040 {}
C {lab_pin.sym} 1380 1860 0 0 {name=l99 sig_type=std_logic lab=sync1}
N 1460 1650 1460 1600 {}
N 1460 1710 1460 1860 {}
N 1460 1860 1460 2010 {}
N 1460 2070 1460 2120 {}
N 1460 1860 1560 1860 {}
C {lab_wire.sym} 1560 1860 0 1 {name=l100 sig_type=std_logic lab=first_slave_keep}
C {pfet.sym} 1680 1800 0 0 {name=Nfirst_slave_hold_p model=pmos_rvt l=20n nfin=1}
T {1 fin: closes the keeper while clock is low} 1710 1818 0 0 0.18 0.18 {}
C {lab_pin.sym} 1700 1800 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1800 0 0 {name=l102 sig_type=std_logic lab=clock}
C {nfet.sym} 1680 1920 0 0 {name=Nfirst_slave_hold_n model=nmos_rvt l=20n nfin=1}
T {1 fin: closes the keeper while clock is low} 1710 1938 0 0 0.18 0.18 {}
C {lab_pin.sym} 1700 1920 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1920 0 0 {name=l104 sig_type=std_logic lab=clock_bar}
N 1700 1830 1700 1860 {}
N 1700 1860 1700 1890 {}
N 1700 1770 1700 1740 {}
N 1700 1950 1700 1980 {}
C {lab_pin.sym} 1700 1740 0 1 {name=l105 sig_type=std_logic lab=first_slave_keep}
C {lab_pin.sym} 1700 1980 0 1 {name=l106 sig_type=std_logic lab=first_slave_keep}
N 1700 1860 1800 1860 {}
C {lab_wire.sym} 1800 1860 0 1 {name=l107 sig_type=std_logic lab=first_slave}
T {second synchroniser flip-flop} -160 2320 0 0 0.4 0.4 {}
N -160 2400 20 2400 {}
N 20 2400 260 2400 {}
N 260 2400 500 2400 {}
N 500 2400 740 2400 {}
N 740 2400 980 2400 {}
N 980 2400 1220 2400 {}
N 1220 2400 1460 2400 {}
N 1460 2400 1700 2400 {}
N -160 2920 20 2920 {}
N 20 2920 260 2920 {}
N 260 2920 500 2920 {}
N 500 2920 740 2920 {}
N 740 2920 980 2920 {}
N 980 2920 1220 2920 {}
N 1220 2920 1460 2920 {}
N 1460 2920 1700 2920 {}
C {lab_pin.sym} -160 2400 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 2920 0 0 {name=l109 sig_type=std_logic lab=vss}
C {pfet.sym} 0 2600 0 0 {name=Nsecond_master_pass_p model=pmos_rvt l=20n nfin=1}
T {1 fin: passes while clock is low} 30 2618 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 2600 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l111 sig_type=std_logic lab=clock}
C {nfet.sym} 0 2720 0 0 {name=Nsecond_master_pass_n model=nmos_rvt l=20n nfin=1}
T {1 fin: passes while clock is low} 30 2738 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 2720 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2720 0 0 {name=l113 sig_type=std_logic lab=clock_bar}
N 20 2630 20 2660 {}
N 20 2660 20 2690 {}
N 20 2570 20 2540 {}
N 20 2750 20 2780 {}
C {lab_pin.sym} 20 2540 0 1 {name=l114 sig_type=std_logic lab=sync1}
C {lab_pin.sym} 20 2780 0 1 {name=l115 sig_type=std_logic lab=sync1}
N 20 2660 120 2660 {}
C {lab_wire.sym} 120 2660 0 1 {name=l116 sig_type=std_logic lab=second_master}
C {pfet.sym} 240 2480 0 0 {name=Nsecond_master_inv_p model=pmos_rvt l=20n nfin=1}
T {1 fin: smallest} 270 2498 0 0 0.18 0.18 {}
C {lab_pin.sym} 260 2480 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {nfet.sym} 240 2840 0 0 {name=Nsecond_master_inv_n model=nmos_rvt l=20n nfin=1}
T {1 fin: smallest} 270 2858 0 0 0.18 0.18 {}
C {lab_pin.sym} 260 2840 0 1 {name=l118 sig_type=std_logic lab=vss}
N 220 2480 180 2480 {}
N 180 2480 180 2660 {}
N 180 2660 180 2840 {}
N 180 2840 220 2840 {}
C {lab_pin.sym} 180 2660 0 0 {name=l119 sig_type=std_logic lab=second_master}
N 260 2450 260 2400 {}
N 260 2510 260 2660 {}
N 260 2660 260 2810 {}
N 260 2870 260 2920 {}
N 260 2660 360 2660 {}
C {lab_wire.sym} 360 2660 0 1 {name=l120 sig_type=std_logic lab=second_master_bar}
C {pfet.sym} 480 2480 0 0 {name=Nsecond_master_keep_p model=pmos_rvt l=20n nfin=1}
T {1 fin: keeper} 510 2498 0 0 0.18 0.18 {}
C {lab_pin.sym} 500 2480 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {nfet.sym} 480 2840 0 0 {name=Nsecond_master_keep_n model=nmos_rvt l=20n nfin=1}
T {1 fin: keeper} 510 2858 0 0 0.18 0.18 {}
C {lab_pin.sym} 500 2840 0 1 {name=l122 sig_type=std_logic lab=vss}
N 460 2480 420 2480 {}
N 420 2480 420 2660 {}
N 420 2660 420 2840 {}
N 420 2840 460 2840 {}
C {lab_pin.sym} 420 2660 0 0 {name=l123 sig_type=std_logic lab=second_master_bar}
N 500 2450 500 2400 {}
N 500 2510 500 2660 {}
N 500 2660 500 2810 {}
N 500 2870 500 2920 {}
N 500 2660 600 2660 {}
C {lab_wire.sym} 600 2660 0 1 {name=l124 sig_type=std_logic lab=second_master_keep}
C {pfet.sym} 720 2600 0 0 {name=Nsecond_master_hold_p model=pmos_rvt l=20n nfin=1}
T {1 fin: closes the keeper while clock is high} 750 2618 0 0 0.18 0.18 {}
C {lab_pin.sym} 740 2600 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 2600 0 0 {name=l126 sig_type=std_logic lab=clock_bar}
C {nfet.sym} 720 2720 0 0 {name=Nsecond_master_hold_n model=nmos_rvt l=20n nfin=1}
T {1 fin: closes the keeper while clock is high} 750 2738 0 0 0.18 0.18 {}
C {lab_pin.sym} 740 2720 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 2720 0 0 {name=l128 sig_type=std_logic lab=clock}
N 740 2630 740 2660 {}
N 740 2660 740 2690 {}
N 740 2570 740 2540 {}
N 740 2750 740 2780 {}
C {lab_pin.sym} 740 2540 0 1 {name=l129 sig_type=std_logic lab=second_master_keep}
C {lab_pin.sym} 740 2780 0 1 {name=l130 sig_type=std_logic lab=second_master_keep}
N 740 2660 840 2660 {}
C {lab_wire.sym} 840 2660 0 1 {name=l131 sig_type=std_logic lab=second_master}
C {pfet.sym} 960 2600 0 0 {name=Nsecond_slave_pass_p model=pmos_rvt l=20n nfin=1}
T {1 fin: passes while clock is high} 990 2618 0 0 0.18 0.18 {}
C {lab_pin.sym} 980 2600 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2600 0 0 {name=l133 sig_type=std_logic lab=clock_bar}
C {nfet.sym} 960 2720 0 0 {name=Nsecond_slave_pass_n model=nmos_rvt l=20n nfin=1}
T {1 fin: passes while clock is high} 990 2738 0 0 0.18 0.18 {}
C {lab_pin.sym} 980 2720 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 2720 0 0 {name=l135 sig_type=std_logic lab=clock}
N 980 2630 980 2660 {}
N 980 2660 980 2690 {}
N 980 2570 980 2540 {}
N 980 2750 980 2780 {}
C {lab_pin.sym} 980 2540 0 1 {name=l136 sig_type=std_logic lab=second_master_bar}
C {lab_pin.sym} 980 2780 0 1 {name=l137 sig_type=std_logic lab=second_master_bar}
N 980 2660 1080 2660 {}
C {lab_wire.sym} 1080 2660 0 1 {name=l138 sig_type=std_logic lab=second_slave}
C {pfet.sym} 1200 2480 0 0 {name=Nsecond_slave_inv_p model=pmos_rvt l=20n nfin=1}
T {1 fin: smallest} 1230 2498 0 0 0.18 0.18 {}
C {lab_pin.sym} 1220 2480 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {nfet.sym} 1200 2840 0 0 {name=Nsecond_slave_inv_n model=nmos_rvt l=20n nfin=1}
T {1 fin: smallest} 1230 2858 0 0 0.18 0.18 {}
C {lab_pin.sym} 1220 2840 0 1 {name=l140 sig_type=std_logic lab=vss}
N 1180 2480 1140 2480 {}
N 1140 2480 1140 2660 {}
N 1140 2660 1140 2840 {}
N 1140 2840 1180 2840 {}
C {lab_pin.sym} 1140 2660 0 0 {name=l141 sig_type=std_logic lab=second_slave}
N 1220 2450 1220 2400 {}
N 1220 2510 1220 2660 {}
N 1220 2660 1220 2810 {}
N 1220 2870 1220 2920 {}
N 1220 2660 1320 2660 {}
C {lab_wire.sym} 1320 2660 0 1 {name=l142 sig_type=std_logic lab=sync2}
C {pfet.sym} 1440 2480 0 0 {name=Nsecond_slave_keep_p model=pmos_rvt l=20n nfin=1}
T {1 fin: keeper} 1470 2498 0 0 0.18 0.18 {}
C {lab_pin.sym} 1460 2480 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {nfet.sym} 1440 2840 0 0 {name=Nsecond_slave_keep_n model=nmos_rvt l=20n nfin=1}
T {1 fin: keeper} 1470 2858 0 0 0.18 0.18 {}
C {lab_pin.sym} 1460 2840 0 1 {name=l144 sig_type=std_logic lab=vss}
N 1420 2480 1380 2480 {}
N 1380 2480 1380 2660 {}
N 1380 2660 1380 2840 {}
N 1380 2840 1420 2840 {}
C {lab_pin.sym} 1380 2660 0 0 {name=l145 sig_type=std_logic lab=sync2}
N 1460 2450 1460 2400 {}
N 1460 2510 1460 2660 {}
N 1460 2660 1460 2810 {}
N 1460 2870 1460 2920 {}
N 1460 2660 1560 2660 {}
C {lab_wire.sym} 1560 2660 0 1 {name=l146 sig_type=std_logic lab=second_slave_keep}
C {pfet.sym} 1680 2600 0 0 {name=Nsecond_slave_hold_p model=pmos_rvt l=20n nfin=1}
T {1 fin: closes the keeper while clock is low} 1710 2618 0 0 0.18 0.18 {}
C {lab_pin.sym} 1700 2600 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 2600 0 0 {name=l148 sig_type=std_logic lab=clock}
C {nfet.sym} 1680 2720 0 0 {name=Nsecond_slave_hold_n model=nmos_rvt l=20n nfin=1}
T {1 fin: closes the keeper while clock is low} 1710 2738 0 0 0.18 0.18 {}
C {lab_pin.sym} 1700 2720 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2720 0 0 {name=l150 sig_type=std_logic lab=clock_bar}
N 1700 2630 1700 2660 {}
N 1700 2660 1700 2690 {}
N 1700 2570 1700 2540 {}
N 1700 2750 1700 2780 {}
C {lab_pin.sym} 1700 2540 0 1 {name=l151 sig_type=std_logic lab=second_slave_keep}
C {lab_pin.sym} 1700 2780 0 1 {name=l152 sig_type=std_logic lab=second_slave_keep}
N 1700 2660 1800 2660 {}
C {lab_wire.sym} 1800 2660 0 1 {name=l153 sig_type=std_logic lab=second_slave}
