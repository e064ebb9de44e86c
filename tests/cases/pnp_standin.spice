* Ideal pnp levels: the group is one device of standin_*_area units, so dVEB = nf VT ln(area) and the bench's
* figure is nf ln(area) / ln 48. RE raises VEB of the unit by its drop; LEAK takes emitter current to ground
* outside the ports.
.param standin_is=3.5e-18
.param standin_upper_nf=1 standin_upper_area=48 standin_upper_re=1m standin_upper_leak=1e15
.param standin_lower_nf=1 standin_lower_area=48 standin_lower_re=1m standin_lower_leak=1e15

.model standin_upper_pnp pnp (is={standin_is} bf=1e6 nf={standin_upper_nf})
.model standin_lower_pnp pnp (is={standin_is} bf=1e6 nf={standin_lower_nf})

.subckt pnp_level_upper E1 EM B1 BM C
RE E1 J1 {standin_upper_re}
Q1 C B1 J1 standin_upper_pnp
QM C BM EM standin_upper_pnp area={standin_upper_area}
RLEAK E1 0 {standin_upper_leak}
.ends

.subckt pnp_level_lower E1 EM B C
RE E1 J1 {standin_lower_re}
Q1 C B J1 standin_lower_pnp
QM C B EM standin_lower_pnp area={standin_lower_area}
RLEAK E1 0 {standin_lower_leak}
.ends
