* VEB difference of the 1:48 PNP levels pnp_level_upper and pnp_level_lower at the bandgap's branch current
* branch_current_a, m1 and m2 of sizing.json
.param branch=10u ratio_upper=48 ratio_lower=48

* The branch sources hang from VDD, as the bandgap's PMOS sources hang from VIN.
VDD vdd 0 {vdd}

* UPPER LEVEL
IU1 vdd su1 {branch}
IUM vdd sum {branch}
VEU1 su1 eu1 0
VEUM sum eum 0
XUPPER eu1 eum bu bu cu pnp_level_upper
VBU bu 0 0
VCU cu 0 0

* LOWER LEVEL
IL1 vdd sl1 {branch}
ILM vdd slm {branch}
VEL1 sl1 el1 0
VELM slm elm 0
XLOWER el1 elm bl cl pnp_level_lower
VBL bl 0 0
VCL cl 0 0

* The simulator's own temperature, read back so that the thermal voltage cannot drift from the run's.
BTEMP temp 0 V = temper
RTEMP temp 0 1meg

.nodeset v(eu1)=0.75 v(eum)=0.65 v(el1)=0.75 v(elm)=0.65
* dVEB is about 100 mV and is read to 1e-4 of itself, so Newton must settle well below the default reltol.
.options reltol=1e-7 vntol=1e-10 abstol=1e-16
.csparam branch_a = {branch}
.csparam m_upper = {ratio_upper}
.csparam m_lower = {ratio_lower}

.control
set num_threads=1

* WINDOWS
* VEB of the kit's pnp_05v5_W3p40L3p40 over the corners at -40 to 125 C, widened by 50 mV each side: the unit
* spans 0.5592 to 0.8546 V at 10 uA and the group 0.4239 to 0.7756 V at 10 uA over 48 (studies/pnp_check.txt).
let unit_lo = 0.509
let unit_hi = 0.905
let group_lo = 0.373
let group_hi = 0.826
let current_window = 0.01

op

* OPERATING POINT
* Emitter currents as a fraction of the branch current, and base plus collector against both emitters.
let bench_temp = v(temp)
let veb_upper_1 = v(eu1)
let veb_upper_m = v(eum)
let veb_lower_1 = v(el1)
let veb_lower_m = v(elm)
let upper_1 = i(veu1) / branch_a
let upper_m = i(veum) / branch_a
let upper_return = (i(vbu) + i(vcu)) / (2 * branch_a)
let lower_1 = i(vel1) / branch_a
let lower_m = i(velm) / branch_a
let lower_return = (i(vbl) + i(vcl)) / (2 * branch_a)

let biased_upper = veb_upper_1 ge unit_lo and veb_upper_1 le unit_hi and veb_upper_m ge group_lo and veb_upper_m le group_hi
let biased_upper = biased_upper and abs(upper_1 - 1) le current_window and abs(upper_m - 1) le current_window
let biased_upper = biased_upper and abs(upper_return - 1) le current_window
let biased_lower = veb_lower_1 ge unit_lo and veb_lower_1 le unit_hi and veb_lower_m ge group_lo and veb_lower_m le group_hi
let biased_lower = biased_lower and abs(lower_1 - 1) le current_window and abs(lower_m - 1) le current_window
let biased_lower = biased_lower and abs(lower_return - 1) le current_window
if biased_upper eq 0
  echo pnp_level_upper outside its windows: VEB $&veb_upper_1 $&veb_upper_m emitters $&upper_1 $&upper_m returned $&upper_return
end
if biased_lower eq 0
  echo pnp_level_lower outside its windows: VEB $&veb_lower_1 $&veb_lower_m emitters $&lower_1 $&lower_m returned $&lower_return
end
print bench_temp veb_upper_1 veb_upper_m veb_lower_1 veb_lower_m
print biased_upper biased_lower

* VEB DIFFERENCE OVER kT/q ln M
let thermal_v = 1.380649e-23 * (bench_temp + 273.15) / 1.602176634e-19
let dveb_ratio_upper = (veb_upper_1 - veb_upper_m) / (thermal_v * ln(m_upper))
let dveb_ratio_lower = (veb_lower_1 - veb_lower_m) / (thermal_v * ln(m_lower))
print dveb_ratio_upper dveb_ratio_lower
.endc
.end
