#!/usr/bin/env bash
# Start-up inrush of the tile on the schematic: VIN steps from 0 V to 5 V in 1 us with every node discharged.
set -euo pipefail
root=$(git -C "$(dirname "$0")" rev-parse --show-toplevel)
work=${1:-$root/build/work/inrush}
corner=${CORNER:-tt}
temp=${TEMP:-27}
mkdir -p "$work"
make -s -C "$root" build/xschem/ldo_1v8.spice >&2

# DECK
cat > "$work/inrush.spice" <<DECK
* ldo_1v8 start-up inrush, $corner $temp C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner
.include $root/build/xschem/ldo_1v8.spice
.temp $temp
VVIN vin 0 pwl(0 0 1u 5)
XDUT vin 0 vout vout ldo_1v8
* MLCC output capacitor, 1 uF with 5 mOhm and 0.5 nH
COUT vout cesr 1u
RESR cesr cesl 5m
LESL cesl 0 0.5n
ILOAD vout 0 dc 0.1m
.control
set num_threads=1
tran 2n 200u uic
let iin = -i(vvin)
meas tran peak_ma max iin
meas tran peak_at_us when iin=peak_ma
let peak_ma = peak_ma * 1000
let peak_at_us = peak_at_us * 1e6
meas tran above_until_us when iin=20m fall=last
let above_until_us = above_until_us * 1e6
meas tran vout_end find v(vout) at=200u
meas tran charge_uc integ iin from=0 to=20u
meas tran vout_20u find v(vout) at=20u
let charge_uc = charge_uc * 1e6
let cap_charge_uc = 1e6 * 1u * vout_20u
print peak_ma peak_at_us above_until_us vout_end charge_uc cap_charge_uc
.endc
.end
DECK

# RUN
cd "$work"
ngspice -b inrush.spice > inrush.out 2>&1 || { tail -20 inrush.out >&2; exit 1; }
if grep -qiE "^error|no such vector|failed" inrush.out; then
    grep -iE "^error|no such vector|failed" inrush.out >&2
    exit 1
fi
for figure in peak_ma peak_at_us above_until_us vout_end charge_uc cap_charge_uc; do
    value=$(sed -nE "s/^$figure += +([-0-9.e+]+).*/\1/p" inrush.out | tail -1)
    [ -n "$value" ] || { echo "no $figure in $work/inrush.out" >&2; exit 1; }
    echo "$corner $temp $figure $value"
done
