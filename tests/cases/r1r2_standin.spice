* Ideal R1 and R2 of res_r1r2: standin_r1 and standin_r2 ohms, 20 and 47.5 kohm by default (19/8 exactly).
* LEAK takes current from TOPB to VSS outside the string.
.param standin_r1=20k standin_r2=47.5k standin_leak=1e15

.subckt res_r1r2 TOPB E2 VREF E3 VSS
R1 TOPB E2 {standin_r1}
R2 VREF E3 {standin_r2}
RLEAK TOPB VSS {standin_leak}
.ends
