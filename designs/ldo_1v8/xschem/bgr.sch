v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BANDGAP REFERENCE (bgr)} -200 -200 0 0 0.8 0.8 {}
T {Core branches 10 uA each, Q2:Q1 = 48:1, Q5:Q4 = 48:1, R1 = 20.02 kOhm, R2 = 47.56 kOhm, VREF = 1.223 V (sizing.json)} -200 -130 0 0 0.4 0.4 {}
T {A1 WITH ITS LOAD, TAIL AND BIAS} 40 -60 0 0 0.5 0.5 {}
T {CORE: MIRROR COPIES, PNP LEVELS, R1} 760 -60 0 0 0.5 0.5 {}
T {VREF: R2 AND Q3} 1560 -60 0 0 0.5 0.5 {}
T {BIAS OUTPUTS} 2260 -60 0 0 0.5 0.5 {}
T {START-UP} 2720 -60 0 0 0.5 0.5 {}
T {A1OUT drives PG in the tile} -200 80 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 1240 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -80 30 2 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=19 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 60 120 0 0 {name=MPB model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=1 body=VIN spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 100 440 0 1 {name=MB model=nfet_g5v0d10v5 W=10 L=4 nf=1 mult=1 body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 80 240 0 0 {name=l1 sig_type=std_logic lab=NB}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 380 120 0 1 {name=ML1 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=2 body=VIN spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 540 120 0 0 {name=ML2 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=2 body=VIN spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 340 300 0 0 {name=MA1 model=nfet_g5v0d10v5 W=25 L=10 nf=1 mult=8 body=VSS spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 580 300 0 1 {name=MA2 model=nfet_g5v0d10v5 W=25 L=10 nf=1 mult=8 body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 360 230 0 0 {name=l2 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 300 300 0 0 {name=l3 sig_type=std_logic lab=TOPB}
C {devices/lab_pin.sym} 620 300 0 1 {name=l4 sig_type=std_logic lab=TOPA}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 440 440 0 0 {name=MT model=nfet_g5v0d10v5 W=10 L=4 nf=1 mult=4 body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 460 380 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 800 120 0 0 {name=MPQ1 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=4 body=VIN spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1000 120 0 0 {name=MPQ4 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=4 body=VIN spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1200 120 0 0 {name=MPR1 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=4 body=VIN spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1400 120 0 0 {name=MPQ5 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=4 body=VIN spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 840 1010 0 1 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1000 1150 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1240 1010 0 1 {name=Q2 model=pnp_05v5_W3p40L3p40 m=48 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1400 1150 0 0 {name=Q5 model=pnp_05v5_W3p40L3p40 m=48 spiceprefix=X}
C {devices/lab_pin.sym} 820 240 0 1 {name=l6 sig_type=std_logic lab=TOPA}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l7 sig_type=std_logic lab=E4}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l8 sig_type=std_logic lab=E5}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1220 220 0 0 {name=R1A_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1280 220 0 1 {name=R1A_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1220 320 0 0 {name=R1B_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1280 320 0 1 {name=R1B_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1220 420 0 0 {name=R1C_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1280 420 0 1 {name=R1C_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1220 520 0 0 {name=R1D_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1280 520 0 1 {name=R1D_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1220 620 0 0 {name=R1E_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1280 620 0 1 {name=R1E_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1220 720 0 0 {name=R1F_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1280 720 0 1 {name=R1F_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1220 820 0 0 {name=R1G_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1280 820 0 1 {name=R1G_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1220 920 0 0 {name=R1H_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1280 920 0 1 {name=R1H_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 920 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l10 sig_type=std_logic lab=R1_1}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l11 sig_type=std_logic lab=R1_2}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l12 sig_type=std_logic lab=R1_3}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l13 sig_type=std_logic lab=R1_4}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l14 sig_type=std_logic lab=R1_5}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l15 sig_type=std_logic lab=R1_6}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l16 sig_type=std_logic lab=R1_7}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l17 sig_type=std_logic lab=TOPB}
C {devices/lab_pin.sym} 1180 920 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l19 sig_type=std_logic lab=E2}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1600 120 0 0 {name=MPR2 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=4 body=VIN spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1620 220 0 0 {name=R2A_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1680 220 0 1 {name=R2A_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1620 320 0 0 {name=R2B_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1680 320 0 1 {name=R2B_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1620 420 0 0 {name=R2C_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1680 420 0 1 {name=R2C_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1620 520 0 0 {name=R2D_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1680 520 0 1 {name=R2D_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1620 620 0 0 {name=R2E_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1680 620 0 1 {name=R2E_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1620 720 0 0 {name=R2F_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1680 720 0 1 {name=R2F_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1620 820 0 0 {name=R2G_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1680 820 0 1 {name=R2G_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 820 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l21 sig_type=std_logic lab=R2_1}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l22 sig_type=std_logic lab=R2_2}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l23 sig_type=std_logic lab=R2_3}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l24 sig_type=std_logic lab=R2_4}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l25 sig_type=std_logic lab=R2_5}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l26 sig_type=std_logic lab=R2_6}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1820 820 2 1 {name=R2H_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1880 820 2 0 {name=R2H_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1820 720 2 1 {name=R2I_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1880 720 2 0 {name=R2I_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1820 620 2 1 {name=R2J_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1880 620 2 0 {name=R2J_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1820 520 2 1 {name=R2K_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1880 520 2 0 {name=R2K_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1820 420 2 1 {name=R2L_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1880 420 2 0 {name=R2L_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1820 320 2 1 {name=R2M_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1880 320 2 0 {name=R2M_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 320 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l28 sig_type=std_logic lab=R2_8}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l29 sig_type=std_logic lab=R2_9}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l30 sig_type=std_logic lab=R2_10}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l31 sig_type=std_logic lab=R2_11}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l32 sig_type=std_logic lab=R2_12}
C {devices/lab_wire.sym} 1760 850 0 0 {name=l33 sig_type=std_logic lab=R2_7}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2020 320 0 0 {name=R2N_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2080 320 0 1 {name=R2N_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2020 420 0 0 {name=R2O_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2080 420 0 1 {name=R2O_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2020 520 0 0 {name=R2P_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2080 520 0 1 {name=R2P_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2020 620 0 0 {name=R2Q_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2080 620 0 1 {name=R2Q_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2020 720 0 0 {name=R2R_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2080 720 0 1 {name=R2R_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2020 820 0 0 {name=R2S_1 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2080 820 0 1 {name=R2S_2 model=res_xhigh_po_5p73 L=14.11 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 820 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l35 sig_type=std_logic lab=R2_14}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l36 sig_type=std_logic lab=R2_15}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l37 sig_type=std_logic lab=R2_16}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l38 sig_type=std_logic lab=R2_17}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l39 sig_type=std_logic lab=R2_18}
C {devices/lab_wire.sym} 1960 290 0 0 {name=l40 sig_type=std_logic lab=R2_13}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 2000 1150 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 960 0 1 {name=l42 sig_type=std_logic lab=E3}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2320 120 0 0 {name=MPIB1 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=1 body=VIN spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2480 120 0 0 {name=MPIB2 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=1 body=VIN spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2940 120 0 0 {name=RSUA model=res_xhigh_po_0p35 L=338.97 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2940 220 0 0 {name=RSUB model=res_xhigh_po_0p35 L=338.97 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2940 320 0 0 {name=RSUC model=res_xhigh_po_0p35 L=338.97 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2940 420 0 0 {name=RSUD model=res_xhigh_po_0p35 L=338.97 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2940 170 0 1 {name=l43 sig_type=std_logic lab=RSU_1}
C {devices/lab_pin.sym} 2940 270 0 1 {name=l44 sig_type=std_logic lab=RSU_2}
C {devices/lab_pin.sym} 2940 370 0 1 {name=l45 sig_type=std_logic lab=RSU_3}
C {devices/lab_pin.sym} 2900 420 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2780 560 0 1 {name=MS2 model=nfet_g5v0d10v5 W=2 L=1 nf=1 mult=1 body=VSS spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2960 660 0 1 {name=MS1 model=nfet_g5v0d10v5 W=10 L=4 nf=1 mult=1 body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 2940 510 0 1 {name=l47 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 3000 660 0 1 {name=l48 sig_type=std_logic lab=NB}
C {devices/opin.sym} 2120 170 0 0 {name=p3 lab=VREF}
C {devices/opin.sym} 2340 220 0 0 {name=p4 lab=IB1}
C {devices/opin.sym} 2500 220 0 0 {name=p5 lab=IB2}
C {devices/opin.sym} 680 210 0 0 {name=p6 lab=A1OUT}
C {devices/ipin.sym} -200 60 0 0 {name=p7 lab=PG}
N -200 0 -80 0 {lab=VIN}
N -80 0 80 0 {lab=VIN}
N 80 0 360 0 {lab=VIN}
N 360 0 560 0 {lab=VIN}
N 560 0 820 0 {lab=VIN}
N 820 0 1020 0 {lab=VIN}
N 1020 0 1220 0 {lab=VIN}
N 1220 0 1420 0 {lab=VIN}
N 1420 0 1620 0 {lab=VIN}
N 1620 0 2340 0 {lab=VIN}
N 2340 0 2500 0 {lab=VIN}
N 2500 0 2940 0 {lab=VIN}
N 2940 0 3020 0 {lab=VIN}
N -200 1240 80 1240 {lab=VSS}
N 80 1240 460 1240 {lab=VSS}
N 460 1240 820 1240 {lab=VSS}
N 820 1240 980 1240 {lab=VSS}
N 980 1240 1020 1240 {lab=VSS}
N 1020 1240 1220 1240 {lab=VSS}
N 1220 1240 1380 1240 {lab=VSS}
N 1380 1240 1420 1240 {lab=VSS}
N 1420 1240 1980 1240 {lab=VSS}
N 1980 1240 2020 1240 {lab=VSS}
N 2020 1240 2760 1240 {lab=VSS}
N 2760 1240 2940 1240 {lab=VSS}
N 2940 1240 3020 1240 {lab=VSS}
N -200 60 -80 60 {lab=PG}
N -80 60 20 60 {lab=PG}
N 20 60 760 60 {lab=PG}
N 760 60 960 60 {lab=PG}
N 960 60 1160 60 {lab=PG}
N 1160 60 1360 60 {lab=PG}
N 1360 60 1560 60 {lab=PG}
N 1560 60 2280 60 {lab=PG}
N 2280 60 2440 60 {lab=PG}
N 2440 60 2760 60 {lab=PG}
N 20 120 40 120 {lab=PG}
N 20 60 20 120 {lab=PG}
N 80 0 80 90 {lab=VIN}
N 80 150 80 240 {lab=NB}
N 80 240 80 390 {lab=NB}
N 80 390 80 410 {lab=NB}
N 360 0 360 90 {lab=VIN}
N 560 0 560 90 {lab=VIN}
N 400 120 420 120 {lab=D1}
N 420 120 520 120 {lab=D1}
N 420 120 420 190 {lab=D1}
N 360 190 420 190 {lab=D1}
N 360 150 360 190 {lab=D1}
N 360 190 360 230 {lab=D1}
N 360 230 360 270 {lab=D1}
N 560 150 560 210 {lab=A1OUT}
N 560 210 560 270 {lab=A1OUT}
N 560 210 680 210 {lab=A1OUT}
N 300 300 320 300 {lab=TOPB}
N 600 300 620 300 {lab=TOPA}
N 360 330 360 360 {lab=TAIL}
N 360 360 460 360 {lab=TAIL}
N 460 360 560 360 {lab=TAIL}
N 560 330 560 360 {lab=TAIL}
N 460 360 460 380 {lab=TAIL}
N 460 380 460 410 {lab=TAIL}
N 120 440 140 440 {lab=NB}
N 140 440 420 440 {lab=NB}
N 140 390 140 440 {lab=NB}
N 80 390 140 390 {lab=NB}
N 80 470 80 1240 {lab=VSS}
N 460 470 460 1240 {lab=VSS}
N 760 120 780 120 {lab=PG}
N 760 60 760 120 {lab=PG}
N 820 0 820 90 {lab=VIN}
N 960 120 980 120 {lab=PG}
N 960 60 960 120 {lab=PG}
N 1020 0 1020 90 {lab=VIN}
N 1160 120 1180 120 {lab=PG}
N 1160 60 1160 120 {lab=PG}
N 1220 0 1220 90 {lab=VIN}
N 1360 120 1380 120 {lab=PG}
N 1360 60 1360 120 {lab=PG}
N 1420 0 1420 90 {lab=VIN}
N 820 150 820 240 {lab=TOPA}
N 820 240 820 980 {lab=TOPA}
N 1020 150 1020 240 {lab=E4}
N 1020 240 1020 1010 {lab=E4}
N 1020 1010 1020 1120 {lab=E4}
N 860 1010 1020 1010 {lab=E4}
N 1420 150 1420 240 {lab=E5}
N 1420 240 1420 1010 {lab=E5}
N 1420 1010 1420 1120 {lab=E5}
N 1260 1010 1420 1010 {lab=E5}
N 1180 220 1200 220 {lab=VSS}
N 1220 190 1280 190 {lab=TOPB}
N 1220 250 1280 250 {lab=R1_1}
N 1300 220 1320 220 {lab=VSS}
N 1180 320 1200 320 {lab=VSS}
N 1220 290 1280 290 {lab=R1_1}
N 1220 350 1280 350 {lab=R1_2}
N 1300 320 1320 320 {lab=VSS}
N 1180 420 1200 420 {lab=VSS}
N 1220 390 1280 390 {lab=R1_2}
N 1220 450 1280 450 {lab=R1_3}
N 1300 420 1320 420 {lab=VSS}
N 1180 520 1200 520 {lab=VSS}
N 1220 490 1280 490 {lab=R1_3}
N 1220 550 1280 550 {lab=R1_4}
N 1300 520 1320 520 {lab=VSS}
N 1180 620 1200 620 {lab=VSS}
N 1220 590 1280 590 {lab=R1_4}
N 1220 650 1280 650 {lab=R1_5}
N 1300 620 1320 620 {lab=VSS}
N 1180 720 1200 720 {lab=VSS}
N 1220 690 1280 690 {lab=R1_5}
N 1220 750 1280 750 {lab=R1_6}
N 1300 720 1320 720 {lab=VSS}
N 1180 820 1200 820 {lab=VSS}
N 1220 790 1280 790 {lab=R1_6}
N 1220 850 1280 850 {lab=R1_7}
N 1300 820 1320 820 {lab=VSS}
N 1180 920 1200 920 {lab=VSS}
N 1220 890 1280 890 {lab=R1_7}
N 1220 950 1280 950 {lab=E2}
N 1300 920 1320 920 {lab=VSS}
N 1320 220 1320 320 {lab=VSS}
N 1320 320 1320 420 {lab=VSS}
N 1320 420 1320 520 {lab=VSS}
N 1320 520 1320 620 {lab=VSS}
N 1320 620 1320 720 {lab=VSS}
N 1320 720 1320 820 {lab=VSS}
N 1320 820 1320 920 {lab=VSS}
N 1220 250 1220 270 {lab=R1_1}
N 1220 270 1220 290 {lab=R1_1}
N 1220 350 1220 370 {lab=R1_2}
N 1220 370 1220 390 {lab=R1_2}
N 1220 450 1220 470 {lab=R1_3}
N 1220 470 1220 490 {lab=R1_3}
N 1220 550 1220 570 {lab=R1_4}
N 1220 570 1220 590 {lab=R1_4}
N 1220 650 1220 670 {lab=R1_5}
N 1220 670 1220 690 {lab=R1_5}
N 1220 750 1220 770 {lab=R1_6}
N 1220 770 1220 790 {lab=R1_6}
N 1220 850 1220 870 {lab=R1_7}
N 1220 870 1220 890 {lab=R1_7}
N 1180 220 1180 320 {lab=VSS}
N 1180 320 1180 420 {lab=VSS}
N 1180 420 1180 520 {lab=VSS}
N 1180 520 1180 620 {lab=VSS}
N 1180 620 1180 720 {lab=VSS}
N 1180 720 1180 820 {lab=VSS}
N 1180 820 1180 920 {lab=VSS}
N 1220 150 1220 170 {lab=TOPB}
N 1220 170 1220 190 {lab=TOPB}
N 1220 950 1220 960 {lab=E2}
N 1220 960 1220 980 {lab=E2}
N 820 1040 820 1240 {lab=VSS}
N 1220 1040 1220 1240 {lab=VSS}
N 1020 1180 1020 1240 {lab=VSS}
N 980 1150 980 1240 {lab=VSS}
N 1420 1180 1420 1240 {lab=VSS}
N 1380 1150 1380 1240 {lab=VSS}
N 1560 120 1580 120 {lab=PG}
N 1560 60 1560 120 {lab=PG}
N 1620 0 1620 90 {lab=VIN}
N 1580 220 1600 220 {lab=VSS}
N 1620 190 1680 190 {lab=VREF}
N 1620 250 1680 250 {lab=R2_1}
N 1700 220 1720 220 {lab=VSS}
N 1580 320 1600 320 {lab=VSS}
N 1620 290 1680 290 {lab=R2_1}
N 1620 350 1680 350 {lab=R2_2}
N 1700 320 1720 320 {lab=VSS}
N 1580 420 1600 420 {lab=VSS}
N 1620 390 1680 390 {lab=R2_2}
N 1620 450 1680 450 {lab=R2_3}
N 1700 420 1720 420 {lab=VSS}
N 1580 520 1600 520 {lab=VSS}
N 1620 490 1680 490 {lab=R2_3}
N 1620 550 1680 550 {lab=R2_4}
N 1700 520 1720 520 {lab=VSS}
N 1580 620 1600 620 {lab=VSS}
N 1620 590 1680 590 {lab=R2_4}
N 1620 650 1680 650 {lab=R2_5}
N 1700 620 1720 620 {lab=VSS}
N 1580 720 1600 720 {lab=VSS}
N 1620 690 1680 690 {lab=R2_5}
N 1620 750 1680 750 {lab=R2_6}
N 1700 720 1720 720 {lab=VSS}
N 1580 820 1600 820 {lab=VSS}
N 1620 790 1680 790 {lab=R2_6}
N 1620 850 1680 850 {lab=R2_7}
N 1700 820 1720 820 {lab=VSS}
N 1720 220 1720 320 {lab=VSS}
N 1720 320 1720 420 {lab=VSS}
N 1720 420 1720 520 {lab=VSS}
N 1720 520 1720 620 {lab=VSS}
N 1720 620 1720 720 {lab=VSS}
N 1720 720 1720 820 {lab=VSS}
N 1620 250 1620 270 {lab=R2_1}
N 1620 270 1620 290 {lab=R2_1}
N 1620 350 1620 370 {lab=R2_2}
N 1620 370 1620 390 {lab=R2_2}
N 1620 450 1620 470 {lab=R2_3}
N 1620 470 1620 490 {lab=R2_3}
N 1620 550 1620 570 {lab=R2_4}
N 1620 570 1620 590 {lab=R2_4}
N 1620 650 1620 670 {lab=R2_5}
N 1620 670 1620 690 {lab=R2_5}
N 1620 750 1620 770 {lab=R2_6}
N 1620 770 1620 790 {lab=R2_6}
N 1580 220 1580 320 {lab=VSS}
N 1580 320 1580 420 {lab=VSS}
N 1580 420 1580 520 {lab=VSS}
N 1580 520 1580 620 {lab=VSS}
N 1580 620 1580 720 {lab=VSS}
N 1580 720 1580 820 {lab=VSS}
N 1620 150 1620 170 {lab=VREF}
N 1620 170 1620 190 {lab=VREF}
N 1620 170 2120 170 {lab=VREF}
N 1780 820 1800 820 {lab=VSS}
N 1820 850 1880 850 {lab=R2_7}
N 1820 790 1880 790 {lab=R2_8}
N 1900 820 1920 820 {lab=VSS}
N 1780 720 1800 720 {lab=VSS}
N 1820 750 1880 750 {lab=R2_8}
N 1820 690 1880 690 {lab=R2_9}
N 1900 720 1920 720 {lab=VSS}
N 1780 620 1800 620 {lab=VSS}
N 1820 650 1880 650 {lab=R2_9}
N 1820 590 1880 590 {lab=R2_10}
N 1900 620 1920 620 {lab=VSS}
N 1780 520 1800 520 {lab=VSS}
N 1820 550 1880 550 {lab=R2_10}
N 1820 490 1880 490 {lab=R2_11}
N 1900 520 1920 520 {lab=VSS}
N 1780 420 1800 420 {lab=VSS}
N 1820 450 1880 450 {lab=R2_11}
N 1820 390 1880 390 {lab=R2_12}
N 1900 420 1920 420 {lab=VSS}
N 1780 320 1800 320 {lab=VSS}
N 1820 350 1880 350 {lab=R2_12}
N 1820 290 1880 290 {lab=R2_13}
N 1900 320 1920 320 {lab=VSS}
N 1920 320 1920 420 {lab=VSS}
N 1920 420 1920 520 {lab=VSS}
N 1920 520 1920 620 {lab=VSS}
N 1920 620 1920 720 {lab=VSS}
N 1920 720 1920 820 {lab=VSS}
N 1820 750 1820 770 {lab=R2_8}
N 1820 770 1820 790 {lab=R2_8}
N 1820 650 1820 670 {lab=R2_9}
N 1820 670 1820 690 {lab=R2_9}
N 1820 550 1820 570 {lab=R2_10}
N 1820 570 1820 590 {lab=R2_10}
N 1820 450 1820 470 {lab=R2_11}
N 1820 470 1820 490 {lab=R2_11}
N 1820 350 1820 370 {lab=R2_12}
N 1820 370 1820 390 {lab=R2_12}
N 1780 320 1780 420 {lab=VSS}
N 1780 420 1780 520 {lab=VSS}
N 1780 520 1780 620 {lab=VSS}
N 1780 620 1780 720 {lab=VSS}
N 1780 720 1780 820 {lab=VSS}
N 1680 850 1760 850 {lab=R2_7}
N 1760 850 1820 850 {lab=R2_7}
N 1980 320 2000 320 {lab=VSS}
N 2020 290 2080 290 {lab=R2_13}
N 2020 350 2080 350 {lab=R2_14}
N 2100 320 2120 320 {lab=VSS}
N 1980 420 2000 420 {lab=VSS}
N 2020 390 2080 390 {lab=R2_14}
N 2020 450 2080 450 {lab=R2_15}
N 2100 420 2120 420 {lab=VSS}
N 1980 520 2000 520 {lab=VSS}
N 2020 490 2080 490 {lab=R2_15}
N 2020 550 2080 550 {lab=R2_16}
N 2100 520 2120 520 {lab=VSS}
N 1980 620 2000 620 {lab=VSS}
N 2020 590 2080 590 {lab=R2_16}
N 2020 650 2080 650 {lab=R2_17}
N 2100 620 2120 620 {lab=VSS}
N 1980 720 2000 720 {lab=VSS}
N 2020 690 2080 690 {lab=R2_17}
N 2020 750 2080 750 {lab=R2_18}
N 2100 720 2120 720 {lab=VSS}
N 1980 820 2000 820 {lab=VSS}
N 2020 790 2080 790 {lab=R2_18}
N 2020 850 2080 850 {lab=E3}
N 2100 820 2120 820 {lab=VSS}
N 2120 320 2120 420 {lab=VSS}
N 2120 420 2120 520 {lab=VSS}
N 2120 520 2120 620 {lab=VSS}
N 2120 620 2120 720 {lab=VSS}
N 2120 720 2120 820 {lab=VSS}
N 2020 350 2020 370 {lab=R2_14}
N 2020 370 2020 390 {lab=R2_14}
N 2020 450 2020 470 {lab=R2_15}
N 2020 470 2020 490 {lab=R2_15}
N 2020 550 2020 570 {lab=R2_16}
N 2020 570 2020 590 {lab=R2_16}
N 2020 650 2020 670 {lab=R2_17}
N 2020 670 2020 690 {lab=R2_17}
N 2020 750 2020 770 {lab=R2_18}
N 2020 770 2020 790 {lab=R2_18}
N 1980 320 1980 420 {lab=VSS}
N 1980 420 1980 520 {lab=VSS}
N 1980 520 1980 620 {lab=VSS}
N 1980 620 1980 720 {lab=VSS}
N 1980 720 1980 820 {lab=VSS}
N 1880 290 1960 290 {lab=R2_13}
N 1960 290 2020 290 {lab=R2_13}
N 1580 820 1580 880 {lab=VSS}
N 1580 880 1780 880 {lab=VSS}
N 1780 880 1980 880 {lab=VSS}
N 1980 820 1980 880 {lab=VSS}
N 1780 820 1780 880 {lab=VSS}
N 2020 850 2020 960 {lab=E3}
N 2020 960 2020 1120 {lab=E3}
N 2020 1180 2020 1240 {lab=VSS}
N 1980 1150 1980 1240 {lab=VSS}
N 2280 120 2300 120 {lab=PG}
N 2280 60 2280 120 {lab=PG}
N 2340 0 2340 90 {lab=VIN}
N 2340 150 2340 220 {lab=IB1}
N 2440 120 2460 120 {lab=PG}
N 2440 60 2440 120 {lab=PG}
N 2500 0 2500 90 {lab=VIN}
N 2500 150 2500 220 {lab=IB2}
N 2900 120 2920 120 {lab=VSS}
N 2900 220 2920 220 {lab=VSS}
N 2900 320 2920 320 {lab=VSS}
N 2900 420 2920 420 {lab=VSS}
N 2940 150 2940 170 {lab=RSU_1}
N 2940 170 2940 190 {lab=RSU_1}
N 2940 250 2940 270 {lab=RSU_2}
N 2940 270 2940 290 {lab=RSU_2}
N 2940 350 2940 370 {lab=RSU_3}
N 2940 370 2940 390 {lab=RSU_3}
N 2900 120 2900 220 {lab=VSS}
N 2900 220 2900 320 {lab=VSS}
N 2900 320 2900 420 {lab=VSS}
N 2940 0 2940 90 {lab=VIN}
N 2760 60 2760 530 {lab=PG}
N 2940 450 2940 510 {lab=X}
N 2940 510 2940 560 {lab=X}
N 2940 560 2940 630 {lab=X}
N 2800 560 2940 560 {lab=X}
N 2980 660 3000 660 {lab=NB}
N 2940 690 2940 1240 {lab=VSS}
N 2760 590 2760 1240 {lab=VSS}
