* divider ratio of res_divider at VOUT, and the values of res_rz and res_startup
* divider_gain and vout_v of sizing.json
.param vout=1.8 gain=1.47134

* DIVIDER
* VSENSE at VOUT, the ring and R4's foot on VSS; FB is read open, as the error amplifier's gate reads it.
VSENSE top 0 {vout}
VFOOT foot 0 0
XDIV fb top foot res_divider

* RZ AND THE START-UP STRING, each across 1 V
VRZ rz_a 0 1
XRZ rz_a 0 0 res_rz
VSU su_a 0 1
XSU su_a su_1 su_2 su_3 0 0 res_startup

.csparam sized_ratio = {gain - 1}
.csparam vout_v = {vout}

.control
set num_threads=1

* WINDOWS
* The divider current spans 52 to 71 uA over the kit's sheet corners (studies/resistor_check.txt), so the window
* is 40 to 80 uA. FB must sit within 5 % of VOUT over the sized gain.
let current_lo = 40u
let current_hi = 80u
let fb_window = 0.05

op

* OPERATING POINT
let top_a = -i(vsense)
let foot_a = i(vfoot)
let fb_v = v(fb)
let fb_sized = vout_v / (1 + sized_ratio)
let biased = top_a ge current_lo and top_a le current_hi and abs(fb_v / fb_sized - 1) le fb_window
if biased eq 0
  echo res_divider outside its windows: top $&top_a A foot $&foot_a A FB $&fb_v V
end
print top_a foot_a fb_v
print biased

* RATIO
let ratio = (vout_v - fb_v) / fb_v
let ratio_error = ratio / sized_ratio - 1
let r4_ohm = fb_v / foot_a
let r5_ohm = (vout_v - fb_v) / foot_a
let rz_ohm = -1 / i(vrz)
let startup_ohm = -1 / i(vsu)
print ratio ratio_error r4_ohm r5_ohm rz_ohm startup_ohm
.endc
.end
