* ideal stand-ins of res_divider, res_rz and res_startup at their tt 27 C hand values
.param standin_r4=20392.8 standin_r5=9619.3 standin_scale=1
.subckt res_divider FB VSENSE VSS
R4 FB VSS {standin_r4 * standin_scale}
R5 VSENSE FB {standin_r5 * standin_scale}
.ends res_divider
.subckt res_rz NZ N1 VSS
RZ NZ N1 1.30009meg
.ends res_rz
.subckt res_startup VIN RSU_1 RSU_2 RSU_3 X VSS
RSUA VIN RSU_1 2.50016meg
RSUB RSU_1 RSU_2 2.50016meg
RSUC RSU_2 RSU_3 2.50016meg
RSUD RSU_3 X 2.50016meg
.ends res_startup
