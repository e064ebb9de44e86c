.param standin_vref=1.22 standin_slope=0 standin_curve=0 standin_copy=2.5u standin_vsg=1.45 standin_tail=0.6
.param standin_gm=1e-4 standin_pole=1e6

.subckt bgr VIN VSS VREF IB1 IB2 A1OUT PG
* REFERENCE AND COPIES
BVREF VREF VSS V = {standin_vref} + {standin_slope}*(temper - 27) + {standin_curve}*(temper - 27)*(temper - 27)
ICOPY1 VIN IB1 {standin_copy}
ICOPY2 VIN IB2 {standin_copy}

* A1 LOOP
* GA1 holds PG at VIN - standin_vsg. The loop gain is standin_gm*ROUT (1000 by default), with
* one pole at 1 kHz from ROUT and CPG and one at standin_pole from RPOLE and CPOLE.
VSET VIN NSET {standin_vsg}
CPG PG VIN 15.91549431p
EBUF NBUF VSS PG VSS 1
RPOLE NBUF NPOLE 1k
CPOLE NPOLE VSS {1/(6.283185307*1k*standin_pole)}
GA1 A1OUT NSET NPOLE NSET {standin_gm}
ROUT A1OUT NSET 10meg

* NODES THAT THE BENCH READS OR SETS
VTAIL TAIL VSS {standin_tail}
RD1 D1 VSS 1G
RNB NB VSS 1G
RTOPA TOPA VSS 1G
RTOPB TOPB VSS 1G
RE2 E2 VSS 1G
RE3 E3 VSS 1G
RE4 E4 VSS 1G
RE5 E5 VSS 1G
RX X VSS 1G
RR11 R1_1 VSS 1G
RR12 R1_2 VSS 1G
RR13 R1_3 VSS 1G
RR14 R1_4 VSS 1G
RR15 R1_5 VSS 1G
RR16 R1_6 VSS 1G
RR17 R1_7 VSS 1G
RR21 R2_1 VSS 1G
RR22 R2_2 VSS 1G
RR23 R2_3 VSS 1G
RR24 R2_4 VSS 1G
RR25 R2_5 VSS 1G
RR26 R2_6 VSS 1G
RR27 R2_7 VSS 1G
RR28 R2_8 VSS 1G
RR29 R2_9 VSS 1G
RR210 R2_10 VSS 1G
RR211 R2_11 VSS 1G
RR212 R2_12 VSS 1G
RR213 R2_13 VSS 1G
RR214 R2_14 VSS 1G
RR215 R2_15 VSS 1G
RR216 R2_16 VSS 1G
RR217 R2_17 VSS 1G
RR218 R2_18 VSS 1G
RRSU1 RSU_1 VSS 1G
RRSU2 RSU_2 VSS 1G
RRSU3 RSU_3 VSS 1G
.ends

.subckt sky130_fd_pr__nfet_g5v0d10v5 D G S B L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
RDIODE D S 100k
RGATE G S 1G
RBODY B S 1G
.ends
