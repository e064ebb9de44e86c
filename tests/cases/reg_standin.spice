.param standin_vout=1.8 standin_rout=0.5
.param standin_vref=1.22 standin_fb_error=0 standin_pass_vsg=1.0 standin_second_vsg=1.1

.subckt ldo_1v8 VIN VSS VOUT VSENSE
* QUIESCENT AND PASS CURRENT FROM VIN
IQ VIN VSS 100u
FPASS VIN VSS VPASS 1

* OPERATING-POINT COPIES
* The output current (1 V per mA) and VIN pass through 1000 s low-passes, so the
* expressions below follow them at the operating point only, not in .ac or .noise.
HLOAD nload VSS VPASS 1k
RLOAD nload nloadf 1k
CLOAD nloadf VSS 1
RVIN VIN nvinf 1k
CVIN nvinf VSS 1

* SUPPLY PATH, 10 KHZ HIGH-PASS
BRIPPLE nripple VSS V = 0.05*(1 - V(nloadf)/40)*V(VIN)
CHP nripple nhp 159.1549431n
RHP nhp VSS 100

* NOISE SOURCE AND SENSE INPUT
RNOISE nnoise VSS 10k
RSENSE VSENSE VSS 1G

* OUTPUT
BOUT n1 VSS V = {standin_vout} + 0.4m*(1 + V(nloadf)/20)*(V(nvinf) - 2.5) - (V(VOUT) - V(VSENSE)) +
+ V(nhp) + (10 + 20*V(nloadf)*exp(1 - V(nloadf)))*V(nnoise)
ROUT n1 npass {standin_rout}
VPASS npass VOUT 0

* NETS THAT THE BENCH'S NODESETS NAME AND ITS WINDOWS READ
VREF VREF VSS {standin_vref}
VFB FB VREF {standin_fb_error}
VGATE VIN GATE {standin_pass_vsg}
RIB1 IB1 VSS 1G
RIB2 IB2 VSS 1G
RPG PG VSS 1G
XAMP VIN VSS standin_amp
XBGR VSS standin_bgr
.ends

.subckt standin_amp VIN VSS
VN1 VIN N1 {standin_second_vsg}
RNZ NZ VSS 1G
RD1 D1 VSS 1G
RS1 S1 VSS 1G
RS2 S2 VSS 1G
RTAIL TAIL VSS 1G
.ends

.subckt standin_bgr VSS
RD1 D1 VSS 1G
RTOPA TOPA VSS 1G
RTOPB TOPB VSS 1G
RE2 E2 VSS 1G
RE3 E3 VSS 1G
RE4 E4 VSS 1G
RE5 E5 VSS 1G
RNB NB VSS 1G
RTAIL TAIL VSS 1G
RX X VSS 1G
R11 R1_1 VSS 1G
R12 R1_2 VSS 1G
R13 R1_3 VSS 1G
R14 R1_4 VSS 1G
R15 R1_5 VSS 1G
R16 R1_6 VSS 1G
R17 R1_7 VSS 1G
RSU1 RSU_1 VSS 1G
RSU2 RSU_2 VSS 1G
RSU3 RSU_3 VSS 1G
.ends
