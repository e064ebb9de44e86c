v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bgr: typed out by draw.py from sizing.json; edit draw.py, not this file} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
N -400 -300 -340 -300 {lab=VIN}
C {devices/lab_pin.sym} -340 -300 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
N -400 -260 -340 -260 {lab=VSS}
C {devices/lab_pin.sym} -340 -260 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=VREF}
N -400 -220 -340 -220 {lab=VREF}
C {devices/lab_pin.sym} -340 -220 0 1 {name=l3 sig_type=std_logic lab=VREF}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=IB1}
N -400 -180 -340 -180 {lab=IB1}
C {devices/lab_pin.sym} -340 -180 0 1 {name=l4 sig_type=std_logic lab=IB1}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=IB2}
N -400 -140 -340 -140 {lab=IB2}
C {devices/lab_pin.sym} -340 -140 0 1 {name=l5 sig_type=std_logic lab=IB2}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=A1OUT}
N -400 -100 -340 -100 {lab=A1OUT}
C {devices/lab_pin.sym} -340 -100 0 1 {name=l6 sig_type=std_logic lab=A1OUT}
C {devices/ipin.sym} -400 -60 0 0 {name=p7 lab=PG}
N -400 -60 -340 -60 {lab=PG}
C {devices/lab_pin.sym} -340 -60 0 1 {name=l7 sig_type=std_logic lab=PG}
T {MIRROR COPIES} -40 -120 0 0 0.4 0.4 {}
N 20 30 20 50 {lab=TOPA}
C {devices/lab_pin.sym} 20 50 0 1 {name=l8 sig_type=std_logic lab=TOPA}
N -20 0 -40 0 {lab=PG}
C {devices/lab_pin.sym} -40 0 0 0 {name=l9 sig_type=std_logic lab=PG}
N 20 -30 20 -50 {lab=VIN}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l10 sig_type=std_logic lab=VIN}
N 20 0 40 0 {lab=VIN}
C {devices/lab_pin.sym} 40 0 0 1 {name=l11 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPQ1 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=4 spiceprefix=X}
N 240 30 240 50 {lab=E4}
C {devices/lab_pin.sym} 240 50 0 1 {name=l12 sig_type=std_logic lab=E4}
N 200 0 180 0 {lab=PG}
C {devices/lab_pin.sym} 180 0 0 0 {name=l13 sig_type=std_logic lab=PG}
N 240 -30 240 -50 {lab=VIN}
C {devices/lab_pin.sym} 240 -50 0 1 {name=l14 sig_type=std_logic lab=VIN}
N 240 0 260 0 {lab=VIN}
C {devices/lab_pin.sym} 260 0 0 1 {name=l15 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 0 0 0 {name=MPQ4 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=4 spiceprefix=X}
N 460 30 460 50 {lab=TOPB}
C {devices/lab_pin.sym} 460 50 0 1 {name=l16 sig_type=std_logic lab=TOPB}
N 420 0 400 0 {lab=PG}
C {devices/lab_pin.sym} 400 0 0 0 {name=l17 sig_type=std_logic lab=PG}
N 460 -30 460 -50 {lab=VIN}
C {devices/lab_pin.sym} 460 -50 0 1 {name=l18 sig_type=std_logic lab=VIN}
N 460 0 480 0 {lab=VIN}
C {devices/lab_pin.sym} 480 0 0 1 {name=l19 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 0 0 0 {name=MPR1 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=4 spiceprefix=X}
N 680 30 680 50 {lab=E5}
C {devices/lab_pin.sym} 680 50 0 1 {name=l20 sig_type=std_logic lab=E5}
N 640 0 620 0 {lab=PG}
C {devices/lab_pin.sym} 620 0 0 0 {name=l21 sig_type=std_logic lab=PG}
N 680 -30 680 -50 {lab=VIN}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l22 sig_type=std_logic lab=VIN}
N 680 0 700 0 {lab=VIN}
C {devices/lab_pin.sym} 700 0 0 1 {name=l23 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 0 0 0 {name=MPQ5 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=4 spiceprefix=X}
N 900 30 900 50 {lab=VREF}
C {devices/lab_pin.sym} 900 50 0 1 {name=l24 sig_type=std_logic lab=VREF}
N 860 0 840 0 {lab=PG}
C {devices/lab_pin.sym} 840 0 0 0 {name=l25 sig_type=std_logic lab=PG}
N 900 -30 900 -50 {lab=VIN}
C {devices/lab_pin.sym} 900 -50 0 1 {name=l26 sig_type=std_logic lab=VIN}
N 900 0 920 0 {lab=VIN}
C {devices/lab_pin.sym} 920 0 0 1 {name=l27 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 0 0 0 {name=MPR2 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=4 spiceprefix=X}
N 1120 30 1120 50 {lab=NB}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l28 sig_type=std_logic lab=NB}
N 1080 0 1060 0 {lab=PG}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l29 sig_type=std_logic lab=PG}
N 1120 -30 1120 -50 {lab=VIN}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l30 sig_type=std_logic lab=VIN}
N 1120 0 1140 0 {lab=VIN}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l31 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 0 0 0 {name=MPB model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=1 spiceprefix=X}
N 1340 30 1340 50 {lab=IB1}
C {devices/lab_pin.sym} 1340 50 0 1 {name=l32 sig_type=std_logic lab=IB1}
N 1300 0 1280 0 {lab=PG}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l33 sig_type=std_logic lab=PG}
N 1340 -30 1340 -50 {lab=VIN}
C {devices/lab_pin.sym} 1340 -50 0 1 {name=l34 sig_type=std_logic lab=VIN}
N 1340 0 1360 0 {lab=VIN}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l35 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 0 0 0 {name=MPIB1 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=1 spiceprefix=X}
N 1560 30 1560 50 {lab=IB2}
C {devices/lab_pin.sym} 1560 50 0 1 {name=l36 sig_type=std_logic lab=IB2}
N 1520 0 1500 0 {lab=PG}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l37 sig_type=std_logic lab=PG}
N 1560 -30 1560 -50 {lab=VIN}
C {devices/lab_pin.sym} 1560 -50 0 1 {name=l38 sig_type=std_logic lab=VIN}
N 1560 0 1580 0 {lab=VIN}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l39 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 0 0 0 {name=MPIB2 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=1 spiceprefix=X}
T {STACKED DIODES AND Q3} -40 80 0 0 0.4 0.4 {}
N 20 230 20 250 {lab=VSS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l40 sig_type=std_logic lab=VSS}
N -20 200 -40 200 {lab=E4}
C {devices/lab_pin.sym} -40 200 0 0 {name=l41 sig_type=std_logic lab=E4}
N 20 170 20 150 {lab=TOPA}
C {devices/lab_pin.sym} 20 150 0 1 {name=l42 sig_type=std_logic lab=TOPA}
C {sky130_fd_pr/pnp_05v5.sym} 0 200 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 240 230 240 250 {lab=VSS}
C {devices/lab_pin.sym} 240 250 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 200 200 180 200 {lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
N 240 170 240 150 {lab=E4}
C {devices/lab_pin.sym} 240 150 0 1 {name=l45 sig_type=std_logic lab=E4}
C {sky130_fd_pr/pnp_05v5.sym} 220 200 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 460 230 460 250 {lab=VSS}
C {devices/lab_pin.sym} 460 250 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 420 200 400 200 {lab=E5}
C {devices/lab_pin.sym} 400 200 0 0 {name=l47 sig_type=std_logic lab=E5}
N 460 170 460 150 {lab=E2}
C {devices/lab_pin.sym} 460 150 0 1 {name=l48 sig_type=std_logic lab=E2}
C {sky130_fd_pr/pnp_05v5.sym} 440 200 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=48 spiceprefix=X}
N 680 230 680 250 {lab=VSS}
C {devices/lab_pin.sym} 680 250 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 640 200 620 200 {lab=VSS}
C {devices/lab_pin.sym} 620 200 0 0 {name=l50 sig_type=std_logic lab=VSS}
N 680 170 680 150 {lab=E5}
C {devices/lab_pin.sym} 680 150 0 1 {name=l51 sig_type=std_logic lab=E5}
C {sky130_fd_pr/pnp_05v5.sym} 660 200 0 0 {name=Q5 model=pnp_05v5_W3p40L3p40 m=48 spiceprefix=X}
N 900 230 900 250 {lab=VSS}
C {devices/lab_pin.sym} 900 250 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 860 200 840 200 {lab=VSS}
C {devices/lab_pin.sym} 840 200 0 0 {name=l53 sig_type=std_logic lab=VSS}
N 900 170 900 150 {lab=E3}
C {devices/lab_pin.sym} 900 150 0 1 {name=l54 sig_type=std_logic lab=E3}
C {sky130_fd_pr/pnp_05v5.sym} 880 200 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {A1, ITS TAIL AND COMPENSATION} -40 280 0 0 0.4 0.4 {}
N 20 370 20 350 {lab=D1}
C {devices/lab_pin.sym} 20 350 0 1 {name=l55 sig_type=std_logic lab=D1}
N -20 400 -40 400 {lab=TOPB}
C {devices/lab_pin.sym} -40 400 0 0 {name=l56 sig_type=std_logic lab=TOPB}
N 20 430 20 450 {lab=TAIL}
C {devices/lab_pin.sym} 20 450 0 1 {name=l57 sig_type=std_logic lab=TAIL}
N 20 400 40 400 {lab=VSS}
C {devices/lab_pin.sym} 40 400 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MA1 model=nfet_g5v0d10v5 W=25 L=10 nf=1 mult=8 spiceprefix=X}
N 240 370 240 350 {lab=A1OUT}
C {devices/lab_pin.sym} 240 350 0 1 {name=l59 sig_type=std_logic lab=A1OUT}
N 200 400 180 400 {lab=TOPA}
C {devices/lab_pin.sym} 180 400 0 0 {name=l60 sig_type=std_logic lab=TOPA}
N 240 430 240 450 {lab=TAIL}
C {devices/lab_pin.sym} 240 450 0 1 {name=l61 sig_type=std_logic lab=TAIL}
N 240 400 260 400 {lab=VSS}
C {devices/lab_pin.sym} 260 400 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 400 0 0 {name=MA2 model=nfet_g5v0d10v5 W=25 L=10 nf=1 mult=8 spiceprefix=X}
N 460 430 460 450 {lab=D1}
C {devices/lab_pin.sym} 460 450 0 1 {name=l63 sig_type=std_logic lab=D1}
N 420 400 400 400 {lab=D1}
C {devices/lab_pin.sym} 400 400 0 0 {name=l64 sig_type=std_logic lab=D1}
N 460 370 460 350 {lab=VIN}
C {devices/lab_pin.sym} 460 350 0 1 {name=l65 sig_type=std_logic lab=VIN}
N 460 400 480 400 {lab=VIN}
C {devices/lab_pin.sym} 480 400 0 1 {name=l66 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 400 0 0 {name=ML1 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=2 spiceprefix=X}
N 680 430 680 450 {lab=A1OUT}
C {devices/lab_pin.sym} 680 450 0 1 {name=l67 sig_type=std_logic lab=A1OUT}
N 640 400 620 400 {lab=D1}
C {devices/lab_pin.sym} 620 400 0 0 {name=l68 sig_type=std_logic lab=D1}
N 680 370 680 350 {lab=VIN}
C {devices/lab_pin.sym} 680 350 0 1 {name=l69 sig_type=std_logic lab=VIN}
N 680 400 700 400 {lab=VIN}
C {devices/lab_pin.sym} 700 400 0 1 {name=l70 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 400 0 0 {name=ML2 model=pfet_g5v0d10v5 W=16 L=20 nf=1 mult=2 spiceprefix=X}
N 900 370 900 350 {lab=TAIL}
C {devices/lab_pin.sym} 900 350 0 1 {name=l71 sig_type=std_logic lab=TAIL}
N 860 400 840 400 {lab=NB}
C {devices/lab_pin.sym} 840 400 0 0 {name=l72 sig_type=std_logic lab=NB}
N 900 430 900 450 {lab=VSS}
C {devices/lab_pin.sym} 900 450 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 900 400 920 400 {lab=VSS}
C {devices/lab_pin.sym} 920 400 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 400 0 0 {name=MT model=nfet_g5v0d10v5 W=10 L=4 nf=1 mult=4 spiceprefix=X}
N 1120 370 1120 350 {lab=NB}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l75 sig_type=std_logic lab=NB}
N 1080 400 1060 400 {lab=NB}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l76 sig_type=std_logic lab=NB}
N 1120 430 1120 450 {lab=VSS}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 1120 400 1140 400 {lab=VSS}
C {devices/lab_pin.sym} 1140 400 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 400 0 0 {name=MB model=nfet_g5v0d10v5 W=10 L=4 nf=1 mult=1 spiceprefix=X}
N 1320 370 1320 350 {lab=PG}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l79 sig_type=std_logic lab=PG}
N 1320 430 1320 450 {lab=VIN}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l80 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 400 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=18 spiceprefix=X}
T {START-UP} -40 480 0 0 0.4 0.4 {}
N 20 570 20 550 {lab=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l81 sig_type=std_logic lab=X}
N -20 600 -40 600 {lab=NB}
C {devices/lab_pin.sym} -40 600 0 0 {name=l82 sig_type=std_logic lab=NB}
N 20 630 20 650 {lab=VSS}
C {devices/lab_pin.sym} 20 650 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 20 600 40 600 {lab=VSS}
C {devices/lab_pin.sym} 40 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MS1 model=nfet_g5v0d10v5 W=10 L=4 nf=1 mult=1 spiceprefix=X}
N 240 570 240 550 {lab=PG}
C {devices/lab_pin.sym} 240 550 0 1 {name=l85 sig_type=std_logic lab=PG}
N 200 600 180 600 {lab=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l86 sig_type=std_logic lab=X}
N 240 630 240 650 {lab=VSS}
C {devices/lab_pin.sym} 240 650 0 1 {name=l87 sig_type=std_logic lab=VSS}
N 240 600 260 600 {lab=VSS}
C {devices/lab_pin.sym} 260 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 600 0 0 {name=MS2 model=nfet_g5v0d10v5 W=2 L=1 nf=1 mult=1 spiceprefix=X}
T {R1, 8 SEGMENTS} -40 680 0 0 0.4 0.4 {}
N 0 830 0 850 {lab=R1_1}
C {devices/lab_pin.sym} 0 850 0 1 {name=l89 sig_type=std_logic lab=R1_1}
N 0 770 0 750 {lab=TOPB}
C {devices/lab_pin.sym} 0 750 0 1 {name=l90 sig_type=std_logic lab=TOPB}
N -20 800 -40 800 {lab=VSS}
C {devices/lab_pin.sym} -40 800 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 800 0 0 {name=R1A model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 220 830 220 850 {lab=R1_2}
C {devices/lab_pin.sym} 220 850 0 1 {name=l92 sig_type=std_logic lab=R1_2}
N 220 770 220 750 {lab=R1_1}
C {devices/lab_pin.sym} 220 750 0 1 {name=l93 sig_type=std_logic lab=R1_1}
N 200 800 180 800 {lab=VSS}
C {devices/lab_pin.sym} 180 800 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 220 800 0 0 {name=R1B model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 440 830 440 850 {lab=R1_3}
C {devices/lab_pin.sym} 440 850 0 1 {name=l95 sig_type=std_logic lab=R1_3}
N 440 770 440 750 {lab=R1_2}
C {devices/lab_pin.sym} 440 750 0 1 {name=l96 sig_type=std_logic lab=R1_2}
N 420 800 400 800 {lab=VSS}
C {devices/lab_pin.sym} 400 800 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 440 800 0 0 {name=R1C model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 660 830 660 850 {lab=R1_4}
C {devices/lab_pin.sym} 660 850 0 1 {name=l98 sig_type=std_logic lab=R1_4}
N 660 770 660 750 {lab=R1_3}
C {devices/lab_pin.sym} 660 750 0 1 {name=l99 sig_type=std_logic lab=R1_3}
N 640 800 620 800 {lab=VSS}
C {devices/lab_pin.sym} 620 800 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 660 800 0 0 {name=R1D model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 880 830 880 850 {lab=R1_5}
C {devices/lab_pin.sym} 880 850 0 1 {name=l101 sig_type=std_logic lab=R1_5}
N 880 770 880 750 {lab=R1_4}
C {devices/lab_pin.sym} 880 750 0 1 {name=l102 sig_type=std_logic lab=R1_4}
N 860 800 840 800 {lab=VSS}
C {devices/lab_pin.sym} 840 800 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 880 800 0 0 {name=R1E model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 1100 830 1100 850 {lab=R1_6}
C {devices/lab_pin.sym} 1100 850 0 1 {name=l104 sig_type=std_logic lab=R1_6}
N 1100 770 1100 750 {lab=R1_5}
C {devices/lab_pin.sym} 1100 750 0 1 {name=l105 sig_type=std_logic lab=R1_5}
N 1080 800 1060 800 {lab=VSS}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1100 800 0 0 {name=R1F model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 1320 830 1320 850 {lab=R1_7}
C {devices/lab_pin.sym} 1320 850 0 1 {name=l107 sig_type=std_logic lab=R1_7}
N 1320 770 1320 750 {lab=R1_6}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l108 sig_type=std_logic lab=R1_6}
N 1300 800 1280 800 {lab=VSS}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1320 800 0 0 {name=R1G model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 1540 830 1540 850 {lab=E2}
C {devices/lab_pin.sym} 1540 850 0 1 {name=l110 sig_type=std_logic lab=E2}
N 1540 770 1540 750 {lab=R1_7}
C {devices/lab_pin.sym} 1540 750 0 1 {name=l111 sig_type=std_logic lab=R1_7}
N 1520 800 1500 800 {lab=VSS}
C {devices/lab_pin.sym} 1500 800 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1540 800 0 0 {name=R1H model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
T {R2, 19 SEGMENTS} -40 880 0 0 0.4 0.4 {}
N 0 1030 0 1050 {lab=R2_1}
C {devices/lab_pin.sym} 0 1050 0 1 {name=l113 sig_type=std_logic lab=R2_1}
N 0 970 0 950 {lab=VREF}
C {devices/lab_pin.sym} 0 950 0 1 {name=l114 sig_type=std_logic lab=VREF}
N -20 1000 -40 1000 {lab=VSS}
C {devices/lab_pin.sym} -40 1000 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 1000 0 0 {name=R2A model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 220 1030 220 1050 {lab=R2_2}
C {devices/lab_pin.sym} 220 1050 0 1 {name=l116 sig_type=std_logic lab=R2_2}
N 220 970 220 950 {lab=R2_1}
C {devices/lab_pin.sym} 220 950 0 1 {name=l117 sig_type=std_logic lab=R2_1}
N 200 1000 180 1000 {lab=VSS}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 220 1000 0 0 {name=R2B model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 440 1030 440 1050 {lab=R2_3}
C {devices/lab_pin.sym} 440 1050 0 1 {name=l119 sig_type=std_logic lab=R2_3}
N 440 970 440 950 {lab=R2_2}
C {devices/lab_pin.sym} 440 950 0 1 {name=l120 sig_type=std_logic lab=R2_2}
N 420 1000 400 1000 {lab=VSS}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 440 1000 0 0 {name=R2C model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 660 1030 660 1050 {lab=R2_4}
C {devices/lab_pin.sym} 660 1050 0 1 {name=l122 sig_type=std_logic lab=R2_4}
N 660 970 660 950 {lab=R2_3}
C {devices/lab_pin.sym} 660 950 0 1 {name=l123 sig_type=std_logic lab=R2_3}
N 640 1000 620 1000 {lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 660 1000 0 0 {name=R2D model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 880 1030 880 1050 {lab=R2_5}
C {devices/lab_pin.sym} 880 1050 0 1 {name=l125 sig_type=std_logic lab=R2_5}
N 880 970 880 950 {lab=R2_4}
C {devices/lab_pin.sym} 880 950 0 1 {name=l126 sig_type=std_logic lab=R2_4}
N 860 1000 840 1000 {lab=VSS}
C {devices/lab_pin.sym} 840 1000 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 880 1000 0 0 {name=R2E model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 1100 1030 1100 1050 {lab=R2_6}
C {devices/lab_pin.sym} 1100 1050 0 1 {name=l128 sig_type=std_logic lab=R2_6}
N 1100 970 1100 950 {lab=R2_5}
C {devices/lab_pin.sym} 1100 950 0 1 {name=l129 sig_type=std_logic lab=R2_5}
N 1080 1000 1060 1000 {lab=VSS}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1100 1000 0 0 {name=R2F model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 1320 1030 1320 1050 {lab=R2_7}
C {devices/lab_pin.sym} 1320 1050 0 1 {name=l131 sig_type=std_logic lab=R2_7}
N 1320 970 1320 950 {lab=R2_6}
C {devices/lab_pin.sym} 1320 950 0 1 {name=l132 sig_type=std_logic lab=R2_6}
N 1300 1000 1280 1000 {lab=VSS}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1320 1000 0 0 {name=R2G model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 1540 1030 1540 1050 {lab=R2_8}
C {devices/lab_pin.sym} 1540 1050 0 1 {name=l134 sig_type=std_logic lab=R2_8}
N 1540 970 1540 950 {lab=R2_7}
C {devices/lab_pin.sym} 1540 950 0 1 {name=l135 sig_type=std_logic lab=R2_7}
N 1520 1000 1500 1000 {lab=VSS}
C {devices/lab_pin.sym} 1500 1000 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1540 1000 0 0 {name=R2H model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 0 1230 0 1250 {lab=R2_9}
C {devices/lab_pin.sym} 0 1250 0 1 {name=l137 sig_type=std_logic lab=R2_9}
N 0 1170 0 1150 {lab=R2_8}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l138 sig_type=std_logic lab=R2_8}
N -20 1200 -40 1200 {lab=VSS}
C {devices/lab_pin.sym} -40 1200 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 1200 0 0 {name=R2I model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 220 1230 220 1250 {lab=R2_10}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l140 sig_type=std_logic lab=R2_10}
N 220 1170 220 1150 {lab=R2_9}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l141 sig_type=std_logic lab=R2_9}
N 200 1200 180 1200 {lab=VSS}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 220 1200 0 0 {name=R2J model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 440 1230 440 1250 {lab=R2_11}
C {devices/lab_pin.sym} 440 1250 0 1 {name=l143 sig_type=std_logic lab=R2_11}
N 440 1170 440 1150 {lab=R2_10}
C {devices/lab_pin.sym} 440 1150 0 1 {name=l144 sig_type=std_logic lab=R2_10}
N 420 1200 400 1200 {lab=VSS}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 440 1200 0 0 {name=R2K model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 660 1230 660 1250 {lab=R2_12}
C {devices/lab_pin.sym} 660 1250 0 1 {name=l146 sig_type=std_logic lab=R2_12}
N 660 1170 660 1150 {lab=R2_11}
C {devices/lab_pin.sym} 660 1150 0 1 {name=l147 sig_type=std_logic lab=R2_11}
N 640 1200 620 1200 {lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 660 1200 0 0 {name=R2L model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 880 1230 880 1250 {lab=R2_13}
C {devices/lab_pin.sym} 880 1250 0 1 {name=l149 sig_type=std_logic lab=R2_13}
N 880 1170 880 1150 {lab=R2_12}
C {devices/lab_pin.sym} 880 1150 0 1 {name=l150 sig_type=std_logic lab=R2_12}
N 860 1200 840 1200 {lab=VSS}
C {devices/lab_pin.sym} 840 1200 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 880 1200 0 0 {name=R2M model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 1100 1230 1100 1250 {lab=R2_14}
C {devices/lab_pin.sym} 1100 1250 0 1 {name=l152 sig_type=std_logic lab=R2_14}
N 1100 1170 1100 1150 {lab=R2_13}
C {devices/lab_pin.sym} 1100 1150 0 1 {name=l153 sig_type=std_logic lab=R2_13}
N 1080 1200 1060 1200 {lab=VSS}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1100 1200 0 0 {name=R2N model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 1320 1230 1320 1250 {lab=R2_15}
C {devices/lab_pin.sym} 1320 1250 0 1 {name=l155 sig_type=std_logic lab=R2_15}
N 1320 1170 1320 1150 {lab=R2_14}
C {devices/lab_pin.sym} 1320 1150 0 1 {name=l156 sig_type=std_logic lab=R2_14}
N 1300 1200 1280 1200 {lab=VSS}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1320 1200 0 0 {name=R2O model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 1540 1230 1540 1250 {lab=R2_16}
C {devices/lab_pin.sym} 1540 1250 0 1 {name=l158 sig_type=std_logic lab=R2_16}
N 1540 1170 1540 1150 {lab=R2_15}
C {devices/lab_pin.sym} 1540 1150 0 1 {name=l159 sig_type=std_logic lab=R2_15}
N 1520 1200 1500 1200 {lab=VSS}
C {devices/lab_pin.sym} 1500 1200 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1540 1200 0 0 {name=R2P model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 0 1430 0 1450 {lab=R2_17}
C {devices/lab_pin.sym} 0 1450 0 1 {name=l161 sig_type=std_logic lab=R2_17}
N 0 1370 0 1350 {lab=R2_16}
C {devices/lab_pin.sym} 0 1350 0 1 {name=l162 sig_type=std_logic lab=R2_16}
N -20 1400 -40 1400 {lab=VSS}
C {devices/lab_pin.sym} -40 1400 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 1400 0 0 {name=R2Q model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 220 1430 220 1450 {lab=R2_18}
C {devices/lab_pin.sym} 220 1450 0 1 {name=l164 sig_type=std_logic lab=R2_18}
N 220 1370 220 1350 {lab=R2_17}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l165 sig_type=std_logic lab=R2_17}
N 200 1400 180 1400 {lab=VSS}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 220 1400 0 0 {name=R2R model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
N 440 1430 440 1450 {lab=E3}
C {devices/lab_pin.sym} 440 1450 0 1 {name=l167 sig_type=std_logic lab=E3}
N 440 1370 440 1350 {lab=R2_18}
C {devices/lab_pin.sym} 440 1350 0 1 {name=l168 sig_type=std_logic lab=R2_18}
N 420 1400 400 1400 {lab=VSS}
C {devices/lab_pin.sym} 400 1400 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 440 1400 0 0 {name=R2S model=res_xhigh_po_5p73 L=7.01 mult=1 spiceprefix=X}
T {RSU, 4 SEGMENTS} -40 1480 0 0 0.4 0.4 {}
N 0 1630 0 1650 {lab=RSU_1}
C {devices/lab_pin.sym} 0 1650 0 1 {name=l170 sig_type=std_logic lab=RSU_1}
N 0 1570 0 1550 {lab=VIN}
C {devices/lab_pin.sym} 0 1550 0 1 {name=l171 sig_type=std_logic lab=VIN}
N -20 1600 -40 1600 {lab=VSS}
C {devices/lab_pin.sym} -40 1600 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1600 0 0 {name=RSUA model=res_xhigh_po_0p35 L=338.97 mult=1 spiceprefix=X}
N 220 1630 220 1650 {lab=RSU_2}
C {devices/lab_pin.sym} 220 1650 0 1 {name=l173 sig_type=std_logic lab=RSU_2}
N 220 1570 220 1550 {lab=RSU_1}
C {devices/lab_pin.sym} 220 1550 0 1 {name=l174 sig_type=std_logic lab=RSU_1}
N 200 1600 180 1600 {lab=VSS}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 220 1600 0 0 {name=RSUB model=res_xhigh_po_0p35 L=338.97 mult=1 spiceprefix=X}
N 440 1630 440 1650 {lab=RSU_3}
C {devices/lab_pin.sym} 440 1650 0 1 {name=l176 sig_type=std_logic lab=RSU_3}
N 440 1570 440 1550 {lab=RSU_2}
C {devices/lab_pin.sym} 440 1550 0 1 {name=l177 sig_type=std_logic lab=RSU_2}
N 420 1600 400 1600 {lab=VSS}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 440 1600 0 0 {name=RSUC model=res_xhigh_po_0p35 L=338.97 mult=1 spiceprefix=X}
N 660 1630 660 1650 {lab=X}
C {devices/lab_pin.sym} 660 1650 0 1 {name=l179 sig_type=std_logic lab=X}
N 660 1570 660 1550 {lab=RSU_3}
C {devices/lab_pin.sym} 660 1550 0 1 {name=l180 sig_type=std_logic lab=RSU_3}
N 640 1600 620 1600 {lab=VSS}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 660 1600 0 0 {name=RSUD model=res_xhigh_po_0p35 L=338.97 mult=1 spiceprefix=X}
