v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LDO 1.8 V TILE (ldo_1v8)} -260 -400 0 0 0.8 0.8 {}
T {VOUT = VREF x (1 + R5/R4) = 1.223 V x 1.471 = 1.8 V, divider 60 uA, pass device 120 x 10/0.5 um (sizing.json)} -260 -330 0 0 0.4 0.4 {}
C {devices/iopin.sym} -260 -200 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -260 160 0 1 {name=p2 lab=VSS}
C {bgr.sym} 0 0 0 0 {name=XBGR}
C {error_amp.sym} 500 -50 0 0 {name=XAMP}
C {devices/lab_pin.sym} 140 30 0 1 {name=l1 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} 300 -60 0 0 {name=l2 sig_type=std_logic lab=VREF}
C {devices/lab_wire.sym} 340 -20 0 0 {name=l3 sig_type=std_logic lab=IB1}
C {devices/lab_wire.sym} 340 0 0 0 {name=l4 sig_type=std_logic lab=IB2}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -40 0 0 {name=l6 sig_type=std_logic lab=FB}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 740 -100 0 0 {name=MP model=pfet_g5v0d10v5 W=10 L=0.5 nf=1 mult=120 body=VIN spiceprefix=X}
C {devices/lab_wire.sym} 680 -100 0 0 {name=l7 sig_type=std_logic lab=GATE}
C {devices/opin.sym} 860 0 0 0 {name=p3 lab=VOUT}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1060 0 0 0 {name=R5 model=res_xhigh_po_5p73 L=27.195 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1060 100 0 0 {name=R4 model=res_xhigh_po_5p73 L=57.8 mult=1 spiceprefix=X}
C {devices/ipin.sym} 1140 -80 0 1 {name=p4 lab=VSENSE}
C {devices/lab_pin.sym} 1100 50 0 1 {name=l8 sig_type=std_logic lab=FB}
N -260 -200 -140 -200 {lab=VIN}
N -140 -200 380 -200 {lab=VIN}
N 380 -200 760 -200 {lab=VIN}
N -260 160 -160 160 {lab=VSS}
N -160 160 1020 160 {lab=VSS}
N 1020 160 1060 160 {lab=VSS}
N -140 -40 -100 -40 {lab=VIN}
N -140 -200 -140 -40 {lab=VIN}
N -160 -20 -100 -20 {lab=VSS}
N -160 -20 -160 160 {lab=VSS}
N 100 20 140 20 {lab=PG}
N 140 20 140 30 {lab=PG}
N 140 30 140 40 {lab=PG}
N 100 40 140 40 {lab=PG}
N 100 -40 200 -40 {lab=VREF}
N 200 -60 200 -40 {lab=VREF}
N 200 -60 300 -60 {lab=VREF}
N 300 -60 400 -60 {lab=VREF}
N 100 -20 340 -20 {lab=IB1}
N 340 -20 400 -20 {lab=IB1}
N 100 0 340 0 {lab=IB2}
N 340 0 400 0 {lab=IB2}
N 380 -100 400 -100 {lab=VIN}
N 380 -200 380 -100 {lab=VIN}
N 600 -100 680 -100 {lab=GATE}
N 680 -100 720 -100 {lab=GATE}
N 760 -200 760 -130 {lab=VIN}
N 760 -70 760 0 {lab=VOUT}
N 760 0 860 0 {lab=VOUT}
N 1060 -80 1060 -30 {lab=VSENSE}
N 1060 -80 1140 -80 {lab=VSENSE}
N 1060 30 1060 50 {lab=FB}
N 1060 50 1060 70 {lab=FB}
N 1060 50 1100 50 {lab=FB}
N 1060 130 1060 160 {lab=VSS}
N 1020 0 1040 0 {lab=VSS}
N 1020 0 1020 100 {lab=VSS}
N 1020 100 1020 160 {lab=VSS}
N 1020 100 1040 100 {lab=VSS}
