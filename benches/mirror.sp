* mirror ratio of mirror_n and mirror_p with the output at mid-supply
.param iref=5u

VDD vdd 0 {vdd}
VMID mid 0 {vdd / 2}

* NMOS MIRROR
XN inn outn 0 mirror_n
IREFN vdd inn {iref}
VSENSEN mid outn 0

* PMOS MIRROR
XP inp outp vdd mirror_p
IREFP inp 0 {iref}
VSENSEP outp mid 0

.control
op
let ratio_n = i(vsensen) / 5u
let ratio_p = i(vsensep) / 5u
print ratio_n
print ratio_p
print v(inn)
print v(inp)
.endc
.end
