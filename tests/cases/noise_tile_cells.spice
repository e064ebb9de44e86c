* ldo_1v8 stand-in for the tile runs of noise_blocks, one kit resistor at the low resistor corner

* KIT RESISTOR
* Two plain heads of 0.875*188.2/(5.674 + 1.41) ohm and a behavioural 1700 ohm body, which ngspice gives no
* noise, as in the kit at L = 5.7332 and res low.
.subckt sky130_fd_pr__res_xhigh_po_5p73 r0 r1 sub mult=1 l=1
rend1 r0 t1 23.246047
rend2 t2 r1 23.246047
bbody t1 t2 i = v(t1, t2) / 1700
.ends

.subckt ldo_1v8 VIN VSS VOUT VSENSE
* The 1 Gohm feed adds 0.003 % to the noise power at VOUT.
RFEED VIN VOUT 1G
XR4 VOUT VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=5.7332 mult=1 m=1
.ends
