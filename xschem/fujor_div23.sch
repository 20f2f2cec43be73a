v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
fujor_div23.sch    TSPC 2/3 divider cell with strobed read
--------------------------------------------------------} -160 -360 0 0 0.3 0.3 {}
C {ipin.sym} -100 120 0 0 {name=p1 lab=ck}
C {ipin.sym} 1260 240 0 0 {name=p2 lab=modin}
C {ipin.sym} -100 920 0 0 {name=p3 lab=p}
C {opin.sym} 1920 180 0 0 {name=p4 lab=modout}
C {opin.sym} 960 180 0 0 {name=p5 lab=o}
C {iopin.sym} -160 -100 0 1 {name=p6 lab=vdd}
C {iopin.sym} -160 460 0 1 {name=p7 lab=vss}
C {iopin.sym} 320 -60 0 1 {name=p8 lab=en}
C {ipin.sym} -100 1040 0 0 {name=p9 lab=strobe}
T {divide-by-2/3 loop} -160 -220 0 0 0.4 0.4 {}
T {modulus output} 1200 -220 0 0 0.4 0.4 {}
T {swallow sample} -160 580 0 0 0.4 0.4 {}
C {pfet.sym} -20 0 0 0 {name=Nn1_pullup model=pmos_rvt nfin=2}
T {2 fins: stage-1 pull-up} 90 -6 0 0 0.2 0.2 {}
C {nfet.sym} -20 120 0 0 {name=Nn1_clock model=nmos_rvt nfin=2}
T {2 fins: clock next to n1
against charge sharing} 90 114 0 0 0.2 0.2 {}
C {nfet.sym} -20 240 0 0 {name=Nn1_pulldown model=nmos_rvt nfin=2}
T {2 fins: stage-1 pull-down} 90 234 0 0 0.2 0.2 {}
C {pfet.sym} 380 0 0 0 {name=Nn2a_header model=pmos_rvt nfin=4}
T {4 fins: header of the
n2a stage} 490 -6 0 0 0.2 0.2 {}
C {pfet.sym} 380 120 0 0 {name=Nn2a_n1 model=pmos_rvt nfin=4}
T {4 fins: series pair into n2a} 490 114 0 0 0.2 0.2 {}
C {pfet.sym} 380 240 0 0 {name=Nn2a_swallow model=pmos_rvt nfin=4}
T {4 fins: series pair into n2a} 490 234 0 0 0.2 0.2 {}
C {nfet.sym} 380 360 0 0 {name=Nn2a_clock model=nmos_rvt nfin=2}
T {2 fins: discharges n2a, and n2m
through Nn2m_modin and Nn2m_n1} 490 354 0 0 0.2 0.2 {}
C {pfet.sym} 1340 120 0 0 {name=Nn2m_pullup model=pmos_rvt nfin=2}
T {2 fins: n2m pull-up} 1450 114 0 0 0.2 0.2 {}
C {pfet.sym} 1340 0 0 0 {name=Nn2m_header model=pmos_rvt nfin=2}
T {2 fins: own header, since head
would drain n2m into n2a
while ck is high} 1450 -6 0 0 0.2 0.2 {}
C {nfet.sym} 1340 240 0 0 {name=Nn2m_modin model=nmos_rvt nfin=1}
T {1 fin: n2m falls only ahead of a
rise of modout, and its channel
couples into modin} 1450 234 0 0 0.2 0.2 {}
C {pfet.sym} 780 0 0 0 {name=Nout_clock model=pmos_rvt nfin=4}
T {4 fins: clock on the supply side,
see the note on charge sharing} 890 -6 0 0 0.2 0.2 {}
C {pfet.sym} 780 120 0 0 {name=Nout_pullup model=pmos_rvt nfin=4}
T {4 fins: o drives the next clock} 890 114 0 0 0.2 0.2 {}
C {nfet.sym} 780 240 0 0 {name=Nout_pulldown model=nmos_rvt nfin=2}
T {2 fins: o pull-down} 890 234 0 0 0.2 0.2 {}
C {pfet.sym} 1740 120 0 0 {name=Nmodout_clock model=pmos_rvt nfin=3}
T {3 fins: clock next to modout,
because zm is charged only
ahead of a rise} 1850 114 0 0 0.2 0.2 {}
C {pfet.sym} 1740 0 0 0 {name=Nmodout_pullup model=pmos_rvt nfin=3}
T {3 fins: modout drives out
in cell 0} 1850 -6 0 0 0.2 0.2 {}
C {nfet.sym} 1740 240 0 0 {name=Nmodout_pulldown model=nmos_rvt nfin=2}
T {2 fins: modout pull-down} 1850 234 0 0 0.2 0.2 {}
C {pfet.sym} -20 800 0 0 {name=Nn2s_precharge model=pmos_rvt nfin=1}
T {1 fin: precharge while ck low} 90 794 0 0 0.2 0.2 {}
C {nfet.sym} -20 920 0 0 {name=Nn2s_p model=nmos_rvt nfin=1}
T {1 fin: p next to n2s, so a low p
isolates it} 90 914 0 0 0.2 0.2 {}
C {nfet.sym} -20 1040 0 0 {name=Nn2s_strobe model=nmos_rvt nfin=1}
T {1 fin: reads p only while out
is high} 90 1034 0 0 0.2 0.2 {}
C {nfet.sym} -20 1160 0 0 {name=Nn2s_clock model=nmos_rvt nfin=1}
T {1 fin: clock foot of the p sample} 90 1154 0 0 0.2 0.2 {}
C {pfet.sym} 380 800 0 0 {name=Nsw_pullup model=pmos_rvt nfin=1}
T {1 fin: swallow flag} 490 794 0 0 0.2 0.2 {}
C {nfet.sym} 380 920 0 0 {name=Nsw_clock model=nmos_rvt nfin=1}
T {1 fin: clock next to sw, which is
held while ck is low} 490 914 0 0 0.2 0.2 {}
C {nfet.sym} 380 1040 0 0 {name=Nsw_pulldown model=nmos_rvt nfin=1}
T {1 fin: swallow flag} 490 1034 0 0 0.2 0.2 {}
C {nfet.sym} 1340 360 0 0 {name=Nn2m_n1 model=nmos_rvt nfin=1}
T {1 fin: n1 in the n2m discharge,
which ends on n2a to save
a clocked device} 1450 354 0 0 0.2 0.2 {}
N 0 30 0 60 {}
N 0 60 0 90 {}
N 0 150 0 210 {}
N -100 120 -40 120 {}
N 400 30 400 90 {}
N 400 150 400 210 {}
N 400 270 400 300 {}
N 400 300 400 330 {}
N 400 -60 400 -30 {}
N 320 -60 400 -60 {}
N 0 60 320 60 {}
N 320 60 320 120 {}
N 320 120 360 120 {}
N 800 30 800 90 {}
N 800 150 800 180 {}
N 800 180 800 210 {}
N 760 120 760 180 {}
N 760 180 760 240 {}
N 400 300 720 300 {}
N 720 180 720 300 {}
N 720 180 760 180 {}
N 800 180 960 180 {}
N 1360 30 1360 90 {}
N 1360 150 1360 180 {}
N 1360 180 1360 210 {}
N 1360 270 1360 330 {}
N 1360 -60 1360 -30 {}
N 1260 240 1320 240 {}
N 1360 390 1360 440 {}
N 1760 30 1760 90 {}
N 1760 150 1760 180 {}
N 1760 180 1760 210 {}
N 1660 0 1720 0 {}
N 1660 0 1660 180 {}
N 1660 180 1660 240 {}
N 1660 240 1720 240 {}
N 1360 180 1660 180 {}
N 1760 180 1920 180 {}
N 0 830 0 860 {}
N 0 860 0 890 {}
N 0 950 0 1010 {}
N 0 1070 0 1130 {}
N -100 920 -40 920 {}
N -100 1040 -40 1040 {}
N 400 830 400 860 {}
N 400 860 400 890 {}
N 400 950 400 1010 {}
N 300 800 360 800 {}
N 300 800 300 860 {}
N 300 860 300 1040 {}
N 300 1040 360 1040 {}
N 0 860 300 860 {}
N 400 860 560 860 {}
N -160 -100 0 -100 {}
N 0 -100 800 -100 {}
N 800 -100 1760 -100 {}
N 0 -100 0 -30 {}
N 800 -100 800 -30 {}
N 1760 -100 1760 -30 {}
N -160 460 0 460 {}
N 0 460 400 460 {}
N 400 460 800 460 {}
N 800 460 1760 460 {}
N 0 270 0 460 {}
N 400 390 400 460 {}
N 800 270 800 460 {}
N 1760 270 1760 460 {}
N -160 700 0 700 {}
N 0 700 400 700 {}
N 0 700 0 770 {}
N 400 700 400 770 {}
N -160 1260 0 1260 {}
N 0 1260 400 1260 {}
N 0 1190 0 1260 {}
N 400 1070 400 1260 {}
C {lab_wire.sym} 0 195 1 0 {name=l1 sig_type=std_logic lab=x1}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=o}
C {lab_pin.sym} -40 240 0 0 {name=l3 sig_type=std_logic lab=o}
C {lab_wire.sym} 400 75 1 0 {name=l4 sig_type=std_logic lab=head}
C {lab_wire.sym} 400 195 1 0 {name=l5 sig_type=std_logic lab=ya}
C {lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 360 240 0 0 {name=l7 sig_type=std_logic lab=sw}
C {lab_pin.sym} 360 360 0 0 {name=l8 sig_type=std_logic lab=ck}
C {lab_wire.sym} 200 60 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_wire.sym} 800 75 1 0 {name=l10 sig_type=std_logic lab=za}
C {lab_pin.sym} 760 0 0 0 {name=l11 sig_type=std_logic lab=ck}
C {lab_wire.sym} 600 300 0 0 {name=l12 sig_type=std_logic lab=n2a}
C {lab_wire.sym} 1360 75 1 0 {name=l13 sig_type=std_logic lab=headm}
C {lab_wire.sym} 1360 315 1 0 {name=l14 sig_type=std_logic lab=ym}
C {lab_pin.sym} 1360 -60 0 1 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 0 0 0 {name=l16 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1320 120 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1320 360 0 0 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1360 440 0 1 {name=l19 sig_type=std_logic lab=n2a}
C {lab_wire.sym} 1760 75 1 0 {name=l20 sig_type=std_logic lab=zm}
C {lab_pin.sym} 1720 120 0 0 {name=l21 sig_type=std_logic lab=ck}
C {lab_wire.sym} 1560 180 0 0 {name=l22 sig_type=std_logic lab=n2m}
C {lab_wire.sym} 0 995 1 0 {name=l23 sig_type=std_logic lab=ys}
C {lab_wire.sym} 0 1115 1 0 {name=l24 sig_type=std_logic lab=zs}
C {lab_pin.sym} -40 800 0 0 {name=l25 sig_type=std_logic lab=ck}
C {lab_pin.sym} -40 1160 0 0 {name=l26 sig_type=std_logic lab=ck}
C {lab_wire.sym} 400 995 1 0 {name=l27 sig_type=std_logic lab=ws}
C {lab_pin.sym} 360 920 0 0 {name=l28 sig_type=std_logic lab=ck}
C {lab_wire.sym} 200 860 0 0 {name=l29 sig_type=std_logic lab=n2s}
C {lab_pin.sym} 560 860 0 1 {name=l30 sig_type=std_logic lab=sw}
C {lab_pin.sym} 0 0 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 120 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 240 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 0 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 120 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 240 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 360 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 120 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 240 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 0 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 120 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 240 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 360 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 0 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 120 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 240 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 800 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 920 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 1040 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 1160 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 800 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 920 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1040 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 700 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 1260 0 0 {name=l56 sig_type=std_logic lab=vss}
