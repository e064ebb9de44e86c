* Schematic stand-in of both PNP levels: the kit's pnp_05v5 unit, repeated once for E1 and 48 times for EM.
* The kit subcircuit's ports are collector, base, emitter. The upper level has a base for each side.

.subckt pnp_level_upper E1 EM B1 BM C
XQ1 C B1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM1 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM2 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM3 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM4 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM5 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM6 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM7 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM8 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM9 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM10 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM11 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM12 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM13 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM14 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM15 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM16 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM17 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM18 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM19 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM20 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM21 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM22 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM23 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM24 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM25 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM26 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM27 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM28 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM29 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM30 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM31 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM32 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM33 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM34 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM35 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM36 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM37 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM38 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM39 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM40 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM41 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM42 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM43 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM44 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM45 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM46 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM47 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM48 C BM EM sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_level_upper

.subckt pnp_level_lower E1 EM B C
XQ1 C B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM1 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM2 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM3 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM4 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM5 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM6 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM7 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM8 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM9 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM10 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM11 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM12 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM13 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM14 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM15 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM16 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM17 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM18 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM19 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM20 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM21 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM22 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM23 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM24 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM25 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM26 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM27 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM28 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM29 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM30 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM31 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM32 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM33 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM34 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM35 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM36 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM37 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM38 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM39 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM40 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM41 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM42 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM43 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM44 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM45 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM46 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM47 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM48 C B EM sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_level_lower
