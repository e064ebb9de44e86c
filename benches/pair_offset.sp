* input offset of pair_a1, pair_ea and pair_ea_load at their operating currents
.param load=100k gain=10k
* pair_*_tail_a and pair_*_vcm_v of sizing.json: A1 at the bandgap's branch top, the EA pair at VREF
.param a1_tail=10u a1_vcm=1.4821
.param ea_tail=5u ea_vcm=1.2235
.param ea_load_tail=5u ea_load_vcm=2.0

* A1 PAIR
* The gain block moves G2 until both drains sit at the same voltage, so both sides carry half of the tail.
VGA1 ga1 0 {a1_vcm}
EGA1 ga2 ga1 da2 da1 {gain}
XA1 ga1 ga2 da1 da2 sa1 0 pair_a1
ITA1 sa1 0 {a1_tail}
VRA1 ra1 0 {a1_vcm + load * a1_tail / 2}
VMA1 ra1 ma1 0
VMA2 ra1 ma2 0
RLA1 ma1 da1 {load}
RLA2 ma2 da2 {load}

* EA PAIR
VGE1 ge1 0 {ea_vcm}
EGE1 ge2 ge1 de2 de1 {gain}
XEA ge1 ge2 de1 de2 se1 0 pair_ea
ITE1 se1 0 {ea_tail}
VRE1 re1 0 {ea_vcm + load * ea_tail / 2}
VME1 re1 me1 0
VME2 re1 me2 0
RLE1 me1 de1 {load}
RLE2 me2 de2 {load}

* EA LOAD PAIR
* The n-well rides on the common source, as it does on VIN in the amplifier.
VDD vdd 0 {vdd}
VGL1 gl1 0 {ea_load_vcm}
EGL1 gl2 gl1 dl2 dl1 {gain}
XLOAD gl1 gl2 dl1 dl2 sl1 sl1 pair_ea_load
ITL1 vdd sl1 {ea_load_tail}
VRL1 rl1 0 {ea_load_vcm - load * ea_load_tail / 2}
VML1 ml1 rl1 0
VML2 ml2 rl1 0
RLL1 dl1 ml1 {load}
RLL2 dl2 ml2 {load}

.nodeset v(da1)={a1_vcm} v(da2)={a1_vcm} v(sa1)={a1_vcm - 1.0} v(ga2)={a1_vcm}
.nodeset v(de1)={ea_vcm} v(de2)={ea_vcm} v(se1)={ea_vcm - 0.9} v(ge2)={ea_vcm}
.nodeset v(dl1)={ea_load_vcm} v(dl2)={ea_load_vcm} v(sl1)={ea_load_vcm + 1.3} v(gl2)={ea_load_vcm}
* The offset is a millivolt difference of two gates near 1.5 V, so Newton must settle far below the default reltol.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.csparam a1_half = {a1_tail / 2}
.csparam ea_half = {ea_tail / 2}
.csparam ea_load_half = {ea_load_tail / 2}

.control
set num_threads=1

* WINDOWS
* window_pair_* of sizing.json, checked by tests/test_pair_offset.py
let a1_vgs_lo = 0.7943
let a1_vgs_hi = 1.1803
let a1_vds_least = 0.1372
let ea_vgs_lo = 0.6902
let ea_vgs_hi = 1.0904
let ea_vds_least = 0.1372
let ea_load_vgs_lo = 1.0369
let ea_load_vgs_hi = 1.5157
let ea_load_vds_least = 0.3201
let current_window = 0.02

op

* OPERATING POINT
* Gate-source and drain-source voltages with the nfet sign; side currents as a fraction of half the tail.
let a1_vgs = v(ga1) - v(sa1)
let a1_vds = v(da1) - v(sa1)
let a1_vds2 = v(da2) - v(sa1)
let a1_side1 = i(vma1) / a1_half
let a1_side2 = i(vma2) / a1_half
let ea_vgs = v(ge1) - v(se1)
let ea_vds = v(de1) - v(se1)
let ea_vds2 = v(de2) - v(se1)
let ea_side1 = i(vme1) / ea_half
let ea_side2 = i(vme2) / ea_half
let ea_load_vgs = v(sl1) - v(gl1)
let ea_load_vds = v(sl1) - v(dl1)
let ea_load_vds2 = v(sl1) - v(dl2)
let ea_load_side1 = i(vml1) / ea_load_half
let ea_load_side2 = i(vml2) / ea_load_half

let biased_a1 = a1_vgs ge a1_vgs_lo and a1_vgs le a1_vgs_hi and a1_vds ge a1_vds_least and a1_vds2 ge a1_vds_least
let biased_a1 = biased_a1 and abs(a1_side1 - 1) le current_window and abs(a1_side2 - 1) le current_window
let biased_ea = ea_vgs ge ea_vgs_lo and ea_vgs le ea_vgs_hi and ea_vds ge ea_vds_least and ea_vds2 ge ea_vds_least
let biased_ea = biased_ea and abs(ea_side1 - 1) le current_window and abs(ea_side2 - 1) le current_window
let biased_ea_load = ea_load_vgs ge ea_load_vgs_lo and ea_load_vgs le ea_load_vgs_hi
let biased_ea_load = biased_ea_load and ea_load_vds ge ea_load_vds_least and ea_load_vds2 ge ea_load_vds_least
let biased_ea_load = biased_ea_load and abs(ea_load_side1 - 1) le current_window and abs(ea_load_side2 - 1) le current_window
if biased_a1 eq 0
  echo pair_a1 outside its windows: VGS $&a1_vgs VDS $&a1_vds $&a1_vds2 sides $&a1_side1 $&a1_side2
end
if biased_ea eq 0
  echo pair_ea outside its windows: VGS $&ea_vgs VDS $&ea_vds $&ea_vds2 sides $&ea_side1 $&ea_side2
end
if biased_ea_load eq 0
  echo pair_ea_load outside its windows: VSG $&ea_load_vgs VSD $&ea_load_vds $&ea_load_vds2 sides $&ea_load_side1 $&ea_load_side2
end
print biased_a1 biased_ea biased_ea_load

* OFFSETS
* G2 above G1 at balance, in mV
let offset_a1_mv = 1e3 * (v(ga2) - v(ga1))
let offset_ea_mv = 1e3 * (v(ge2) - v(ge1))
let offset_ea_load_mv = 1e3 * (v(gl2) - v(gl1))
print offset_a1_mv offset_ea_mv offset_ea_load_mv
.endc
.end
