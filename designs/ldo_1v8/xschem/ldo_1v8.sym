v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
description="written by symbols.py"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 80 -30 80 30 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VIN dir=inout}
T {VIN} -75 -16 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VSS dir=inout}
T {VSS} -75 4 0 0 0.2 0.2 {}
L 7 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VOUT dir=out}
T {VOUT} 75 -16 0 1 0.2 0.2 {}
L 7 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VSENSE dir=in}
T {VSENSE} 75 4 0 1 0.2 0.2 {}
T {@symname} -40 35 0 0 0.25 0.25 {}
T {@name} -40 -55 0 0 0.25 0.25 {}
