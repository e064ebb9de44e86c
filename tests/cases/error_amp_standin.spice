.param standin_gain=1e4 standin_pole=1 standin_zero=1000
.param standin_gain_step=0 standin_zero_step=0 standin_current_error=0
.param standin_second_vsg=1.1 standin_tail=0.32 standin_pair_vds=0.2 standin_pair2_step=0 standin_pass_vsg=1.0

* GATE rests where the pass stand-in carries the bench's target times 1 + standin_current_error, and the
* amplifier path is blocked below 1 uHz. The bench loop then settles at once, while FB to GATE at 1 mHz and
* above is the amplifier's. The bench's iload and idiv are read, so that the gain and the zero can differ
* between its two operating points.
.subckt error_amp VIN VSS REF FB IB1 IB2 GATE
* INPUT
BIN e VSS V = {standin_gain*(1 + standin_gain_step*iload/20m)}*(V(FB) - V(REF))
CBLOCK e h 1
RBLOCK h VSS 159154.9431

* POLE AND ZERO
* x/h = (1 + s RB CB)/(1 + s (RA + RB) CB)
RA h x {1k*(standin_zero*(1 + standin_zero_step*iload/20m)/standin_pole - 1)}
RB x y 1k
CB y VSS {1/(6.283185307179586e3*standin_zero*(1 + standin_zero_step*iload/20m))}

* OUTPUT
BOUT GATE VSS V = V(VIN) - ({standin_pass_vsg + 0.1*ln((iload + idiv)*(1 + standin_current_error)/1m)}) + V(x)

* NETS THAT THE BENCH'S NODESETS NAME AND ITS WINDOWS READ
VN1 VIN N1 {standin_second_vsg}
RNZ NZ N1 1k
RD1 D1 VSS 1G
VTAIL TAIL VSS {standin_tail}
VS1 S1 TAIL {standin_pair_vds}
VS2 S2 TAIL {standin_pair_vds + standin_pair2_step}
RIB1 IB1 VSS 100k
RIB2 IB2 VSS 100k
.ends

* PASS ARRAY
* 1 mA over all fingers at VSG = standin_pass_vsg, 100 mV an e-fold
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b params: L=0.5 W=10 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
BD s d I = {1m/mult}*exp((V(s, g) - {standin_pass_vsg})/0.1)
.ends

* ONE OF THE TWO PARALLEL DEVICES OF AN R1 POSITION
.subckt sky130_fd_pr__res_xhigh_po_5p73 r0 r1 b params: L=14.11 mult=1
R r0 r1 5006.375
.ends
