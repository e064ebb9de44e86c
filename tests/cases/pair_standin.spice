* Square-law sides: I = k (VGS - vt)^2, with side 2's threshold raised by the offset.
* k is set so that the overdrive is 0.3 V at half of each bench tail. A braced sum in a B-source expression
* is pasted in without parentheses, so the thresholds are wrapped.
.param standin_a1_vt=0.7 standin_a1_offset=0 standin_a1_k={5u / 0.09} standin_a1_k2=1 standin_a1_leak=1e15
.param standin_ea_vt=0.6 standin_ea_offset=0 standin_ea_k={2.5u / 0.09} standin_ea_k2=1 standin_ea_leak=1e15
.param standin_ea_load_vt=1.0 standin_ea_load_offset=0 standin_ea_load_k={2.5u / 0.09} standin_ea_load_k2=1
+ standin_ea_load_leak=1e15

.subckt pair_a1 G1 G2 D1 D2 S VSS
B1 D1 S I = {standin_a1_k} * pow(max(v(G1, S) - {standin_a1_vt}, 0), 2)
B2 D2 S I = {standin_a1_k * standin_a1_k2} * pow(max(v(G2, S) - ({standin_a1_vt + standin_a1_offset}), 0), 2)
RLEAK S VSS {standin_a1_leak}
.ends

.subckt pair_ea G1 G2 D1 D2 S VSS
B1 D1 S I = {standin_ea_k} * pow(max(v(G1, S) - {standin_ea_vt}, 0), 2)
B2 D2 S I = {standin_ea_k * standin_ea_k2} * pow(max(v(G2, S) - ({standin_ea_vt + standin_ea_offset}), 0), 2)
RLEAK S VSS {standin_ea_leak}
.ends

.subckt pair_ea_load G1 G2 D1 D2 S VDD
B1 S D1 I = {standin_ea_load_k} * pow(max(v(S, G1) - {standin_ea_load_vt}, 0), 2)
B2 S D2 I = {standin_ea_load_k * standin_ea_load_k2} * pow(max(v(S, G2) - ({standin_ea_load_vt + standin_ea_load_offset}), 0), 2)
RLEAK S 0 {standin_ea_load_leak}
.ends
