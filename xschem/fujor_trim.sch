v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
fujor_trim.sch    7-bit current trim of the ring
--------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -380 -300 0 0 {name=p1 lab=trim0}
C {ipin.sym} -380 -270 0 0 {name=p2 lab=trim1}
C {ipin.sym} -380 -240 0 0 {name=p3 lab=trim2}
C {ipin.sym} -380 -210 0 0 {name=p4 lab=trim3}
C {ipin.sym} -380 -180 0 0 {name=p5 lab=trim4}
C {ipin.sym} -380 -150 0 0 {name=p6 lab=trim5}
C {ipin.sym} -380 -120 0 0 {name=p7 lab=trim6}
C {iopin.sym} -380 -90 0 0 {name=p8 lab=ibias}
C {iopin.sym} -380 -60 0 0 {name=p9 lab=iout}
C {iopin.sym} -380 -30 0 0 {name=p10 lab=vdd}
C {iopin.sym} -380 0 0 0 {name=p11 lab=vss}
T {Reference diode} -20 -200 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Ndiode_upper model=nmos_rvt nfin=36}
C {lab_pin.sym} 20 -30 0 1 {name=l_du_d sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l_du_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l_du_s sig_type=std_logic lab=diode_middle}
C {lab_pin.sym} 20 0 0 1 {name=l_du_b sig_type=std_logic lab=vss}
C {nfet.sym} 0 120 0 0 {name=Ndiode_lower model=nmos_rvt nfin=36}
C {lab_pin.sym} 20 90 0 1 {name=l_dl_d sig_type=std_logic lab=diode_middle}
C {lab_pin.sym} -20 120 0 0 {name=l_dl_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 150 0 1 {name=l_dl_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l_dl_b sig_type=std_logic lab=vss}
T {36 rvt fins, two in series:
the diode in the top quarter
of the codes (trim6 and trim5)} 60 -20 0 0 0.2 0.2 {}
C {nfet.sym} -200 -120 0 0 {name=Nhalf_switch model=nmos_rvt nfin=20}
C {lab_pin.sym} -180 -150 0 1 {name=l_hs_d sig_type=std_logic lab=ibias}
C {lab_pin.sym} -220 -120 0 0 {name=l_hs_g sig_type=std_logic lab=trim6_bar}
C {lab_pin.sym} -180 -90 0 1 {name=l_hs_s sig_type=std_logic lab=half_top}
C {lab_pin.sym} -180 -120 0 1 {name=l_hs_b sig_type=std_logic lab=vss}
C {nfet.sym} -200 0 0 0 {name=Nhalf_upper model=nmos_rvt nfin=20}
C {lab_pin.sym} -180 -30 0 1 {name=l_hu_d sig_type=std_logic lab=half_top}
C {lab_pin.sym} -220 0 0 0 {name=l_hu_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 30 0 1 {name=l_hu_s sig_type=std_logic lab=half_middle}
C {lab_pin.sym} -180 0 0 1 {name=l_hu_b sig_type=std_logic lab=vss}
C {nfet.sym} -200 120 0 0 {name=Nhalf_lower model=nmos_rvt nfin=20}
C {lab_pin.sym} -180 90 0 1 {name=l_hl_d sig_type=std_logic lab=half_middle}
C {lab_pin.sym} -220 120 0 0 {name=l_hl_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 150 0 1 {name=l_hl_s sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 120 0 1 {name=l_hl_b sig_type=std_logic lab=vss}
T {20 rvt fins, two in series, off
while trim6 is high: with the other
46 the bias's 4.85 uA gives
0.073 uA a fin in the lower half} -560 160 0 0 0.2 0.2 {}
C {nfet.sym} -800 -240 0 0 {name=Nquarter_switch5 model=nmos_rvt nfin=10}
C {lab_pin.sym} -780 -270 0 1 {name=l_q5_d sig_type=std_logic lab=ibias}
C {lab_pin.sym} -820 -240 0 0 {name=l_q5_g sig_type=std_logic lab=trim5_bar}
C {lab_pin.sym} -780 -210 0 1 {name=l_q5_s sig_type=std_logic lab=quarter_top}
C {lab_pin.sym} -780 -240 0 1 {name=l_q5_b sig_type=std_logic lab=vss}
C {nfet.sym} -800 -120 0 0 {name=Nquarter_switch6 model=nmos_rvt nfin=10}
C {lab_pin.sym} -780 -150 0 1 {name=l_q6_d sig_type=std_logic lab=ibias}
C {lab_pin.sym} -820 -120 0 0 {name=l_q6_g sig_type=std_logic lab=trim6_bar}
C {lab_pin.sym} -780 -90 0 1 {name=l_q6_s sig_type=std_logic lab=quarter_top}
C {lab_pin.sym} -780 -120 0 1 {name=l_q6_b sig_type=std_logic lab=vss}
C {nfet.sym} -800 0 0 0 {name=Nquarter_upper model=nmos_rvt nfin=10}
C {lab_pin.sym} -780 -30 0 1 {name=l_qu_d sig_type=std_logic lab=quarter_top}
C {lab_pin.sym} -820 0 0 0 {name=l_qu_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} -780 30 0 1 {name=l_qu_s sig_type=std_logic lab=quarter_middle}
C {lab_pin.sym} -780 0 0 1 {name=l_qu_b sig_type=std_logic lab=vss}
C {nfet.sym} -800 120 0 0 {name=Nquarter_lower model=nmos_rvt nfin=10}
C {lab_pin.sym} -780 90 0 1 {name=l_ql_d sig_type=std_logic lab=quarter_middle}
C {lab_pin.sym} -820 120 0 0 {name=l_ql_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} -780 150 0 1 {name=l_ql_s sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 120 0 1 {name=l_ql_b sig_type=std_logic lab=vss}
T {10 rvt fins, two in series, off
only while trim6 and trim5 are
both high (parallel switches)} -1160 160 0 0 0.2 0.2 {}
C {pfet.sym} -200 320 0 0 {name=Ninvert6_p model=pmos_rvt nfin=1}
C {lab_pin.sym} -180 290 0 1 {name=l_i6p_d sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 320 0 0 {name=l_i6p_g sig_type=std_logic lab=trim6}
C {lab_pin.sym} -180 350 0 1 {name=l_i6p_s sig_type=std_logic lab=trim6_bar}
C {lab_pin.sym} -180 320 0 1 {name=l_i6p_b sig_type=std_logic lab=vdd}
C {nfet.sym} -200 440 0 0 {name=Ninvert6_n model=nmos_rvt nfin=1}
C {lab_pin.sym} -180 410 0 1 {name=l_i6n_d sig_type=std_logic lab=trim6_bar}
C {lab_pin.sym} -220 440 0 0 {name=l_i6n_g sig_type=std_logic lab=trim6}
C {lab_pin.sym} -180 470 0 1 {name=l_i6n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 440 0 1 {name=l_i6n_b sig_type=std_logic lab=vss}
C {pfet.sym} -800 320 0 0 {name=Ninvert5_p model=pmos_rvt nfin=1}
C {lab_pin.sym} -780 290 0 1 {name=l_i5p_d sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 320 0 0 {name=l_i5p_g sig_type=std_logic lab=trim5}
C {lab_pin.sym} -780 350 0 1 {name=l_i5p_s sig_type=std_logic lab=trim5_bar}
C {lab_pin.sym} -780 320 0 1 {name=l_i5p_b sig_type=std_logic lab=vdd}
C {nfet.sym} -800 440 0 0 {name=Ninvert5_n model=nmos_rvt nfin=1}
C {lab_pin.sym} -780 410 0 1 {name=l_i5n_d sig_type=std_logic lab=trim5_bar}
C {lab_pin.sym} -820 440 0 0 {name=l_i5n_g sig_type=std_logic lab=trim5}
C {lab_pin.sym} -780 470 0 1 {name=l_i5n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 440 0 1 {name=l_i5n_b sig_type=std_logic lab=vss}
T {1 fin each: trim6 and trim5 inverted} -560 400 0 0 0.2 0.2 {}
T {Copies} 280 -200 0 0 0.3 0.3 {}
C {nfet.sym} 300 -100 0 0 {name=Nswitch0 model=nmos_rvt nfin=4}
C {lab_pin.sym} 320 -130 0 1 {name=l_w0_d sig_type=std_logic lab=iout}
C {lab_pin.sym} 280 -100 0 0 {name=l_w0_g sig_type=std_logic lab=trim0}
C {lab_pin.sym} 320 -70 0 1 {name=l_w0_s sig_type=std_logic lab=switch0}
C {lab_pin.sym} 320 -100 0 1 {name=l_w0_b sig_type=std_logic lab=vss}
C {nfet.sym} 300 0 0 0 {name=Ncopy0_upper model=nmos_rvt nfin=4}
C {lab_pin.sym} 320 -30 0 1 {name=l_u0_d sig_type=std_logic lab=switch0}
C {lab_pin.sym} 280 0 0 0 {name=l_u0_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l_u0_s sig_type=std_logic lab=copy0}
C {lab_pin.sym} 320 0 0 1 {name=l_u0_b sig_type=std_logic lab=vss}
C {nfet.sym} 300 120 0 0 {name=Ncopy0_lower model=nmos_rvt nfin=4}
C {lab_pin.sym} 320 90 0 1 {name=l_c0_d sig_type=std_logic lab=copy0}
C {lab_pin.sym} 280 120 0 0 {name=l_c0_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 150 0 1 {name=l_c0_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l_c0_b sig_type=std_logic lab=vss}
T {bit 0: 4 fins} 340 170 0 0 0.2 0.2 {}
C {nfet.sym} 560 -100 0 0 {name=Nswitch1 model=nmos_rvt nfin=8}
C {lab_pin.sym} 580 -130 0 1 {name=l_w1_d sig_type=std_logic lab=iout}
C {lab_pin.sym} 540 -100 0 0 {name=l_w1_g sig_type=std_logic lab=trim1}
C {lab_pin.sym} 580 -70 0 1 {name=l_w1_s sig_type=std_logic lab=switch1}
C {lab_pin.sym} 580 -100 0 1 {name=l_w1_b sig_type=std_logic lab=vss}
C {nfet.sym} 560 0 0 0 {name=Ncopy1_upper model=nmos_rvt nfin=8}
C {lab_pin.sym} 580 -30 0 1 {name=l_u1_d sig_type=std_logic lab=switch1}
C {lab_pin.sym} 540 0 0 0 {name=l_u1_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 30 0 1 {name=l_u1_s sig_type=std_logic lab=copy1}
C {lab_pin.sym} 580 0 0 1 {name=l_u1_b sig_type=std_logic lab=vss}
C {nfet.sym} 560 120 0 0 {name=Ncopy1_lower model=nmos_rvt nfin=8}
C {lab_pin.sym} 580 90 0 1 {name=l_c1_d sig_type=std_logic lab=copy1}
C {lab_pin.sym} 540 120 0 0 {name=l_c1_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 150 0 1 {name=l_c1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 120 0 1 {name=l_c1_b sig_type=std_logic lab=vss}
T {bit 1: 8 fins} 600 170 0 0 0.2 0.2 {}
C {nfet.sym} 820 -100 0 0 {name=Nswitch2 model=nmos_rvt nfin=16}
C {lab_pin.sym} 840 -130 0 1 {name=l_w2_d sig_type=std_logic lab=iout}
C {lab_pin.sym} 800 -100 0 0 {name=l_w2_g sig_type=std_logic lab=trim2}
C {lab_pin.sym} 840 -70 0 1 {name=l_w2_s sig_type=std_logic lab=switch2}
C {lab_pin.sym} 840 -100 0 1 {name=l_w2_b sig_type=std_logic lab=vss}
C {nfet.sym} 820 0 0 0 {name=Ncopy2_upper model=nmos_rvt nfin=16}
C {lab_pin.sym} 840 -30 0 1 {name=l_u2_d sig_type=std_logic lab=switch2}
C {lab_pin.sym} 800 0 0 0 {name=l_u2_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 840 30 0 1 {name=l_u2_s sig_type=std_logic lab=copy2}
C {lab_pin.sym} 840 0 0 1 {name=l_u2_b sig_type=std_logic lab=vss}
C {nfet.sym} 820 120 0 0 {name=Ncopy2_lower model=nmos_rvt nfin=16}
C {lab_pin.sym} 840 90 0 1 {name=l_c2_d sig_type=std_logic lab=copy2}
C {lab_pin.sym} 800 120 0 0 {name=l_c2_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 840 150 0 1 {name=l_c2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 120 0 1 {name=l_c2_b sig_type=std_logic lab=vss}
T {bit 2: 16 fins} 860 170 0 0 0.2 0.2 {}
C {nfet.sym} 1080 -100 0 0 {name=Nswitch3 model=nmos_rvt nfin=32}
C {lab_pin.sym} 1100 -130 0 1 {name=l_w3_d sig_type=std_logic lab=iout}
C {lab_pin.sym} 1060 -100 0 0 {name=l_w3_g sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1100 -70 0 1 {name=l_w3_s sig_type=std_logic lab=switch3}
C {lab_pin.sym} 1100 -100 0 1 {name=l_w3_b sig_type=std_logic lab=vss}
C {nfet.sym} 1080 0 0 0 {name=Ncopy3_upper model=nmos_rvt nfin=32}
C {lab_pin.sym} 1100 -30 0 1 {name=l_u3_d sig_type=std_logic lab=switch3}
C {lab_pin.sym} 1060 0 0 0 {name=l_u3_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1100 30 0 1 {name=l_u3_s sig_type=std_logic lab=copy3}
C {lab_pin.sym} 1100 0 0 1 {name=l_u3_b sig_type=std_logic lab=vss}
C {nfet.sym} 1080 120 0 0 {name=Ncopy3_lower model=nmos_rvt nfin=32}
C {lab_pin.sym} 1100 90 0 1 {name=l_c3_d sig_type=std_logic lab=copy3}
C {lab_pin.sym} 1060 120 0 0 {name=l_c3_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1100 150 0 1 {name=l_c3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 120 0 1 {name=l_c3_b sig_type=std_logic lab=vss}
T {bit 3: 32 fins} 1120 170 0 0 0.2 0.2 {}
C {nfet.sym} 1340 -100 0 0 {name=Nswitch4 model=nmos_rvt nfin=64}
C {lab_pin.sym} 1360 -130 0 1 {name=l_w4_d sig_type=std_logic lab=iout}
C {lab_pin.sym} 1320 -100 0 0 {name=l_w4_g sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1360 -70 0 1 {name=l_w4_s sig_type=std_logic lab=switch4}
C {lab_pin.sym} 1360 -100 0 1 {name=l_w4_b sig_type=std_logic lab=vss}
C {nfet.sym} 1340 0 0 0 {name=Ncopy4_upper model=nmos_rvt nfin=64}
C {lab_pin.sym} 1360 -30 0 1 {name=l_u4_d sig_type=std_logic lab=switch4}
C {lab_pin.sym} 1320 0 0 0 {name=l_u4_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1360 30 0 1 {name=l_u4_s sig_type=std_logic lab=copy4}
C {lab_pin.sym} 1360 0 0 1 {name=l_u4_b sig_type=std_logic lab=vss}
C {nfet.sym} 1340 120 0 0 {name=Ncopy4_lower model=nmos_rvt nfin=64}
C {lab_pin.sym} 1360 90 0 1 {name=l_c4_d sig_type=std_logic lab=copy4}
C {lab_pin.sym} 1320 120 0 0 {name=l_c4_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1360 150 0 1 {name=l_c4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 120 0 1 {name=l_c4_b sig_type=std_logic lab=vss}
T {bit 4: 64 fins} 1380 170 0 0 0.2 0.2 {}
C {nfet.sym} 1600 -220 0 0 {name=Nswitch5_low model=nmos_rvt nfin=128}
C {lab_pin.sym} 1620 -250 0 1 {name=l_w5low_d sig_type=std_logic lab=iout}
C {lab_pin.sym} 1580 -220 0 0 {name=l_w5low_g sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1620 -190 0 1 {name=l_w5low_s sig_type=std_logic lab=select5_low}
C {lab_pin.sym} 1620 -220 0 1 {name=l_w5low_b sig_type=std_logic lab=vss}
C {nfet.sym} 1600 -100 0 0 {name=Nselect5_low model=nmos_rvt nfin=128}
C {lab_pin.sym} 1620 -130 0 1 {name=l_s5low_d sig_type=std_logic lab=select5_low}
C {lab_pin.sym} 1580 -100 0 0 {name=l_s5low_g sig_type=std_logic lab=trim6_bar}
C {lab_pin.sym} 1620 -70 0 1 {name=l_s5low_s sig_type=std_logic lab=switch5_low}
C {lab_pin.sym} 1620 -100 0 1 {name=l_s5low_b sig_type=std_logic lab=vss}
C {nfet.sym} 1600 0 0 0 {name=Ncopy5_low_upper model=nmos_rvt nfin=128}
C {lab_pin.sym} 1620 -30 0 1 {name=l_u5low_d sig_type=std_logic lab=switch5_low}
C {lab_pin.sym} 1580 0 0 0 {name=l_u5low_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 30 0 1 {name=l_u5low_s sig_type=std_logic lab=copy5_low}
C {lab_pin.sym} 1620 0 0 1 {name=l_u5low_b sig_type=std_logic lab=vss}
C {nfet.sym} 1600 120 0 0 {name=Ncopy5_low_lower model=nmos_rvt nfin=128}
C {lab_pin.sym} 1620 90 0 1 {name=l_c5low_d sig_type=std_logic lab=copy5_low}
C {lab_pin.sym} 1580 120 0 0 {name=l_c5low_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 150 0 1 {name=l_c5low_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 120 0 1 {name=l_c5low_b sig_type=std_logic lab=vss}
C {nfet.sym} 1860 -220 0 0 {name=Nswitch5_top model=nmos_rvt nfin=63}
C {lab_pin.sym} 1880 -250 0 1 {name=l_w5top_d sig_type=std_logic lab=iout}
C {lab_pin.sym} 1840 -220 0 0 {name=l_w5top_g sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1880 -190 0 1 {name=l_w5top_s sig_type=std_logic lab=select5_top}
C {lab_pin.sym} 1880 -220 0 1 {name=l_w5top_b sig_type=std_logic lab=vss}
C {nfet.sym} 1860 -100 0 0 {name=Nselect5_top model=nmos_rvt nfin=63}
C {lab_pin.sym} 1880 -130 0 1 {name=l_s5top_d sig_type=std_logic lab=select5_top}
C {lab_pin.sym} 1840 -100 0 0 {name=l_s5top_g sig_type=std_logic lab=trim6}
C {lab_pin.sym} 1880 -70 0 1 {name=l_s5top_s sig_type=std_logic lab=switch5_top}
C {lab_pin.sym} 1880 -100 0 1 {name=l_s5top_b sig_type=std_logic lab=vss}
C {nfet.sym} 1860 0 0 0 {name=Ncopy5_top_upper model=nmos_rvt nfin=63}
C {lab_pin.sym} 1880 -30 0 1 {name=l_u5top_d sig_type=std_logic lab=switch5_top}
C {lab_pin.sym} 1840 0 0 0 {name=l_u5top_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1880 30 0 1 {name=l_u5top_s sig_type=std_logic lab=copy5_top}
C {lab_pin.sym} 1880 0 0 1 {name=l_u5top_b sig_type=std_logic lab=vss}
C {nfet.sym} 1860 120 0 0 {name=Ncopy5_top_lower model=nmos_rvt nfin=63}
C {lab_pin.sym} 1880 90 0 1 {name=l_c5top_d sig_type=std_logic lab=copy5_top}
C {lab_pin.sym} 1840 120 0 0 {name=l_c5top_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1880 150 0 1 {name=l_c5top_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 120 0 1 {name=l_c5top_b sig_type=std_logic lab=vss}
T {bit 5, lower half: 128 fins} 1640 170 0 0 0.2 0.2 {}
T {bit 5, upper half: 63 fins} 1900 170 0 0 0.2 0.2 {}
C {nfet.sym} 2120 -100 0 0 {name=Nswitch6 model=nmos_rvt nfin=181}
C {lab_pin.sym} 2140 -130 0 1 {name=l_w6_d sig_type=std_logic lab=iout}
C {lab_pin.sym} 2100 -100 0 0 {name=l_w6_g sig_type=std_logic lab=trim6}
C {lab_pin.sym} 2140 -70 0 1 {name=l_w6_s sig_type=std_logic lab=switch6}
C {lab_pin.sym} 2140 -100 0 1 {name=l_w6_b sig_type=std_logic lab=vss}
C {nfet.sym} 2120 0 0 0 {name=Ncopy6_upper model=nmos_rvt nfin=181}
C {lab_pin.sym} 2140 -30 0 1 {name=l_u6_d sig_type=std_logic lab=switch6}
C {lab_pin.sym} 2100 0 0 0 {name=l_u6_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2140 30 0 1 {name=l_u6_s sig_type=std_logic lab=copy6}
C {lab_pin.sym} 2140 0 0 1 {name=l_u6_b sig_type=std_logic lab=vss}
C {nfet.sym} 2120 120 0 0 {name=Ncopy6_lower model=nmos_rvt nfin=181}
C {lab_pin.sym} 2140 90 0 1 {name=l_c6_d sig_type=std_logic lab=copy6}
C {lab_pin.sym} 2100 120 0 0 {name=l_c6_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2140 150 0 1 {name=l_c6_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 120 0 1 {name=l_c6_b sig_type=std_logic lab=vss}
T {bit 6: 181 fins} 2160 170 0 0 0.2 0.2 {}
T {The reference diode has 66 fins in the lower half of the codes, 46 in
the third quarter and 36 in the top quarter, so a code adds 0.294 uA,
0.42 uA and 0.53 uA. The ring's frequency rises as about the 0.6th power
of its current, so the larger steps hold the frequency step near 0.3 to
0.45% as the current grows. Bit 6 (181 fins) and the upper copy of bit 5
(63 fins) are sized from the trim bench so that codes 64 and 96 follow
the code below by about one step, because the bias's copy gives less
current into the smaller diode than the fin ratio asks.} 300 240 0 0 0.2 0.2 {}
