#!/usr/bin/env bash
# Runs reg on the schematic of a copy whose error-amplifier pair is cut to 1/8 of its area.
set -euo pipefail
root=$(git -C "$(dirname "$0")" rev-parse --show-toplevel)
copy=${1:-$(mktemp -d)/pair_eighth}

git -C "$root" worktree add --detach "$copy" HEAD >&2
trap 'git -C "$root" worktree remove --force "$copy"' EXIT
cd "$copy"
patch -p1 < "$root/designs/ldo_1v8/studies/pair_eighth.patch" >&2

# PREDICTION
echo "# reg on the schematic of a copy with the error-amplifier pair at 1/8 of its area (pair_eighth.patch)"
echo "# made by designs/ldo_1v8/studies/pair_eighth.sh on commit $(git -C "$root" rev-parse --short HEAD); corner, temp (C), VIN (V), noise_1k_nv"
python3 -c 'import json; figures = json.load(open("designs/ldo_1v8/sizing.json"))["figures"]; print("sizing prediction, worst corner: %.1f" % (figures["noise_faulted_worst_v"] * 1e9))'

# REBUILD
python3 -m designs.ldo_1v8.sizing > /dev/null
python3 designs/ldo_1v8/xschem/draw.py >&2
make -s >&2

# EVERY CORNER POINT
signoff sim signoff/ldo_1v8.toml reg --schematic --samples 0 -j "${JOBS:-2}" --out build/signoff/pair_eighth |
    sed -nE 's/^reg ([a-z]+) temp=([-0-9.]+) vdd=([0-9.]+):.*noise_1k_nv=([0-9.]+).*/\1 \2 \3 \4/p; s/^reg ([a-z]+) temp=([-0-9.]+) vdd=([0-9.]+): (ngspice: .{0,60}).*/\1 \2 \3 void, \4/p'
