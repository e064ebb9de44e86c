v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_1v8: typed out by draw.py from sizing.json; edit draw.py, not this file} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
N -400 -300 -340 -300 {lab=VIN}
C {devices/lab_pin.sym} -340 -300 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
N -400 -260 -340 -260 {lab=VSS}
C {devices/lab_pin.sym} -340 -260 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=VOUT}
N -400 -220 -340 -220 {lab=VOUT}
C {devices/lab_pin.sym} -340 -220 0 1 {name=l3 sig_type=std_logic lab=VOUT}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=VSENSE}
N -400 -180 -340 -180 {lab=VSENSE}
C {devices/lab_pin.sym} -340 -180 0 1 {name=l4 sig_type=std_logic lab=VSENSE}
T {BLOCKS} -40 -120 0 0 0.4 0.4 {}
N -100 -40 -120 -40 {lab=VIN}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l5 sig_type=std_logic lab=VIN}
N -100 -20 -120 -20 {lab=VSS}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 100 -40 120 -40 {lab=VREF}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l7 sig_type=std_logic lab=VREF}
N 100 -20 120 -20 {lab=IB1}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l8 sig_type=std_logic lab=IB1}
N 100 0 120 0 {lab=IB2}
C {devices/lab_pin.sym} 120 0 0 1 {name=l9 sig_type=std_logic lab=IB2}
N 100 20 120 20 {lab=PG}
C {devices/lab_pin.sym} 120 20 0 1 {name=l10 sig_type=std_logic lab=PG}
N 100 40 120 40 {lab=PG}
C {devices/lab_pin.sym} 120 40 0 1 {name=l11 sig_type=std_logic lab=PG}
C {bgr.sym} 0 0 0 0 {name=XBGR}
N 120 -50 100 -50 {lab=VIN}
C {devices/lab_pin.sym} 100 -50 0 0 {name=l12 sig_type=std_logic lab=VIN}
N 120 -30 100 -30 {lab=VSS}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 120 -10 100 -10 {lab=VREF}
C {devices/lab_pin.sym} 100 -10 0 0 {name=l14 sig_type=std_logic lab=VREF}
N 120 10 100 10 {lab=FB}
C {devices/lab_pin.sym} 100 10 0 0 {name=l15 sig_type=std_logic lab=FB}
N 120 30 100 30 {lab=IB1}
C {devices/lab_pin.sym} 100 30 0 0 {name=l16 sig_type=std_logic lab=IB1}
N 120 50 100 50 {lab=IB2}
C {devices/lab_pin.sym} 100 50 0 0 {name=l17 sig_type=std_logic lab=IB2}
N 320 -50 340 -50 {lab=GATE}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l18 sig_type=std_logic lab=GATE}
C {error_amp.sym} 220 0 0 0 {name=XAMP}
T {PASS DEVICE AND DIVIDER} -40 80 0 0 0.4 0.4 {}
N 20 230 20 250 {lab=VOUT}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=VOUT}
N -20 200 -40 200 {lab=GATE}
C {devices/lab_pin.sym} -40 200 0 0 {name=l20 sig_type=std_logic lab=GATE}
N 20 170 20 150 {lab=VIN}
C {devices/lab_pin.sym} 20 150 0 1 {name=l21 sig_type=std_logic lab=VIN}
N 20 200 40 200 {lab=VIN}
C {devices/lab_pin.sym} 40 200 0 1 {name=l22 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MP model=pfet_g5v0d10v5 W=10 L=0.5 nf=1 mult=120 spiceprefix=X}
N 220 230 220 250 {lab=FB}
C {devices/lab_pin.sym} 220 250 0 1 {name=l23 sig_type=std_logic lab=FB}
N 220 170 220 150 {lab=VSENSE}
C {devices/lab_pin.sym} 220 150 0 1 {name=l24 sig_type=std_logic lab=VSENSE}
N 200 200 180 200 {lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 220 200 0 0 {name=R5 model=res_xhigh_po_5p73 L=27.195 mult=1 spiceprefix=X}
N 440 230 440 250 {lab=VSS}
C {devices/lab_pin.sym} 440 250 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 440 170 440 150 {lab=FB}
C {devices/lab_pin.sym} 440 150 0 1 {name=l27 sig_type=std_logic lab=FB}
N 420 200 400 200 {lab=VSS}
C {devices/lab_pin.sym} 400 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 440 200 0 0 {name=R4 model=res_xhigh_po_5p73 L=57.8 mult=1 spiceprefix=X}
