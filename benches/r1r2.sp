* R2 over R1 of res_r1r2 at the bandgap's branch current and node levels
* branch_current_a of sizing.json, and the 8 and 19 segments of bgr R1 and R2
.param branch=10u r1_segments=8 r2_segments=19
* E2 sits at the top of the Q2 stack (pair_a1_vcm_v less R1 I) and E3 at VEB3 (vref_v less R2 I), tt 27 C
.param e2_level=1.28 e3_level=0.75

VDD vdd 0 {vdd}
IR1 vdd topb {branch}
IR2 vdd vref {branch}
XR topb e2 vref e3 vss res_r1r2
VE2 e2 0 {e2_level}
VE3 e3 0 {e3_level}
VSS vss 0 0

* The simulator's own temperature, read back so that a row's temperature can be checked against the run's.
BTEMP temp 0 V = temper
RTEMP temp 0 1meg

* The ratio is read to 1e-5 of itself, so Newton must settle well below the default reltol.
.options reltol=1e-7 vntol=1e-10 abstol=1e-16
.csparam branch_a = {branch}
.csparam ideal_ratio = {r2_segments / r1_segments}
.csparam segments_r1 = {r1_segments}
.csparam segments_r2 = {r2_segments}

.control
set num_threads=1

* WINDOWS
* One segment, two 5.73 x 14.11 um devices in parallel, is 2.13 to 2.88 kohm over the kit's resistor corners with
* its heads (sizing.py resistance), widened to 2.0 to 3.0 kohm. Each string must return its branch current through
* its far end.
let segment_lo = 2000
let segment_hi = 3000
let current_window = 0.001

op

* OPERATING POINT
let bench_temp = v(temp)
let r1_ohm = (v(topb) - v(e2)) / i(ve2)
let r2_ohm = (v(vref) - v(e3)) / i(ve3)
let returned_r1 = i(ve2) / branch_a
let returned_r2 = i(ve3) / branch_a
let substrate = i(vss) / branch_a
let biased = r1_ohm ge segment_lo * segments_r1 and r1_ohm le segment_hi * segments_r1
let biased = biased and r2_ohm ge segment_lo * segments_r2 and r2_ohm le segment_hi * segments_r2
let biased = biased and abs(returned_r1 - 1) le current_window and abs(returned_r2 - 1) le current_window
let biased = biased and abs(substrate) le current_window
if biased eq 0
  echo res_r1r2 outside its windows: R1 $&r1_ohm R2 $&r2_ohm returned $&returned_r1 $&returned_r2 substrate $&substrate
end
print bench_temp r1_ohm r2_ohm
print biased

* RATIO
let ratio = r2_ohm / r1_ohm
let ratio_error_pct = 100 * (ratio / ideal_ratio - 1)
print ratio ratio_error_pct
.endc
.end
