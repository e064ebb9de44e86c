* reg stand-in for the tile runs of noise_blocks, res low (parameters_res_low.spice in the real deck)
.include cells.spice
.temp 27
VVIN vin 0 dc 5 ac 1
XDUT vin 0 vout vout ldo_1v8
.control
set num_threads=1
op
let regulating = v(vout) lt 1m
print regulating
noise v(vout) vvin lin 1 1k 1k
let noise_1k_nv = 1e9 * onoise_spectrum
print noise_1k_nv
.endc
.end
