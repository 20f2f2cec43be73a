v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
fujor_pfd.sch    tristate phase-frequency detector
--------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -160 80 0 0 {name=p1 lab=ref}
C {ipin.sym} -160 800 0 0 {name=p2 lab=div}
C {ipin.sym} -160 1520 0 0 {name=p3 lab=rst}
C {opin.sym} 1060 200 0 0 {name=p4 lab=up}
C {opin.sym} 800 480 0 0 {name=p5 lab=upb}
C {opin.sym} 1060 920 0 0 {name=p6 lab=dn}
C {opin.sym} 800 1200 0 0 {name=p7 lab=dnb}
C {iopin.sym} -160 0 0 1 {name=p8 lab=vdd}
C {iopin.sym} -160 520 0 1 {name=p9 lab=vss}
T {up flip-flop} -160 -80 0 0 0.4 0.4 {}
C {pfet.sym} 0 80 0 0 {name=Nup_arm model=pmos_rvt l=20n nfin=2}
T {2 fins: arms ux while ref is low} 30 98 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 80 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 200 0 0 {name=Nup_arm_block model=pmos_rvt l=20n nfin=2}
T {2 fins: arming blocked in reset} 30 218 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 200 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 400 0 0 {name=Nup_clear model=nmos_rvt l=20n nfin=2}
T {2 fins: outruns the off PMOS stack} 30 418 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 400 0 1 {name=l3 sig_type=std_logic lab=vss}
N -160 80 -20 80 {}
N 20 0 20 50 {}
N 20 110 20 140 {}
N 20 140 20 170 {}
C {lab_wire.sym} 20 140 0 0 {name=l4 sig_type=std_logic lab=ua}
N 20 230 20 300 {}
N 20 300 20 370 {}
N 20 430 20 520 {}
N -20 200 -60 200 {}
N -60 200 -60 300 {}
N -60 300 -60 400 {}
N -60 400 -20 400 {}
N -100 300 -60 300 {}
C {lab_pin.sym} -100 300 0 0 {name=l5 sig_type=std_logic lab=rsi}
N 20 300 110 300 {}
N 110 300 200 300 {}
N 200 300 200 420 {}
N 200 420 280 420 {}
C {lab_wire.sym} 110 300 0 0 {name=l6 sig_type=std_logic lab=ux}
C {nfet.sym} 300 300 0 0 {name=Nup_set_clock model=nmos_rvt l=20n nfin=4}
T {4 fins: sets upb on the ref edge} 330 318 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 300 0 1 {name=l7 sig_type=std_logic lab=vss}
C {nfet.sym} 300 420 0 0 {name=Nup_set_data model=nmos_rvt l=20n nfin=4}
T {4 fins: matches Nup_set_clock} 330 438 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 420 0 1 {name=l8 sig_type=std_logic lab=vss}
C {pfet.sym} 300 80 0 0 {name=Nup_reset model=pmos_rvt l=20n nfin=4}
T {4 fins: reset beats the set stack} 330 98 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 80 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l10 sig_type=std_logic lab=ref}
C {lab_pin.sym} 280 80 0 0 {name=l11 sig_type=std_logic lab=rsb}
N 320 0 320 50 {}
N 320 110 320 200 {}
N 320 200 320 270 {}
N 320 330 320 360 {}
N 320 360 320 390 {}
C {lab_wire.sym} 320 360 0 0 {name=l12 sig_type=std_logic lab=um}
N 320 450 320 520 {}
C {pfet.sym} 600 80 0 0 {name=Nup_keep_p model=pmos_rvt l=20n nfin=1}
T {1 fin: weak keeper} 630 98 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 80 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 300 0 0 {name=Nup_keep_n model=nmos_rvt l=20n nfin=1}
T {1 fin: weak keeper} 630 318 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 300 0 1 {name=l14 sig_type=std_logic lab=vss}
C {nfet.sym} 600 420 0 0 {name=Nup_keep_off model=nmos_rvt l=20n nfin=1}
T {1 fin: keeper off in reset} 630 438 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 420 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 80 0 0 {name=l16 sig_type=std_logic lab=up}
C {lab_pin.sym} 580 300 0 0 {name=l17 sig_type=std_logic lab=up}
C {lab_pin.sym} 580 420 0 0 {name=l18 sig_type=std_logic lab=rsb}
N 620 0 620 50 {}
N 620 110 620 200 {}
N 620 200 620 270 {}
N 620 330 620 360 {}
N 620 360 620 390 {}
C {lab_wire.sym} 620 360 0 0 {name=l19 sig_type=std_logic lab=uk}
N 620 450 620 520 {}
N 320 200 620 200 {}
N 620 200 800 200 {}
N 800 200 840 200 {}
N 800 200 800 480 {}
C {pfet.sym} 900 80 0 0 {name=Nup_drive_p model=pmos_rvt l=20n nfin=6}
T {6 fins: drives the pump switches} 950 98 0 0 0.18 0.18 {}
C {lab_pin.sym} 920 80 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {nfet.sym} 900 320 0 0 {name=Nup_drive_n model=nmos_rvt l=20n nfin=4}
T {4 fins: drives the pump switches} 950 338 0 0 0.18 0.18 {}
C {lab_pin.sym} 920 320 0 1 {name=l21 sig_type=std_logic lab=vss}
N 880 80 840 80 {}
N 840 80 840 200 {}
N 840 200 840 320 {}
N 840 320 880 320 {}
N 920 0 920 50 {}
N 920 110 920 200 {}
N 920 200 920 290 {}
N 920 200 1060 200 {}
N 920 350 920 520 {}
N -160 0 20 0 {}
N 20 0 320 0 {}
N 320 0 620 0 {}
N 620 0 920 0 {}
N -160 520 20 520 {}
N 20 520 320 520 {}
N 320 520 620 520 {}
N 620 520 920 520 {}
T {dn flip-flop} -160 640 0 0 0.4 0.4 {}
C {pfet.sym} 0 800 0 0 {name=Ndn_arm model=pmos_rvt l=20n nfin=2}
T {2 fins: as Nup_arm} 30 818 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 800 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 920 0 0 {name=Ndn_arm_block model=pmos_rvt l=20n nfin=2}
T {2 fins: as Nup_arm_block} 30 938 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 920 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 1120 0 0 {name=Ndn_clear model=nmos_rvt l=20n nfin=2}
T {2 fins: as Nup_clear} 30 1138 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 1120 0 1 {name=l24 sig_type=std_logic lab=vss}
N -160 800 -20 800 {}
N 20 720 20 770 {}
N 20 830 20 860 {}
N 20 860 20 890 {}
C {lab_wire.sym} 20 860 0 0 {name=l25 sig_type=std_logic lab=da}
N 20 950 20 1020 {}
N 20 1020 20 1090 {}
N 20 1150 20 1240 {}
N -20 920 -60 920 {}
N -60 920 -60 1020 {}
N -60 1020 -60 1120 {}
N -60 1120 -20 1120 {}
N -100 1020 -60 1020 {}
C {lab_pin.sym} -100 1020 0 0 {name=l26 sig_type=std_logic lab=rsi}
N 20 1020 110 1020 {}
N 110 1020 200 1020 {}
N 200 1020 200 1140 {}
N 200 1140 280 1140 {}
C {lab_wire.sym} 110 1020 0 0 {name=l27 sig_type=std_logic lab=dx}
C {nfet.sym} 300 1020 0 0 {name=Ndn_set_clock model=nmos_rvt l=20n nfin=4}
T {4 fins: as Nup_set_clock} 330 1038 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 1020 0 1 {name=l28 sig_type=std_logic lab=vss}
C {nfet.sym} 300 1140 0 0 {name=Ndn_set_data model=nmos_rvt l=20n nfin=4}
T {4 fins: as Nup_set_data} 330 1158 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 1140 0 1 {name=l29 sig_type=std_logic lab=vss}
C {pfet.sym} 300 800 0 0 {name=Ndn_reset model=pmos_rvt l=20n nfin=4}
T {4 fins: as Nup_reset} 330 818 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 800 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1020 0 0 {name=l31 sig_type=std_logic lab=div}
C {lab_pin.sym} 280 800 0 0 {name=l32 sig_type=std_logic lab=rsb}
N 320 720 320 770 {}
N 320 830 320 920 {}
N 320 920 320 990 {}
N 320 1050 320 1080 {}
N 320 1080 320 1110 {}
C {lab_wire.sym} 320 1080 0 0 {name=l33 sig_type=std_logic lab=dm}
N 320 1170 320 1240 {}
C {pfet.sym} 600 800 0 0 {name=Ndn_keep_p model=pmos_rvt l=20n nfin=1}
T {1 fin: as Nup_keep_p} 630 818 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 800 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 1020 0 0 {name=Ndn_keep_n model=nmos_rvt l=20n nfin=1}
T {1 fin: as Nup_keep_n} 630 1038 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 1020 0 1 {name=l35 sig_type=std_logic lab=vss}
C {nfet.sym} 600 1140 0 0 {name=Ndn_keep_off model=nmos_rvt l=20n nfin=1}
T {1 fin: as Nup_keep_off} 630 1158 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 1140 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 800 0 0 {name=l37 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 1020 0 0 {name=l38 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 1140 0 0 {name=l39 sig_type=std_logic lab=rsb}
N 620 720 620 770 {}
N 620 830 620 920 {}
N 620 920 620 990 {}
N 620 1050 620 1080 {}
N 620 1080 620 1110 {}
C {lab_wire.sym} 620 1080 0 0 {name=l40 sig_type=std_logic lab=dk}
N 620 1170 620 1240 {}
N 320 920 620 920 {}
N 620 920 800 920 {}
N 800 920 840 920 {}
N 800 920 800 1200 {}
C {pfet.sym} 900 800 0 0 {name=Ndn_drive_p model=pmos_rvt l=20n nfin=6}
T {6 fins: as Nup_drive_p} 950 818 0 0 0.18 0.18 {}
C {lab_pin.sym} 920 800 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {nfet.sym} 900 1040 0 0 {name=Ndn_drive_n model=nmos_rvt l=20n nfin=4}
T {4 fins: as Nup_drive_n} 950 1058 0 0 0.18 0.18 {}
C {lab_pin.sym} 920 1040 0 1 {name=l42 sig_type=std_logic lab=vss}
N 880 800 840 800 {}
N 840 800 840 920 {}
N 840 920 840 1040 {}
N 840 1040 880 1040 {}
N 920 720 920 770 {}
N 920 830 920 920 {}
N 920 920 920 1010 {}
N 920 920 1060 920 {}
N 920 1070 920 1240 {}
N -160 720 20 720 {}
N 20 720 320 720 {}
N 320 720 620 720 {}
N 620 720 920 720 {}
N -160 1240 20 1240 {}
N 20 1240 320 1240 {}
N 320 1240 620 1240 {}
N 620 1240 920 1240 {}
C {lab_pin.sym} -160 720 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 1240 0 0 {name=l44 sig_type=std_logic lab=vss}
T {reset with delay} -160 1360 0 0 0.4 0.4 {}
C {pfet.sym} 0 1520 0 0 {name=Nreset_force_p model=pmos_rvt l=20n nfin=2}
T {2 fins: rst forces reset} 30 1538 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 1520 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 1640 0 0 {name=Nreset_up_p model=pmos_rvt l=20n nfin=2}
T {2 fins: slow rise sets the delay} 30 1658 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 1640 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {pfet.sym} 300 1640 0 0 {name=Nreset_dn_p model=pmos_rvt l=20n nfin=2}
T {2 fins: as Nreset_up_p} 330 1658 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 1640 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 1800 0 0 {name=Nreset_up_n model=nmos_rvt l=20n nfin=2}
T {2 fins: up and dn both high} 30 1818 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 1800 0 1 {name=l48 sig_type=std_logic lab=vss}
C {nfet.sym} 0 1920 0 0 {name=Nreset_dn_n model=nmos_rvt l=20n nfin=2}
T {2 fins: as Nreset_up_n} 30 1938 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 1920 0 1 {name=l49 sig_type=std_logic lab=vss}
C {nfet.sym} 300 1840 0 0 {name=Nreset_force_n model=nmos_rvt l=20n nfin=2}
T {2 fins: rst forces reset} 330 1858 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 1840 0 1 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 600 1840 0 0 {name=Cdelay value="\{0.5f*cscale\}"}
T {0.5 fF: reset pulse near 50 ps at tt} 700 1830 0 0 0.18 0.18 {}
C {pfet.sym} 1000 1520 0 0 {name=Nrsi_p model=pmos_rvt l=20n nfin=2}
T {2 fins: active-high reset} 1030 1538 0 0 0.18 0.18 {}
C {lab_pin.sym} 1020 1520 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {nfet.sym} 1000 1840 0 0 {name=Nrsi_n model=nmos_rvt l=20n nfin=2}
T {2 fins: active-high reset} 1030 1858 0 0 0.18 0.18 {}
C {lab_pin.sym} 1020 1840 0 1 {name=l52 sig_type=std_logic lab=vss}
N -160 1520 -20 1520 {}
N 20 1440 20 1490 {}
N 20 1550 20 1580 {}
N 20 1580 20 1610 {}
N 20 1580 160 1580 {}
N 160 1580 320 1580 {}
N 320 1580 320 1610 {}
C {lab_wire.sym} 160 1580 0 0 {name=l53 sig_type=std_logic lab=ra}
N 20 1670 20 1720 {}
N 20 1720 20 1770 {}
N 320 1670 320 1720 {}
N 320 1720 320 1810 {}
N 20 1720 320 1720 {}
N 320 1720 460 1720 {}
N 460 1720 600 1720 {}
N 600 1720 940 1720 {}
C {lab_wire.sym} 460 1720 0 0 {name=l54 sig_type=std_logic lab=rsb}
N 20 1830 20 1860 {}
N 20 1860 20 1890 {}
C {lab_wire.sym} 20 1860 0 0 {name=l55 sig_type=std_logic lab=rb}
N 20 1950 20 2000 {}
N -20 1640 -60 1640 {}
N -60 1640 -60 1720 {}
N -60 1720 -60 1800 {}
N -60 1800 -20 1800 {}
N -100 1720 -60 1720 {}
C {lab_pin.sym} -100 1720 0 0 {name=l56 sig_type=std_logic lab=up}
C {lab_pin.sym} -20 1920 0 0 {name=l57 sig_type=std_logic lab=dn}
C {lab_pin.sym} 280 1640 0 0 {name=l58 sig_type=std_logic lab=dn}
C {lab_pin.sym} 280 1840 0 0 {name=l59 sig_type=std_logic lab=rst}
N 320 1870 320 2000 {}
N 600 1720 600 1810 {}
N 600 1870 600 2000 {}
N 980 1520 940 1520 {}
N 940 1520 940 1720 {}
N 940 1720 940 1840 {}
N 940 1840 980 1840 {}
N 1020 1440 1020 1490 {}
N 1020 1550 1020 1720 {}
N 1020 1720 1020 1810 {}
N 1020 1720 1120 1720 {}
C {lab_pin.sym} 1120 1720 0 1 {name=l60 sig_type=std_logic lab=rsi}
N 1020 1870 1020 2000 {}
N -160 1440 20 1440 {}
N 20 1440 1020 1440 {}
N -160 2000 20 2000 {}
N 20 2000 320 2000 {}
N 320 2000 600 2000 {}
N 600 2000 1020 2000 {}
C {lab_pin.sym} -160 1440 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 2000 0 0 {name=l62 sig_type=std_logic lab=vss}
