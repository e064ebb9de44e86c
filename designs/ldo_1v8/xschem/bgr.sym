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
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VIN dir=inout}
T {VIN} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
T {VSS} -75 -26 0 0 0.2 0.2 {}
L 7 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VREF dir=out}
T {VREF} 75 -46 0 1 0.2 0.2 {}
L 7 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=IB1 dir=out}
T {IB1} 75 -26 0 1 0.2 0.2 {}
L 7 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=IB2 dir=out}
T {IB2} 75 -6 0 1 0.2 0.2 {}
L 7 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=A1OUT dir=out}
T {A1OUT} 75 14 0 1 0.2 0.2 {}
L 7 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=PG dir=in}
T {PG} 75 34 0 1 0.2 0.2 {}
T {@symname} -40 65 0 0 0.25 0.25 {}
T {@name} -40 -85 0 0 0.25 0.25 {}
