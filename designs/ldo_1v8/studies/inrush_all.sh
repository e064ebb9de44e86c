#!/usr/bin/env bash
# Writes inrush.txt: the start-up inrush at tt 27 C and at ff -40 C, where the pass array is strongest.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(git -C "$here" rev-parse --show-toplevel)
work=${1:-$root/build/work/inrush}
mkdir -p "$work"

# BOTH CORNERS, ONE CORE EACH
CORNER=tt TEMP=27 "$here/inrush.sh" "$work/tt_27" > "$work/tt_27.txt" & typical=$!
CORNER=ff TEMP=-40 "$here/inrush.sh" "$work/ff_-40" > "$work/ff_-40.txt" & fast=$!
wait $typical
wait $fast

{
    echo "# made by designs/ldo_1v8/studies/inrush_all.sh on commit $(git -C "$root" rev-parse --short HEAD)"
    echo "# VIN 0 to 5 V in 1 us, every node at 0 V, 1 uF MLCC, 0.1 mA load; currents in mA, times in us, charge in uC"
    echo "# charge_uc is the VIN charge up to 20 us and cap_charge_uc is 1 uF times VOUT at 20 us"
    cat "$work/tt_27.txt" "$work/ff_-40.txt"
} > "$here/inrush.txt"
