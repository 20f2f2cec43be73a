v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
fujor_pump.sch    current-steering charge pump
--------------------------------------------------------} -160 -620 0 0 0.3 0.3 {}
C {ipin.sym} 220 -90 0 0 {name=p1 lab=up}
C {ipin.sym} 660 -90 0 1 {name=p2 lab=upb}
C {ipin.sym} 660 90 0 1 {name=p3 lab=dn}
C {ipin.sym} 220 90 0 0 {name=p4 lab=dnb}
C {ipin.sym} 0 650 0 0 {name=p5 lab=hold}
C {ipin.sym} 580 790 0 0 {name=p6 lab=vmid}
C {iopin.sym} -80 -80 0 1 {name=p7 lab=ibias}
C {iopin.sym} 720 0 0 0 {name=p8 lab=vcp}
C {iopin.sym} -160 -380 0 1 {name=p9 lab=vdd}
C {iopin.sym} -160 380 0 1 {name=p10 lab=vss}
T {bias mirror} -60 -480 0 0 0.4 0.4 {}
T {up source, steering and down sink} 200 -480 0 0 0.4 0.4 {}
T {replica} 860 -480 0 0 0.4 0.4 {}
T {matching amplifier} 1280 -480 0 0 0.4 0.4 {}
T {idle buffer} 1920 -480 0 0 0.4 0.4 {}
T {hold} -40 480 0 0 0.4 0.4 {}
C {res.sym} 0 -280 0 0 {name=Rmirror value="\{7k*rscale\}"}
T {70 mV at 10 uA} 100 -286 0 0 0.2 0.2 {}
C {pfet.sym} -20 -190 0 0 {name=Nmirror_diode model=pmos_rvt l=20n nfin=300}
T {300 fins: quarter of Nup_source} 50 -196 0 0 0.2 0.2 {}
C {res.sym} 1440 -280 0 0 {name=Ramp_tail value="\{28k*rscale\}"}
T {sixteenth of Nup_source} 1540 -286 0 0 0.2 0.2 {}
C {pfet.sym} 1420 -190 0 0 {name=Namp_tail model=pmos_rvt l=20n nfin=75}
T {75 fins: 2.5 uA amplifier tail} 1490 -196 0 0 0.2 0.2 {}
C {res.sym} 440 -280 0 0 {name=Rup value="\{1.75k*rscale\}"}
T {degeneration for matching} 540 -286 0 0 0.2 0.2 {}
C {pfet.sym} 420 -190 0 0 {name=Nup_source model=pmos_rvt l=20n nfin=1200}
T {1200 fins: area for matching} 490 -196 0 0 0.2 0.2 {}
C {res.sym} 920 -280 0 0 {name=Rup_replica value="\{1.75k*rscale\}"}
T {as Rup} 1020 -286 0 0 0.2 0.2 {}
C {pfet.sym} 900 -190 0 0 {name=Nup_replica model=pmos_rvt l=20n nfin=1200}
T {1200 fins: replica of Nup_source} 970 -196 0 0 0.2 0.2 {}
C {res.sym} 440 290 0 0 {name=Rdown value="\{1.75k*rscale\}"}
T {degeneration for matching} 540 284 0 0 0.2 0.2 {}
C {nfet.sym} 420 190 0 0 {name=Ndown_sink model=nmos_lvt l=20n nfin=1200}
T {1200 fins: lvt keeps vbn low} 490 184 0 0 0.2 0.2 {}
C {res.sym} 920 290 0 0 {name=Rdown_replica value="\{1.75k*rscale\}"}
T {as Rdown} 1020 284 0 0 0.2 0.2 {}
C {nfet.sym} 900 190 0 0 {name=Ndown_replica model=nmos_lvt l=20n nfin=1200}
T {1200 fins: replica of Ndown_sink} 970 184 0 0 0.2 0.2 {}
C {pfet.sym} 560 -90 0 1 {name=Nup_switch model=pmos_slvt l=20n nfin=16}
T {16 fins: conducts at vcp 0.2 V} 590 -78 0 0 0.2 0.2 {}
C {pfet.sym} 320 -90 0 0 {name=Nup_dump model=pmos_slvt l=20n nfin=16}
T {16 fins: as Nup_switch} 160 -78 0 0 0.2 0.2 {}
C {nfet.sym} 560 90 0 1 {name=Ndown_switch model=nmos_slvt l=20n nfin=16}
T {16 fins: conducts at vcp 0.45 V} 590 102 0 0 0.2 0.2 {}
C {nfet.sym} 320 90 0 0 {name=Ndown_dump model=nmos_slvt l=20n nfin=16}
T {16 fins: as Ndown_switch} 140 102 0 0 0.2 0.2 {}
C {pfet.sym} 900 -90 0 0 {name=Nreplica_up_switch model=pmos_slvt l=20n nfin=16}
T {16 fins: copies the Nup_switch drop} 970 -96 0 0 0.2 0.2 {}
C {nfet.sym} 900 90 0 0 {name=Nreplica_down_switch model=nmos_slvt l=20n nfin=16}
T {16 fins: copies the Ndown_switch drop} 970 84 0 0 0.2 0.2 {}
C {pfet.sym} 1320 -90 0 0 {name=Namp_rep model=pmos_lvt l=20n nfin=120}
T {120 fins: low offset} 1180 -78 0 0 0.2 0.2 {}
C {pfet.sym} 1560 -90 0 1 {name=Namp_vcp model=pmos_lvt l=20n nfin=120}
T {120 fins: low offset} 1590 -78 0 0 0.2 0.2 {}
C {nfet.sym} 1360 90 0 1 {name=Namp_load_diode model=nmos_rvt l=20n nfin=40}
T {40 fins: low offset} 1180 125 0 0 0.2 0.2 {}
C {nfet.sym} 1520 90 0 0 {name=Namp_load model=nmos_rvt l=20n nfin=40}
T {40 fins: low offset} 1550 125 0 0 0.2 0.2 {}
C {capa.sym} 1680 90 0 0 {name=Cpole value="\{1p*cscale\}"}
T {dominant pole of the replica loop} 1695 114 0 0 0.2 0.2 {}
C {res.sym} 2080 290 0 0 {name=Rbuffer_tail value="\{7k*rscale\}"}
T {as Rmirror} 2180 284 0 0 0.2 0.2 {}
C {nfet.sym} 2060 190 0 0 {name=Nbuffer_tail model=nmos_lvt l=20n nfin=300}
T {300 fins: 10 uA tail} 2130 184 0 0 0.2 0.2 {}
C {nfet.sym} 1960 90 0 0 {name=Nbuffer_feedback model=nmos_slvt l=20n nfin=40}
T {40 fins: input down to 0.2 V} 1790 125 0 0 0.2 0.2 {}
C {nfet.sym} 2200 90 0 1 {name=Nbuffer_input model=nmos_slvt l=20n nfin=40}
T {40 fins: as Nbuffer_feedback} 2230 102 0 0 0.2 0.2 {}
C {pfet.sym} 2000 -190 0 1 {name=Nbuffer_load_diode model=pmos_rvt l=20n nfin=8}
T {8 fins: load} 1850 -165 0 0 0.2 0.2 {}
C {pfet.sym} 2160 -190 0 0 {name=Nbuffer_load model=pmos_rvt l=20n nfin=8}
T {8 fins: load} 2230 -196 0 0 0.2 0.2 {}
C {pfet.sym} 2400 -190 0 0 {name=Nbuffer_output model=pmos_rvt l=20n nfin=320}
T {320 fins: sources up to 250 uA in hold} 2470 -196 0 0 0.2 0.2 {}
C {res.sym} 2420 290 0 0 {name=Rbuffer_sink value="\{0.78k*rscale\}"}
T {Rdown scaled by 1200/2700} 2520 284 0 0 0.2 0.2 {}
C {nfet.sym} 2400 190 0 0 {name=Nbuffer_sink model=nmos_lvt l=20n nfin=2700}
T {2700 fins: sinks 2.25 Icp} 2470 184 0 0 0.2 0.2 {}
C {capa.sym} 2300 -40 3 0 {name=Cmiller value="\{50f*cscale\}"}
T {Miller compensation} 2250 -10 0 0 0.2 0.2 {}
C {nfet.sym} 340 720 0 0 {name=Nhold_vcp model=nmos_slvt l=20n nfin=2}
T {2 fins: buffer follows vcp} 410 714 0 0 0.2 0.2 {}
C {nfet.sym} 640 720 0 0 {name=Nhold_vmid model=nmos_slvt l=20n nfin=2}
T {2 fins: buffer follows vmid} 710 714 0 0 0.2 0.2 {}
C {nfet.sym} 980 720 0 0 {name=Nhold_switch model=nmos_slvt l=20n nfin=2400}
T {2400 fins: under 1 mV at 150 uA} 1050 714 0 0 0.2 0.2 {}
C {pfet.sym} 80 580 0 0 {name=Nhold_inv_p model=pmos_rvt l=20n nfin=2}
T {2 fins: hold inverter} 150 574 0 0 0.2 0.2 {}
C {nfet.sym} 80 720 0 0 {name=Nhold_inv_n model=nmos_rvt l=20n nfin=2}
T {2 fins: hold inverter} 150 714 0 0 0.2 0.2 {}
N 0 -250 0 -220 {}
N 0 -160 0 -120 {}
N -40 -190 -40 -120 {}
N -40 -120 0 -120 {}
N 0 -120 0 -80 {}
N -80 -80 0 -80 {}
N 1440 -250 1440 -220 {}
N 440 -250 440 -220 {}
N 920 -250 920 -220 {}
N 440 220 440 260 {}
N 920 220 920 260 {}
N 440 -160 440 -120 {}
N 340 -120 440 -120 {}
N 440 -120 540 -120 {}
N 340 -60 340 0 {}
N 340 0 340 60 {}
N 200 0 340 0 {}
N 540 -60 540 0 {}
N 540 0 540 60 {}
N 540 0 720 0 {}
N 340 120 440 120 {}
N 440 120 540 120 {}
N 440 120 440 160 {}
N 220 -90 300 -90 {}
N 580 -90 660 -90 {}
N 220 90 300 90 {}
N 580 90 660 90 {}
N 920 -160 920 -120 {}
N 920 -60 920 0 {}
N 920 0 920 60 {}
N 920 0 1080 0 {}
N 920 120 920 160 {}
N 1440 -160 1440 -120 {}
N 1340 -120 1440 -120 {}
N 1440 -120 1540 -120 {}
N 1340 -60 1340 0 {}
N 1340 0 1340 60 {}
N 1340 0 1440 0 {}
N 1440 0 1440 90 {}
N 1380 90 1440 90 {}
N 1440 90 1500 90 {}
N 1540 -60 1540 0 {}
N 1540 0 1540 60 {}
N 1540 0 1680 0 {}
N 1680 0 1680 60 {}
N 1680 0 1760 0 {}
N 2080 220 2080 260 {}
N 2420 220 2420 260 {}
N 1980 120 2080 120 {}
N 2080 120 2180 120 {}
N 2080 120 2080 160 {}
N 2020 -190 2080 -190 {}
N 2080 -190 2140 -190 {}
N 1980 -160 1980 -130 {}
N 1980 -130 1980 60 {}
N 1980 -130 2080 -130 {}
N 2080 -190 2080 -130 {}
N 2180 -160 2180 -130 {}
N 2180 -130 2180 -40 {}
N 2180 -40 2180 60 {}
N 2180 -130 2380 -130 {}
N 2380 -190 2380 -130 {}
N 2180 -40 2270 -40 {}
N 2420 -160 2420 -40 {}
N 2420 -40 2420 0 {}
N 2420 0 2420 160 {}
N 2330 -40 2420 -40 {}
N 2420 0 2580 0 {}
N 60 580 60 650 {}
N 60 650 60 720 {}
N 0 650 60 650 {}
N 100 610 100 650 {}
N 100 650 100 690 {}
N 100 650 320 650 {}
N 320 650 320 720 {}
N 100 520 100 550 {}
N 100 750 100 780 {}
N 360 620 360 690 {}
N 360 620 660 620 {}
N 660 620 660 690 {}
N 660 620 760 620 {}
N 360 750 360 790 {}
N 300 790 360 790 {}
N 660 750 660 790 {}
N 580 790 660 790 {}
N 1000 640 1000 690 {}
N 1000 640 1060 640 {}
N 1000 750 1000 800 {}
N 1000 800 1060 800 {}
N -160 -380 0 -380 {}
N 0 -380 440 -380 {}
N 440 -380 920 -380 {}
N 920 -380 1440 -380 {}
N 1440 -380 1980 -380 {}
N 1980 -380 2180 -380 {}
N 2180 -380 2420 -380 {}
N 0 -380 0 -310 {}
N 1440 -380 1440 -310 {}
N 440 -380 440 -310 {}
N 920 -380 920 -310 {}
N 1980 -380 1980 -220 {}
N 2180 -380 2180 -220 {}
N 2420 -380 2420 -220 {}
N -160 380 440 380 {}
N 440 380 920 380 {}
N 920 380 1340 380 {}
N 1340 380 1540 380 {}
N 1540 380 1680 380 {}
N 1680 380 2080 380 {}
N 2080 380 2420 380 {}
N 440 320 440 380 {}
N 920 320 920 380 {}
N 1340 120 1340 380 {}
N 1540 120 1540 380 {}
N 1680 120 1680 380 {}
N 2080 320 2080 380 {}
N 2420 320 2420 380 {}
C {lab_wire.sym} 0 -235 1 0 {name=l1 sig_type=std_logic lab=spd}
C {lab_pin.sym} 0 -190 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1440 -235 1 0 {name=l3 sig_type=std_logic lab=spt}
C {lab_pin.sym} 1400 -190 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1440 -190 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 440 -235 1 0 {name=l6 sig_type=std_logic lab=spm}
C {lab_pin.sym} 400 -190 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 -190 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 920 -235 1 0 {name=l9 sig_type=std_logic lab=spr}
C {lab_pin.sym} 880 -190 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 -190 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 440 240 1 0 {name=l12 sig_type=std_logic lab=snm}
C {lab_pin.sym} 400 190 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 190 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 920 240 1 0 {name=l15 sig_type=std_logic lab=snr}
C {lab_pin.sym} 880 190 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 190 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} 440 -140 1 0 {name=l18 sig_type=std_logic lab=sp}
C {lab_pin.sym} 200 0 0 0 {name=l19 sig_type=std_logic lab=idle}
C {lab_wire.sym} 440 140 1 0 {name=l20 sig_type=std_logic lab=sn}
C {lab_pin.sym} 340 -90 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -90 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 90 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 90 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_wire.sym} 920 -140 1 0 {name=l25 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1080 0 0 1 {name=l26 sig_type=std_logic lab=rep}
C {lab_wire.sym} 920 140 1 0 {name=l27 sig_type=std_logic lab=rn}
C {lab_pin.sym} 880 -90 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 90 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -90 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 90 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1440 -140 1 0 {name=l32 sig_type=std_logic lab=tm}
C {lab_wire.sym} 1390 0 0 0 {name=l33 sig_type=std_logic lab=md}
C {lab_pin.sym} 1760 0 0 1 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 -90 0 0 {name=l35 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1580 -90 0 1 {name=l36 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1340 -90 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -90 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 90 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 90 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2080 240 1 0 {name=l41 sig_type=std_logic lab=stb}
C {lab_pin.sym} 2040 190 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2080 190 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2420 240 1 0 {name=l44 sig_type=std_logic lab=sob}
C {lab_wire.sym} 2080 140 1 0 {name=l45 sig_type=std_logic lab=tb}
C {lab_wire.sym} 2030 -130 0 0 {name=l46 sig_type=std_logic lab=od}
C {lab_wire.sym} 2230 -130 0 0 {name=l47 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2580 0 0 1 {name=l48 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1940 90 0 0 {name=l49 sig_type=std_logic lab=idle}
C {lab_pin.sym} 2220 90 0 1 {name=l50 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2380 190 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1980 90 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 90 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -190 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -190 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -190 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 190 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_wire.sym} 200 650 0 0 {name=l58 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 100 520 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 780 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 620 0 1 {name=l61 sig_type=std_logic lab=inp}
C {lab_pin.sym} 300 790 0 0 {name=l62 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 720 0 0 {name=l63 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1060 640 0 1 {name=l64 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1060 800 0 1 {name=l65 sig_type=std_logic lab=idle}
C {lab_pin.sym} 960 720 0 0 {name=l66 sig_type=std_logic lab=hold}
C {lab_pin.sym} 360 720 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 720 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 720 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 580 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 720 0 1 {name=l71 sig_type=std_logic lab=vss}
T {hold drive} 1300 480 0 0 0.4 0.4 {}
C {res.sym} 1360 560 0 0 {name=Rhold_bias value="\{7k*rscale\}"}
T {as Rmirror} 1460 554 0 0 0.2 0.2 {}
C {pfet.sym} 1340 640 0 0 {name=Nhold_bias_source model=pmos_rvt l=20n nfin=300}
T {300 fins: copy of Nmirror_diode, 10 uA} 1410 634 0 0 0.2 0.2 {}
C {pfet.sym} 1340 740 0 0 {name=Nhold_bias_enable model=pmos_slvt l=20n nfin=4}
T {4 fins: bias only in hold} 1410 734 0 0 0.2 0.2 {}
C {nfet.sym} 1540 840 0 0 {name=Nhold_bias_diode model=nmos_lvt l=20n nfin=2}
T {2 fins: 5 uA a fin, as Nhold_sink} 1610 834 0 0 0.2 0.2 {}
C {res.sym} 1560 930 0 0 {name=Rhold_diode value="\{5k*rscale\}"}
T {50 mV at 10 uA} 1660 924 0 0 0.2 0.2 {}
C {nfet.sym} 1840 840 0 0 {name=Nhold_bias_off model=nmos_rvt l=20n nfin=2}
T {2 fins: sink off out of hold} 1910 834 0 0 0.2 0.2 {}
C {nfet.sym} 2140 840 0 0 {name=Nhold_sink model=nmos_lvt l=20n nfin=180}
T {180 fins: 90 diodes, 2.7 times (vdd - vmid)/R1 at ff} 2210 834 0 0 0.2 0.2 {}
C {res.sym} 2160 930 0 0 {name=Rhold_sink value="\{55.6*rscale\}"}
T {Rhold_diode over 90} 2260 924 0 0 0.2 0.2 {}
C {pfet.sym} 1840 640 0 0 {name=Nhold_output model=pmos_rvt l=20n nfin=1280}
T {1280 fins: sources the sink and C1, error under 2.5 mV} 1910 634 0 0 0.2 0.2 {}
C {nfet.sym} 2440 640 0 0 {name=Nhold_gate_n model=nmos_slvt l=20n nfin=4}
T {4 fins: ob to Nhold_output in hold} 2510 634 0 0 0.2 0.2 {}
C {pfet.sym} 2440 740 0 0 {name=Nhold_gate_p model=pmos_slvt l=20n nfin=4}
T {4 fins: as Nhold_gate_n} 2510 734 0 0 0.2 0.2 {}
C {pfet.sym} 2440 540 0 0 {name=Nhold_gate_off model=pmos_slvt l=20n nfin=2}
T {2 fins: Nhold_output off out of hold} 2510 534 0 0 0.2 0.2 {}
C {nfet.sym} 2440 840 0 0 {name=Nhold_replica model=nmos_lvt l=20n nfin=2}
T {2 fins: replica as a diode, vbn kept in hold} 2510 834 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 530 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 590 0 1 {name=l73 sig_type=std_logic lab=shb}
C {lab_pin.sym} 1360 610 0 1 {name=l74 sig_type=std_logic lab=shb}
C {lab_pin.sym} 1320 640 0 0 {name=l75 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1360 640 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 670 0 1 {name=l77 sig_type=std_logic lab=hbd}
C {lab_pin.sym} 1360 710 0 1 {name=l78 sig_type=std_logic lab=hbd}
C {lab_pin.sym} 1320 740 0 0 {name=l79 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1360 740 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 770 0 1 {name=l81 sig_type=std_logic lab=vbh}
C {lab_pin.sym} 1560 810 0 1 {name=l82 sig_type=std_logic lab=vbh}
C {lab_pin.sym} 1520 840 0 0 {name=l83 sig_type=std_logic lab=vbh}
C {lab_pin.sym} 1560 840 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 870 0 1 {name=l85 sig_type=std_logic lab=shd}
C {lab_pin.sym} 1560 900 0 1 {name=l86 sig_type=std_logic lab=shd}
C {lab_pin.sym} 1560 960 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 810 0 1 {name=l88 sig_type=std_logic lab=vbh}
C {lab_pin.sym} 1820 840 0 0 {name=l89 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1860 840 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 870 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 810 0 1 {name=l92 sig_type=std_logic lab=idle}
C {lab_pin.sym} 2120 840 0 0 {name=l93 sig_type=std_logic lab=vbh}
C {lab_pin.sym} 2160 840 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 870 0 1 {name=l95 sig_type=std_logic lab=shs}
C {lab_pin.sym} 2160 900 0 1 {name=l96 sig_type=std_logic lab=shs}
C {lab_pin.sym} 2160 960 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 610 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 640 0 0 {name=l99 sig_type=std_logic lab=og}
C {lab_pin.sym} 1860 640 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 670 0 1 {name=l101 sig_type=std_logic lab=idle}
C {lab_pin.sym} 2460 610 0 1 {name=l102 sig_type=std_logic lab=og}
C {lab_pin.sym} 2420 640 0 0 {name=l103 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2460 640 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 670 0 1 {name=l105 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2460 710 0 1 {name=l106 sig_type=std_logic lab=og}
C {lab_pin.sym} 2420 740 0 0 {name=l107 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2460 740 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 770 0 1 {name=l109 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2460 510 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 540 0 0 {name=l111 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2460 540 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 570 0 1 {name=l113 sig_type=std_logic lab=og}
C {lab_pin.sym} 2460 810 0 1 {name=l114 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2420 840 0 0 {name=l115 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2460 840 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 870 0 1 {name=l117 sig_type=std_logic lab=vbn}
