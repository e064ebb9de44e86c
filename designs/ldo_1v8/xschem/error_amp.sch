v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ERROR AMPLIFIER (error_amp)} -360 -680 0 0 0.8 0.8 {}
T {Pair tail 5 uA, second stage 15 uA, gm1 = 45 uS, gm2 = 108 uS, Rz = 1.3 MOhm, Cc = 120 pF, zero at 1.02 kHz (sizing.json)} -360 -610 0 0 0.4 0.4 {}
C {devices/iopin.sym} -360 -480 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -360 200 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -360 -120 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} 460 -120 0 1 {name=p4 lab=FB}
C {devices/ipin.sym} -360 60 0 0 {name=p5 lab=IB1}
C {devices/ipin.sym} -360 -200 0 0 {name=p6 lab=IB2}
C {devices/opin.sym} 920 -200 0 0 {name=p7 lab=GATE}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 20 -400 0 1 {name=MP1 model=pfet_g5v0d10v5 W=4 L=5 nf=1 mult=2 body=VIN spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 340 -400 0 0 {name=MP2 model=pfet_g5v0d10v5 W=4 L=5 nf=1 mult=2 body=VIN spiceprefix=X}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l1 sig_type=std_logic lab=D1}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 20 -260 0 1 {name=MN3 model=nfet_g5v0d10v5 W=5 L=1 nf=1 mult=1 body=VSS spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 340 -260 0 0 {name=MN4 model=nfet_g5v0d10v5 W=5 L=1 nf=1 mult=1 body=VSS spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -20 -120 0 0 {name=MN1 model=nfet_g5v0d10v5 W=12.5 L=5 nf=1 mult=8 body=VSS spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 380 -120 0 1 {name=MN2 model=nfet_g5v0d10v5 W=12.5 L=5 nf=1 mult=8 body=VSS spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 130 -150 0 0 {name=MN7 model=nfet_g5v0d10v5 W=1 L=2 nf=1 mult=1 body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 360 -170 0 0 {name=l3 sig_type=std_logic lab=S2}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -140 120 0 1 {name=MN6 model=nfet_g5v0d10v5 W=10 L=4 nf=1 mult=1 body=VSS spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 190 120 0 0 {name=MN5 model=nfet_g5v0d10v5 W=10 L=4 nf=1 mult=3 body=VSS spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 120 0 0 {name=MN8 model=nfet_g5v0d10v5 W=10 L=4 nf=1 mult=6 body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 210 0 0 1 {name=l4 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 520 -400 0 0 {name=MCL model=pfet_g5v0d10v5 W=0.42 L=14 nf=1 mult=1 body=VIN spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 800 -330 0 0 {name=MP3 model=pfet_g5v0d10v5 W=2.5 L=0.5 nf=1 mult=2 body=VIN spiceprefix=X}
C {devices/lab_wire.sym} 440 -330 0 0 {name=l5 sig_type=std_logic lab=N1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 660 -230 0 0 {name=RZ model=res_xhigh_po_0p35 L=176.28 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -120 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=66 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 -180 0 0 {name=l7 sig_type=std_logic lab=NZ}
N -360 -480 0 -480 {lab=VIN}
N 0 -480 360 -480 {lab=VIN}
N 360 -480 540 -480 {lab=VIN}
N 540 -480 820 -480 {lab=VIN}
N -360 200 -160 200 {lab=VSS}
N -160 200 210 200 {lab=VSS}
N 210 200 820 200 {lab=VSS}
N 40 -400 320 -400 {lab=D1}
N 40 -400 40 -340 {lab=D1}
N 0 -340 40 -340 {lab=D1}
N 0 -370 0 -340 {lab=D1}
N 0 -340 0 -320 {lab=D1}
N 0 -320 0 -290 {lab=D1}
N 360 -370 360 -330 {lab=N1}
N 360 -330 360 -290 {lab=N1}
N 40 -260 150 -260 {lab=IB2}
N 150 -260 320 -260 {lab=IB2}
N 0 -230 0 -170 {lab=S1}
N 0 -170 0 -150 {lab=S1}
N 360 -230 360 -170 {lab=S2}
N 360 -170 360 -150 {lab=S2}
N 150 -260 150 -200 {lab=IB2}
N 150 -200 150 -180 {lab=IB2}
N 110 -200 110 -150 {lab=IB2}
N -360 -200 110 -200 {lab=IB2}
N 110 -200 150 -200 {lab=IB2}
N -360 -120 -40 -120 {lab=REF}
N 400 -120 460 -120 {lab=FB}
N 0 -90 0 -40 {lab=TAIL}
N 0 -40 150 -40 {lab=TAIL}
N 150 -40 210 -40 {lab=TAIL}
N 210 -40 360 -40 {lab=TAIL}
N 360 -90 360 -40 {lab=TAIL}
N 150 -120 150 -40 {lab=TAIL}
N 210 -40 210 0 {lab=TAIL}
N 210 0 210 90 {lab=TAIL}
N -360 60 -160 60 {lab=IB1}
N -160 60 -120 60 {lab=IB1}
N -120 60 170 60 {lab=IB1}
N 170 60 780 60 {lab=IB1}
N 780 60 780 120 {lab=IB1}
N -160 60 -160 90 {lab=IB1}
N -120 60 -120 120 {lab=IB1}
N 170 60 170 120 {lab=IB1}
N -160 150 -160 200 {lab=VSS}
N 210 150 210 200 {lab=VSS}
N 820 150 820 200 {lab=VSS}
N 0 -480 0 -430 {lab=VIN}
N 360 -480 360 -430 {lab=VIN}
N 540 -480 540 -430 {lab=VIN}
N 820 -480 820 -360 {lab=VIN}
N 360 -330 440 -330 {lab=N1}
N 440 -330 500 -330 {lab=N1}
N 500 -330 540 -330 {lab=N1}
N 540 -330 660 -330 {lab=N1}
N 660 -330 780 -330 {lab=N1}
N 500 -400 500 -330 {lab=N1}
N 540 -370 540 -330 {lab=N1}
N 660 -330 660 -260 {lab=N1}
N 620 -230 640 -230 {lab=VSS}
N 660 -200 660 -180 {lab=NZ}
N 660 -180 660 -150 {lab=NZ}
N 820 -300 820 -200 {lab=GATE}
N 820 -200 820 -40 {lab=GATE}
N 820 -40 820 90 {lab=GATE}
N 660 -90 660 -40 {lab=GATE}
N 660 -40 820 -40 {lab=GATE}
N 820 -200 920 -200 {lab=GATE}
