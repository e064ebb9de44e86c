* Capacitance of the MIM arrays cap_cc_ea and cap_cc_a1 over that of the kit's cap_mim_m3_1 of the same W, L and MF
* W, L and MF of error_amp CC and bgr CC in sizing.json
.param w_ea=30 l_ea=30 mf_ea=66
.param w_a1=20 l_a1=20 mf_a1=19

* Each top plate is driven by its own source with the bottom plate on ground, as is the kit device beside it.
VEA ea 0 dc 0 ac 1
XEA ea 0 cap_cc_ea
VKEA kea 0 dc 0 ac 1
XKEA kea 0 sky130_fd_pr__cap_mim_m3_1 W={w_ea} L={l_ea} MF={mf_ea} m={mf_ea}

VA1 a1 0 dc 0 ac 1
XA1 a1 0 cap_cc_a1
VKA1 ka1 0 dc 0 ac 1
XKA1 ka1 0 sky130_fd_pr__cap_mim_m3_1 W={w_a1} L={l_a1} MF={mf_a1} m={mf_a1}

.csparam area_ea = {w_ea * l_ea * mf_ea}
.csparam area_a1 = {w_a1 * l_a1 * mf_a1}

.control
set num_threads=1

* WINDOWS
* The kit's capacitance per drawn area, Ca (W + dw) (L + dw) / W L, spans 1.787 fF/um2 (30 um units, cap low) to
* 2.285 fF/um2 (20 um units, cap high) over the corners (studies/cap_check.txt).
let density_lo = 1.75
let density_hi = 2.35
let phase_window = 0.1

ac lin 1 10k 10k

* ADMITTANCES
* The current of a source flows into its positive node, so the plate takes minus that current.
let omega = 2 * pi * real(frequency)
let y_ea = -i(vea) / v(ea)
let y_kit_ea = -i(vkea) / v(kea)
let y_a1 = -i(va1) / v(a1)
let y_kit_a1 = -i(vka1) / v(ka1)
let cap_ea_pf = real(imag(y_ea) / omega) * 1e12
let kit_ea_pf = real(imag(y_kit_ea) / omega) * 1e12
let cap_a1_pf = real(imag(y_a1) / omega) * 1e12
let kit_a1_pf = real(imag(y_kit_a1) / omega) * 1e12
let phase_ea_deg = real(ph(y_ea)) * 180 / pi
let phase_kit_ea_deg = real(ph(y_kit_ea)) * 180 / pi
let phase_a1_deg = real(ph(y_a1)) * 180 / pi
let phase_kit_a1_deg = real(ph(y_kit_a1)) * 180 / pi
let density_kit_ea = kit_ea_pf * 1000 / area_ea
let density_kit_a1 = kit_a1_pf * 1000 / area_a1
print cap_ea_pf kit_ea_pf cap_a1_pf kit_a1_pf
print phase_ea_deg phase_kit_ea_deg phase_a1_deg phase_kit_a1_deg density_kit_ea density_kit_a1

* MEASUREMENT
* Both admittances of a pair are capacitive, and the kit device reads its own capacitance per area.
let measured_ea = abs(phase_ea_deg - 90) le phase_window and abs(phase_kit_ea_deg - 90) le phase_window
let measured_ea = measured_ea and density_kit_ea ge density_lo and density_kit_ea le density_hi
let measured_a1 = abs(phase_a1_deg - 90) le phase_window and abs(phase_kit_a1_deg - 90) le phase_window
let measured_a1 = measured_a1 and density_kit_a1 ge density_lo and density_kit_a1 le density_hi
if measured_ea eq 0
  echo cap_cc_ea not measured: phases $&phase_ea_deg $&phase_kit_ea_deg kit density $&density_kit_ea
end
if measured_a1 eq 0
  echo cap_cc_a1 not measured: phases $&phase_a1_deg $&phase_kit_a1_deg kit density $&density_kit_a1
end
print measured_ea measured_a1

* RATIOS
let ratio_ea = cap_ea_pf / kit_ea_pf
let ratio_a1 = cap_a1_pf / kit_a1_pf
print ratio_ea ratio_a1
.endc
.end
