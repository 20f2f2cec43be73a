v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
fujor_bias.sch    beta-multiplier bias with start-up and vmid
--------------------------------------------------------} -420 -340 0 0 0.3 0.3 {}
T {Beta multiplier} -20 -200 0 0 0.3 0.3 {}
T {16 slvt fins: 0.25 V of gate drive at 40 uA,
four cells wide to halve the current noise} -360 -50 0 0 0.2 0.2 {}
T {24 rvt fins: low current density} -360 190 0 0 0.2 0.2 {}
T {16 slvt fins: matches Nmirror_copy} 280 -10 0 0 0.2 0.2 {}
T {8 slvt fins: threshold step
over Rcore} 280 150 0 0 0.2 0.2 {}
T {2k: 40 uA at tt} 320 240 0 0 0.2 0.2 {}
T {Current outputs} 560 -200 0 0 0.3 0.3 {}
T {6 rvt fins: a quarter of
Ncore_diode, 10 uA to the pump} 650 150 0 0 0.2 0.2 {}
T {24 rvt fins: copies
Ncore_diode, 40 uA to the ring} 1010 150 0 0 0.2 0.2 {}
T {Start-up} 1300 -200 0 0 0.3 0.3 {}
T {1 rvt fin: weak pull-up} 1400 45 0 0 0.2 0.2 {}
T {2 lvt fins: wins once
ngate is up} 1400 150 0 0 0.2 0.2 {}
T {2 rvt fins: holds pgate
at vdd while off} 1820 45 0 0 0.2 0.2 {}
T {8 rvt fins: start-up
pull on pgate} 1820 205 0 0 0.2 0.2 {}
T {8 rvt fins: start-up
only while en} 1820 295 0 0 0.2 0.2 {}
T {vmid divider} 2080 -200 0 0 0.3 0.3 {}
T {90k over 80k: 0.471 of vdd} 2240 10 0 0 0.2 0.2 {}
T {4 lvt fins: switch under
1% of Rvmid_bottom} 2220 210 0 0 0.2 0.2 {}
N -20 -80 -20 -30 {}
N 220 -80 220 -30 {}
N 20 0 100 0 {}
N 100 0 140 0 {}
N 140 0 180 0 {}
N 140 0 140 60 {}
N 140 60 220 60 {}
N 220 30 220 60 {}
N 220 60 220 130 {}
N -20 30 -20 100 {}
N -20 100 -20 130 {}
N -20 100 60 100 {}
N 60 100 60 160 {}
N 20 160 60 160 {}
N 60 160 120 160 {}
N 120 160 180 160 {}
N 220 190 220 220 {}
N -20 190 -20 380 {}
N 220 280 220 380 {}
N 600 80 600 130 {}
N 600 80 660 80 {}
N 540 160 560 160 {}
N 600 190 600 380 {}
N 960 80 960 130 {}
N 960 80 1020 80 {}
N 900 160 920 160 {}
N 960 190 960 380 {}
N 1340 -80 1340 30 {}
N 1340 190 1340 380 {}
N 1280 60 1300 60 {}
N 1280 60 1280 110 {}
N 1280 110 1280 160 {}
N 1280 160 1300 160 {}
N 1260 110 1280 110 {}
N 1340 90 1340 110 {}
N 1340 110 1340 130 {}
N 1340 110 1480 110 {}
N 1480 110 1660 110 {}
N 1660 110 1660 220 {}
N 1660 220 1700 220 {}
N 1740 -80 1740 30 {}
N 1680 60 1700 60 {}
N 1740 90 1740 140 {}
N 1740 140 1740 190 {}
N 1740 140 1780 140 {}
N 1740 250 1740 280 {}
N 1680 310 1700 310 {}
N 1740 340 1740 380 {}
N 2140 -80 2140 -10 {}
N 2140 50 2140 70 {}
N 2140 70 2140 90 {}
N 2140 70 2300 70 {}
N 2140 150 2140 190 {}
N 2080 220 2100 220 {}
N 2140 250 2140 380 {}
N -420 -80 -20 -80 {}
N -20 -80 220 -80 {}
N 220 -80 1340 -80 {}
N 1340 -80 1740 -80 {}
N 1740 -80 2140 -80 {}
N -420 380 -20 380 {}
N -20 380 220 380 {}
N 220 380 600 380 {}
N 600 380 960 380 {}
N 960 380 1340 380 {}
N 1340 380 1740 380 {}
N 1740 380 2140 380 {}
C {ipin.sym} -380 460 0 0 {name=p1 lab=en}
C {iopin.sym} 660 80 0 0 {name=p2 lab=ibias_cp}
C {iopin.sym} 1020 80 0 0 {name=p3 lab=ibias_ring}
C {opin.sym} 2300 70 0 0 {name=p4 lab=vmid}
C {iopin.sym} -420 -80 0 1 {name=p5 lab=vdd}
C {iopin.sym} -420 380 0 1 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 1 {name=Nmirror_copy model=pmos_slvt l=20n nfin=16}
C {pfet.sym} 200 0 0 0 {name=Nmirror_diode model=pmos_slvt l=20n nfin=16}
C {nfet.sym} 0 160 0 1 {name=Ncore_diode model=nmos_rvt l=20n nfin=24}
C {nfet.sym} 200 160 0 0 {name=Ncore_degen model=nmos_slvt l=20n nfin=8}
C {res.sym} 220 250 0 0 {name=Rcore value="\{2k*rscale\}"}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 160 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 0 0 0 {name=l5 sig_type=std_logic lab=pgate}
C {lab_wire.sym} 120 160 0 0 {name=l6 sig_type=std_logic lab=ngate}
C {nfet.sym} 580 160 0 0 {name=Ncopy_pump model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 600 160 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 160 0 0 {name=l8 sig_type=std_logic lab=ngate}
C {nfet.sym} 940 160 0 0 {name=Ncopy_ring model=nmos_rvt l=20n nfin=24}
C {lab_pin.sym} 960 160 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 160 0 0 {name=l10 sig_type=std_logic lab=ngate}
C {pfet.sym} 1320 60 0 0 {name=Nkick_p model=pmos_rvt l=20n nfin=1}
C {nfet.sym} 1320 160 0 0 {name=Nkick_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 60 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 110 0 0 {name=l13 sig_type=std_logic lab=ngate}
C {pfet.sym} 1720 60 0 0 {name=Nshutdown model=pmos_rvt l=20n nfin=2}
C {nfet.sym} 1720 220 0 0 {name=Nstart_pull model=nmos_rvt l=20n nfin=8}
C {nfet.sym} 1720 310 0 0 {name=Nstart_enable model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1740 60 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 220 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 310 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1480 110 0 0 {name=l17 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1680 60 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 1780 140 0 1 {name=l19 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1680 310 0 0 {name=l20 sig_type=std_logic lab=en}
C {res.sym} 2140 20 0 0 {name=Rvmid_top value="\{90k*rscale\}"}
C {res.sym} 2140 120 0 0 {name=Rvmid_bottom value="\{80k*rscale\}"}
C {nfet.sym} 2120 220 0 0 {name=Nvmid_switch model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2140 220 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 220 0 0 {name=l22 sig_type=std_logic lab=en}
