v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error_amp: typed out by draw.py from sizing.json; edit draw.py, not this file} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
N -400 -300 -340 -300 {lab=VIN}
C {devices/lab_pin.sym} -340 -300 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
N -400 -260 -340 -260 {lab=VSS}
C {devices/lab_pin.sym} -340 -260 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=REF}
N -400 -220 -340 -220 {lab=REF}
C {devices/lab_pin.sym} -340 -220 0 1 {name=l3 sig_type=std_logic lab=REF}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=FB}
N -400 -180 -340 -180 {lab=FB}
C {devices/lab_pin.sym} -340 -180 0 1 {name=l4 sig_type=std_logic lab=FB}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=IB1}
N -400 -140 -340 -140 {lab=IB1}
C {devices/lab_pin.sym} -340 -140 0 1 {name=l5 sig_type=std_logic lab=IB1}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=IB2}
N -400 -100 -340 -100 {lab=IB2}
C {devices/lab_pin.sym} -340 -100 0 1 {name=l6 sig_type=std_logic lab=IB2}
C {devices/opin.sym} -400 -60 0 0 {name=p7 lab=GATE}
N -400 -60 -340 -60 {lab=GATE}
C {devices/lab_pin.sym} -340 -60 0 1 {name=l7 sig_type=std_logic lab=GATE}
T {FIRST STAGE} -40 -120 0 0 0.4 0.4 {}
N 20 -30 20 -50 {lab=S1}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l8 sig_type=std_logic lab=S1}
N -20 0 -40 0 {lab=REF}
C {devices/lab_pin.sym} -40 0 0 0 {name=l9 sig_type=std_logic lab=REF}
N 20 30 20 50 {lab=TAIL}
C {devices/lab_pin.sym} 20 50 0 1 {name=l10 sig_type=std_logic lab=TAIL}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1 model=nfet_g5v0d10v5 W=12.5 L=5 nf=1 mult=8 spiceprefix=X}
N 240 -30 240 -50 {lab=S2}
C {devices/lab_pin.sym} 240 -50 0 1 {name=l12 sig_type=std_logic lab=S2}
N 200 0 180 0 {lab=FB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l13 sig_type=std_logic lab=FB}
N 240 30 240 50 {lab=TAIL}
C {devices/lab_pin.sym} 240 50 0 1 {name=l14 sig_type=std_logic lab=TAIL}
N 240 0 260 0 {lab=VSS}
C {devices/lab_pin.sym} 260 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 0 0 0 {name=MN2 model=nfet_g5v0d10v5 W=12.5 L=5 nf=1 mult=8 spiceprefix=X}
N 460 -30 460 -50 {lab=D1}
C {devices/lab_pin.sym} 460 -50 0 1 {name=l16 sig_type=std_logic lab=D1}
N 420 0 400 0 {lab=IB2}
C {devices/lab_pin.sym} 400 0 0 0 {name=l17 sig_type=std_logic lab=IB2}
N 460 30 460 50 {lab=S1}
C {devices/lab_pin.sym} 460 50 0 1 {name=l18 sig_type=std_logic lab=S1}
N 460 0 480 0 {lab=VSS}
C {devices/lab_pin.sym} 480 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 0 0 0 {name=MN3 model=nfet_g5v0d10v5 W=5 L=1 nf=1 mult=1 spiceprefix=X}
N 680 -30 680 -50 {lab=N1}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l20 sig_type=std_logic lab=N1}
N 640 0 620 0 {lab=IB2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l21 sig_type=std_logic lab=IB2}
N 680 30 680 50 {lab=S2}
C {devices/lab_pin.sym} 680 50 0 1 {name=l22 sig_type=std_logic lab=S2}
N 680 0 700 0 {lab=VSS}
C {devices/lab_pin.sym} 700 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 0 0 0 {name=MN4 model=nfet_g5v0d10v5 W=5 L=1 nf=1 mult=1 spiceprefix=X}
N 900 30 900 50 {lab=D1}
C {devices/lab_pin.sym} 900 50 0 1 {name=l24 sig_type=std_logic lab=D1}
N 860 0 840 0 {lab=D1}
C {devices/lab_pin.sym} 840 0 0 0 {name=l25 sig_type=std_logic lab=D1}
N 900 -30 900 -50 {lab=VIN}
C {devices/lab_pin.sym} 900 -50 0 1 {name=l26 sig_type=std_logic lab=VIN}
N 900 0 920 0 {lab=VIN}
C {devices/lab_pin.sym} 920 0 0 1 {name=l27 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 0 0 0 {name=MP1 model=pfet_g5v0d10v5 W=4 L=5 nf=1 mult=2 spiceprefix=X}
N 1120 30 1120 50 {lab=N1}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l28 sig_type=std_logic lab=N1}
N 1080 0 1060 0 {lab=D1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l29 sig_type=std_logic lab=D1}
N 1120 -30 1120 -50 {lab=VIN}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l30 sig_type=std_logic lab=VIN}
N 1120 0 1140 0 {lab=VIN}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l31 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 0 0 0 {name=MP2 model=pfet_g5v0d10v5 W=4 L=5 nf=1 mult=2 spiceprefix=X}
T {BIAS} -40 80 0 0 0.4 0.4 {}
N 20 170 20 150 {lab=IB1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l32 sig_type=std_logic lab=IB1}
N -20 200 -40 200 {lab=IB1}
C {devices/lab_pin.sym} -40 200 0 0 {name=l33 sig_type=std_logic lab=IB1}
N 20 230 20 250 {lab=VSS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 20 200 40 200 {lab=VSS}
C {devices/lab_pin.sym} 40 200 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MN6 model=nfet_g5v0d10v5 W=10 L=4 nf=1 mult=1 spiceprefix=X}
N 240 170 240 150 {lab=TAIL}
C {devices/lab_pin.sym} 240 150 0 1 {name=l36 sig_type=std_logic lab=TAIL}
N 200 200 180 200 {lab=IB1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l37 sig_type=std_logic lab=IB1}
N 240 230 240 250 {lab=VSS}
C {devices/lab_pin.sym} 240 250 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 240 200 260 200 {lab=VSS}
C {devices/lab_pin.sym} 260 200 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 200 0 0 {name=MN5 model=nfet_g5v0d10v5 W=10 L=4 nf=1 mult=3 spiceprefix=X}
N 460 170 460 150 {lab=IB2}
C {devices/lab_pin.sym} 460 150 0 1 {name=l40 sig_type=std_logic lab=IB2}
N 420 200 400 200 {lab=IB2}
C {devices/lab_pin.sym} 400 200 0 0 {name=l41 sig_type=std_logic lab=IB2}
N 460 230 460 250 {lab=TAIL}
C {devices/lab_pin.sym} 460 250 0 1 {name=l42 sig_type=std_logic lab=TAIL}
N 460 200 480 200 {lab=VSS}
C {devices/lab_pin.sym} 480 200 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 200 0 0 {name=MN7 model=nfet_g5v0d10v5 W=1 L=2 nf=1 mult=1 spiceprefix=X}
T {SECOND STAGE, CLAMP AND COMPENSATION} -40 280 0 0 0.4 0.4 {}
N 20 430 20 450 {lab=GATE}
C {devices/lab_pin.sym} 20 450 0 1 {name=l44 sig_type=std_logic lab=GATE}
N -20 400 -40 400 {lab=N1}
C {devices/lab_pin.sym} -40 400 0 0 {name=l45 sig_type=std_logic lab=N1}
N 20 370 20 350 {lab=VIN}
C {devices/lab_pin.sym} 20 350 0 1 {name=l46 sig_type=std_logic lab=VIN}
N 20 400 40 400 {lab=VIN}
C {devices/lab_pin.sym} 40 400 0 1 {name=l47 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MP3 model=pfet_g5v0d10v5 W=2.5 L=0.5 nf=1 mult=2 spiceprefix=X}
N 240 370 240 350 {lab=GATE}
C {devices/lab_pin.sym} 240 350 0 1 {name=l48 sig_type=std_logic lab=GATE}
N 200 400 180 400 {lab=IB1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l49 sig_type=std_logic lab=IB1}
N 240 430 240 450 {lab=VSS}
C {devices/lab_pin.sym} 240 450 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 240 400 260 400 {lab=VSS}
C {devices/lab_pin.sym} 260 400 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 400 0 0 {name=MN8 model=nfet_g5v0d10v5 W=10 L=4 nf=1 mult=6 spiceprefix=X}
N 460 430 460 450 {lab=N1}
C {devices/lab_pin.sym} 460 450 0 1 {name=l52 sig_type=std_logic lab=N1}
N 420 400 400 400 {lab=N1}
C {devices/lab_pin.sym} 400 400 0 0 {name=l53 sig_type=std_logic lab=N1}
N 460 370 460 350 {lab=VIN}
C {devices/lab_pin.sym} 460 350 0 1 {name=l54 sig_type=std_logic lab=VIN}
N 460 400 480 400 {lab=VIN}
C {devices/lab_pin.sym} 480 400 0 1 {name=l55 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 400 0 0 {name=MCL model=pfet_g5v0d10v5 W=0.42 L=14 nf=1 mult=1 spiceprefix=X}
N 660 430 660 450 {lab=NZ}
C {devices/lab_pin.sym} 660 450 0 1 {name=l56 sig_type=std_logic lab=NZ}
N 660 370 660 350 {lab=N1}
C {devices/lab_pin.sym} 660 350 0 1 {name=l57 sig_type=std_logic lab=N1}
N 640 400 620 400 {lab=VSS}
C {devices/lab_pin.sym} 620 400 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 660 400 0 0 {name=RZ model=res_xhigh_po_0p35 L=176.28 mult=1 spiceprefix=X}
N 880 370 880 350 {lab=NZ}
C {devices/lab_pin.sym} 880 350 0 1 {name=l59 sig_type=std_logic lab=NZ}
N 880 430 880 450 {lab=GATE}
C {devices/lab_pin.sym} 880 450 0 1 {name=l60 sig_type=std_logic lab=GATE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 400 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=66 spiceprefix=X}
