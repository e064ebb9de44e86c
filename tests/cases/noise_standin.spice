* bgr and error_amp stand-ins for the noise_blocks decks, with hand-known noise

.subckt standin_r a b r=1k
R1 a b {r}
.ends

* KIT RESISTOR
* Two plain heads of 188.2/(5.674 + 1.41) ohm and a behavioural 2000 ohm body, which ngspice gives no
* noise, as in the kit at L = 5.7332.
.subckt sky130_fd_pr__res_xhigh_po_5p73 r0 r1 sub mult=1 l=1
rend1 r0 t1 26.5669
rend2 t2 r1 26.5669
bbody t1 t2 i = v(t1, t2) / 2000
.ends

.subckt bgr VIN VSS VREF IB1 IB2 A1OUT PG
* NODES THE BENCH CHECKS
VTOPA TOPA VSS dc 1.48
VTOPB TOPB VSS dc 1.48
VE2 E2 VSS dc 1.28
VE3 E3 VSS dc 0.74
VE4 E4 VSS dc 0.74
VE5 E5 VSS dc 0.64
VPG PG VIN dc -1.45
VX X VSS dc 0
IIB1 VIN IB1 dc 2.5u
IIB2 VIN IB2 dc 2.5u

* VREF CHAIN
* VREF carries no current, so every resistor adds its own 4kTR.
VSOURCE n0 VSS dc 1.2
XMA1 n0 n1 standin_r r=1k
XMA2 n1 n2 standin_r r=2k
XML1 n2 n3 standin_r r=4k
XR1A n3 n4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=5.7332 mult=1 m=1
XR2A n4 n5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=5.7332 mult=1 m=1
XR2B n5 n6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=5.7332 mult=1 m=1
XQ1 n6 n7 standin_r r=5k
XQ4 n7 n8 standin_r r=6k
XQ2 n8 n9 standin_r r=7k
XQ5 n9 n10 standin_r r=8k
XQ3 n10 n11 standin_r r=9k
XMPR1 n11 n12 standin_r r=10k
XMPR2 n12 n13 standin_r r=12k
XMPQ1 n13 n14 standin_r r=13k
XMPQ5 n14 n15 standin_r r=14k
XMT n15 VREF standin_r r=16k
.ends

.subckt error_amp VIN VSS REF FB IB1 IB2 GATE
* NODES THE BENCH CHECKS
VTAIL TAIL VSS dc 0.32
VD1 D1 VIN dc -1.29
VN1 N1 VIN dc -1.145
VIB1 IB1 VSS dc 0.91
VIB2 IB2 VSS dc 1.55
IQ VIN VSS dc 20u

* INPUT RESISTORS AHEAD OF A GAIN OF 1000
XMN1 FB f1 standin_r r=5k
XMN2 f1 f2 standin_r r=6k
XMP1 f2 f3 standin_r r=7k
EAMP g0 VSS f3 REF 1000
XMP3 g0 GATE standin_r r=1k
.ends
