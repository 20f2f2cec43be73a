v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
fujor_bias.sch    beta-multiplier bias with start-up and vmid
--------------------------------------------------------} -420 -460 0 0 0.3 0.3 {}
C {ipin.sym} -380 560 0 0 {name=p1 lab=en}
C {iopin.sym} 1080 80 0 0 {name=p2 lab=ibias_cp}
C {iopin.sym} 1520 80 0 0 {name=p3 lab=ibias_ring}
C {opin.sym} 3080 120 0 0 {name=p4 lab=vmid}
C {iopin.sym} 3520 120 0 0 {name=p7 lab=ibias_trim}
C {iopin.sym} 3960 120 0 0 {name=p8 lab=ibias_window}
C {iopin.sym} -420 -200 0 1 {name=p5 lab=vdd}
C {iopin.sym} -420 480 0 1 {name=p6 lab=vss}
T {Beta multiplier} -20 -320 0 0 0.3 0.3 {}
C {pfet.sym} 0 -100 0 1 {name=Nmirror_copy_stack model=pmos_slvt l=20n nfin=32}
C {pfet.sym} 0 0 0 1 {name=Nmirror_copy model=pmos_slvt l=20n nfin=32}
C {pfet.sym} 200 0 0 0 {name=Nmirror_diode model=pmos_slvt l=20n nfin=16}
C {nfet.sym} 0 160 0 1 {name=Ncore_diode model=nmos_rvt l=20n nfin=24}
C {nfet.sym} 200 160 0 0 {name=Ncore_degen model=nmos_slvt l=20n nfin=16}
C {nfet.sym} 200 260 0 0 {name=Ncore_degen_stack model=nmos_slvt l=20n nfin=16}
C {res.sym} 220 380 0 0 {name=Rcore value="\{1.5k*rscale\}"}
C {res.sym} 640 220 0 0 {name=Rtrim value="\{30k*rscale\}"}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 160 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l6 sig_type=std_logic lab=vss}
T {32 slvt fins: upper half of
the Nmirror_copy stack} -360 -130 0 0 0.2 0.2 {}
T {32 slvt fins, two in series:
the stack holds its current
as vdd moves} -360 -30 0 0 0.2 0.2 {}
T {24 rvt fins: low current density} -360 190 0 0 0.2 0.2 {}
T {16 slvt fins: as the stacked pair of 32,
four cells wide to halve the current noise} 280 -20 0 0 0.2 0.2 {}
T {16 slvt fins, two in series:
threshold step over Rcore,
little change with vdd} 280 120 0 0 0.2 0.2 {}
T {16 slvt fins: lower half of
the Ncore_degen stack} 280 245 0 0 0.2 0.2 {}
T {1.5k: sets the core current
together with Rtrim} 320 370 0 0 0.2 0.2 {}
T {30k: current from vdd into
Rcore cancels the rise of the
core current with vdd} 740 195 0 0 0.2 0.2 {}
C {lab_wire.sym} -20 -50 0 0 {name=l7 sig_type=std_logic lab=mirror_source}
C {lab_wire.sym} 100 0 0 0 {name=l8 sig_type=std_logic lab=pgate}
C {lab_wire.sym} 120 160 0 0 {name=l9 sig_type=std_logic lab=ngate}
C {lab_wire.sym} 220 210 0 1 {name=l10 sig_type=std_logic lab=core_source}
C {lab_wire.sym} 520 320 0 0 {name=l11 sig_type=std_logic lab=tail}
T {Current outputs} 980 -320 0 0 0.3 0.3 {}
C {nfet.sym} 1000 160 0 0 {name=Ncopy_pump model=nmos_rvt l=20n nfin=17}
C {nfet.sym} 1000 260 0 0 {name=Ncopy_pump_stack model=nmos_rvt l=20n nfin=17}
C {lab_pin.sym} 1020 160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 260 0 1 {name=l13 sig_type=std_logic lab=vss}
T {17 rvt fins, two in series:
10 uA to the pump,
high output resistance} 1070 120 0 0 0.2 0.2 {}
T {17 rvt fins: lower half of
the Ncopy_pump stack} 1070 245 0 0 0.2 0.2 {}
C {lab_wire.sym} 1020 210 0 1 {name=l14 sig_type=std_logic lab=pump_source}
C {lab_pin.sym} 960 160 0 0 {name=l15 sig_type=std_logic lab=ngate}
C {nfet.sym} 1440 160 0 0 {name=Ncopy_ring model=nmos_rvt l=20n nfin=23}
C {nfet.sym} 1440 260 0 0 {name=Ncopy_ring_stack model=nmos_rvt l=20n nfin=23}
C {lab_pin.sym} 1460 160 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 260 0 1 {name=l17 sig_type=std_logic lab=vss}
T {23 rvt fins, two in series:
about 13.2 uA to the ring, which
the trim's 19.0 uA at mid-code
brings to 32.2 uA} 1510 120 0 0 0.2 0.2 {}
T {23 rvt fins: lower half of
the Ncopy_ring stack} 1510 245 0 0 0.2 0.2 {}
C {lab_wire.sym} 1460 210 0 1 {name=l18 sig_type=std_logic lab=ring_source}
C {lab_pin.sym} 1400 160 0 0 {name=l19 sig_type=std_logic lab=ngate}
T {Start-up} 1840 -320 0 0 0.3 0.3 {}
C {pfet.sym} 1860 60 0 0 {name=Nkick_p model=pmos_rvt l=20n nfin=1}
C {nfet.sym} 1860 160 0 0 {name=Nkick_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1880 60 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 160 0 1 {name=l21 sig_type=std_logic lab=vss}
T {1 rvt fin: weak pull-up} 1940 45 0 0 0.2 0.2 {}
T {4 lvt fins: wins once ngate
is up, and keeps kick low
at 125 C and high vdd} 1940 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 110 0 0 {name=l22 sig_type=std_logic lab=ngate}
C {pfet.sym} 2260 60 0 0 {name=Nshutdown model=pmos_rvt l=20n nfin=2}
C {nfet.sym} 2260 220 0 0 {name=Nstart_pull model=nmos_rvt l=20n nfin=8}
C {nfet.sym} 2260 310 0 0 {name=Nstart_enable model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2280 60 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 220 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 310 0 1 {name=l25 sig_type=std_logic lab=vss}
T {2 rvt fins: holds pgate
at vdd while off} 2360 45 0 0 0.2 0.2 {}
T {8 rvt fins: start-up
pull on pgate} 2360 205 0 0 0.2 0.2 {}
T {8 rvt fins: start-up
only while en} 2360 295 0 0 0.2 0.2 {}
C {lab_wire.sym} 2020 110 0 0 {name=l26 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2220 60 0 0 {name=l27 sig_type=std_logic lab=en}
C {lab_pin.sym} 2320 140 0 1 {name=l28 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2220 310 0 0 {name=l29 sig_type=std_logic lab=en}
T {vmid reference} 2660 -320 0 0 0.3 0.3 {}
C {pfet.sym} 2700 -40 0 0 {name=Nvmid_copy_stack model=pmos_slvt l=20n nfin=8}
C {pfet.sym} 2700 60 0 0 {name=Nvmid_copy model=pmos_slvt l=20n nfin=8}
C {res.sym} 2720 220 0 0 {name=Rvmid value="\{43k*rscale\}"}
C {lab_pin.sym} 2720 -40 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 60 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {8 slvt fins: upper half of
the Nvmid_copy stack} 2800 -60 0 0 0.2 0.2 {}
T {8 slvt fins each, in series:
a copy of the core current,
off while en is low} 2800 45 0 0 0.2 0.2 {}
T {43k: vmid near 0.325 V,
flat with vdd} 2820 205 0 0 0.2 0.2 {}
C {lab_wire.sym} 2720 10 0 1 {name=l32 sig_type=std_logic lab=vmid_source}
C {lab_pin.sym} 2640 10 0 0 {name=l33 sig_type=std_logic lab=pgate}
N -20 -200 -20 -130 {}
N 220 -200 220 -30 {}
N 640 -200 640 190 {}
N -20 -70 -20 -50 {}
N -20 -50 -20 -30 {}
N 20 -100 100 -100 {}
N 100 -100 100 0 {}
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
N 120 160 140 160 {}
N 140 160 180 160 {}
N 140 160 140 260 {}
N 140 260 180 260 {}
N 220 190 220 210 {}
N 220 210 220 230 {}
N 220 290 220 320 {}
N 220 320 220 350 {}
N 640 250 640 320 {}
N 520 320 640 320 {}
N 220 320 520 320 {}
N -20 190 -20 480 {}
N 220 410 220 480 {}
N 1020 80 1020 130 {}
N 1020 80 1080 80 {}
N 1020 190 1020 210 {}
N 1020 210 1020 230 {}
N 960 160 980 160 {}
N 960 160 960 260 {}
N 960 260 980 260 {}
N 1020 290 1020 480 {}
N 1460 80 1460 130 {}
N 1460 80 1520 80 {}
N 1460 190 1460 210 {}
N 1460 210 1460 230 {}
N 1400 160 1420 160 {}
N 1400 160 1400 260 {}
N 1400 260 1420 260 {}
N 1460 290 1460 480 {}
N 1880 -200 1880 30 {}
N 1880 190 1880 480 {}
N 1820 60 1840 60 {}
N 1820 60 1820 110 {}
N 1820 110 1820 160 {}
N 1820 160 1840 160 {}
N 1800 110 1820 110 {}
N 1880 90 1880 110 {}
N 1880 110 1880 130 {}
N 1880 110 2020 110 {}
N 2020 110 2200 110 {}
N 2200 110 2200 220 {}
N 2200 220 2240 220 {}
N 2280 -200 2280 30 {}
N 2220 60 2240 60 {}
N 2280 90 2280 140 {}
N 2280 140 2280 190 {}
N 2280 140 2320 140 {}
N 2280 250 2280 280 {}
N 2220 310 2240 310 {}
N 2280 340 2280 480 {}
N 2720 -200 2720 -70 {}
N 2720 -10 2720 10 {}
N 2720 10 2720 30 {}
N 2660 -40 2680 -40 {}
N 2660 -40 2660 10 {}
N 2660 10 2660 60 {}
N 2660 60 2680 60 {}
N 2640 10 2660 10 {}
N 2720 90 2720 120 {}
N 2720 120 2720 190 {}
N 2720 120 3080 120 {}
N 2720 250 2720 480 {}
N -420 -200 -20 -200 {}
N -20 -200 220 -200 {}
N 220 -200 640 -200 {}
N 640 -200 1880 -200 {}
N 1880 -200 2280 -200 {}
N 2280 -200 2720 -200 {}
N -420 480 -20 480 {}
N -20 480 220 480 {}
N 220 480 1020 480 {}
N 1020 480 1460 480 {}
N 1460 480 1880 480 {}
N 1880 480 2280 480 {}
N 2280 480 2720 480 {}
T {trim reference} 3260 -320 0 0 0.3 0.3 {}
C {pfet.sym} 3300 -40 0 0 {name=Ntrim_copy_stack model=pmos_slvt l=20n nfin=5}
C {pfet.sym} 3300 60 0 0 {name=Ntrim_copy model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 3320 -40 0 1 {name=l_trim_b1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 60 0 1 {name=l_trim_b2 sig_type=std_logic lab=vdd}
T {5 slvt fins: upper half of
the Ntrim_copy stack} 3400 -60 0 0 0.2 0.2 {}
T {5 slvt fins each, in series:
about 4.75 uA to the trim DAC,
off while en is low} 3400 45 0 0 0.2 0.2 {}
C {lab_wire.sym} 3320 10 0 1 {name=l_trim_s sig_type=std_logic lab=trim_source}
C {lab_pin.sym} 3240 10 0 0 {name=l_trim_g sig_type=std_logic lab=pgate}
N 3320 -200 3320 -70 {}
N 3320 -10 3320 10 {}
N 3320 10 3320 30 {}
N 3260 -40 3280 -40 {}
N 3260 -40 3260 10 {}
N 3260 10 3260 60 {}
N 3260 60 3280 60 {}
N 3240 10 3260 10 {}
N 3320 90 3320 120 {}
T {window reference} 3700 -320 0 0 0.3 0.3 {}
C {pfet.sym} 3740 -40 0 0 {name=Nwindow_copy_stack model=pmos_slvt l=20n nfin=4}
C {pfet.sym} 3740 60 0 0 {name=Nwindow_copy model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 3760 -40 0 1 {name=l_window_b1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3760 60 0 1 {name=l_window_b2 sig_type=std_logic lab=vdd}
T {4 slvt fins: upper half of
the Nwindow_copy stack} 3840 -60 0 0 0.2 0.2 {}
T {4 slvt fins each, in series:
about 3.8 uA to the window
detector, off while en is low} 3840 45 0 0 0.2 0.2 {}
C {lab_wire.sym} 3760 10 0 1 {name=l_window_s sig_type=std_logic lab=window_source}
C {lab_pin.sym} 3680 10 0 0 {name=l_window_g sig_type=std_logic lab=pgate}
N 3760 -200 3760 -70 {}
N 3760 -10 3760 10 {}
N 3760 10 3760 30 {}
N 3700 -40 3720 -40 {}
N 3700 -40 3700 10 {}
N 3700 10 3700 60 {}
N 3700 60 3720 60 {}
N 3680 10 3700 10 {}
N 3760 90 3760 120 {}
N 3320 120 3520 120 {}
N 3760 120 3960 120 {}
N 2720 -200 3320 -200 {}
N 3320 -200 3760 -200 {}
