* Ideal MIM arrays and kit device: the kit stand-in is standin_density fF per um2 of W L, and each array is
* standin_*_ratio times the kit device of its size, with a leak across its plates and a resistor in series.
.param standin_density=2.0
.param standin_ea_ratio=1.003 standin_ea_leak=1e15 standin_ea_series=1m
.param standin_a1_ratio=1.006 standin_a1_leak=1e15 standin_a1_series=1m

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1 mult=1
C1 c0 c1 {standin_density * w * l * 1e-15}
.ends

.subckt cap_cc_ea TOP BOT
RS TOP PLATE {standin_ea_series}
C1 PLATE BOT {standin_ea_ratio * standin_density * 30 * 30 * 66 * 1e-15}
RLEAK TOP BOT {standin_ea_leak}
.ends

.subckt cap_cc_a1 TOP BOT
RS TOP PLATE {standin_a1_series}
C1 PLATE BOT {standin_a1_ratio * standin_density * 20 * 20 * 19 * 1e-15}
RLEAK TOP BOT {standin_a1_leak}
.ends
