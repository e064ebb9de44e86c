* pass_array current at 0.7 V of dropout with its gate at 0.3 V
VIN vin 0 {vdd}
VOUT vout 0 {vdd - 0.7}
VGATE gate 0 0.3
XPASS gate vin vout 0 pass_array

.control
op
let current_ma = i(vout) * 1000
print current_ma
.endc
.end
