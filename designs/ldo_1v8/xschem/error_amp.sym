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
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VIN dir=inout}
T {VIN} -75 -56 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
T {VSS} -75 -36 0 0 0.2 0.2 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=REF dir=in}
T {REF} -75 -16 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=FB dir=in}
T {FB} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=IB1 dir=in}
T {IB1} -75 24 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=IB2 dir=in}
T {IB2} -75 44 0 0 0.2 0.2 {}
L 7 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=GATE dir=out}
T {GATE} 75 -56 0 1 0.2 0.2 {}
T {@symname} -40 75 0 0 0.25 0.25 {}
T {@name} -40 -95 0 0 0.25 0.25 {}
