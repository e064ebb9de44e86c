.param standin_vout=1.8 standin_rout=0.5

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

* NETS THAT THE BENCH'S NODESETS NAME
RFB FB VSS 1G
RVREF VREF VSS 1G
XBGR VSS standin_bgr
.ends

.subckt standin_bgr VSS
RPG PG VSS 1G
.ends
