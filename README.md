# Medlane

Medlane is a Python library that draws SKY130 thick-oxide analog layout with `klayout.db`. Every device is drawn from the kit's periphery rules; no kit PCell or kit cell is used. A generator takes sizes and returns a cell: its layout, its ports and its SPICE subcircuit, which is written from the sizes and not from the geometry, so LVS compares two independent views.

The library is proved on `ldo_1v8`, a low-noise 1.8 V regulator tile (VIN 2.5 to 5 V, 0 to 20 mA, 1 µF off-chip) built only from Medlane cells. The plan of the tile and its blocks is kept with the project's specification, and `doc/design_review.rst` holds the review of that plan.

## Set-up

The library needs Python 3.10 or newer with `klayout` and `numpy`, and the tests add `pytest`, `scipy` and `spicelib`. Sign-off needs `signoff` on the PATH, with Magic, netgen, KLayout and ngspice, and the SKY130 kit in `$PDK_ROOT/sky130A`.

Build every layout and netlist from source (the main job):

    python3 -m pip install '.[test]' && make

Run the tests:

    make test

`make` writes `build/gds/CELL.gds` and `build/spice/CELL.spice` for every cell that `signoff/medlane.toml` lists.

## Sign-off

`signoff` is the project's sign-off tool. Each configuration runs whole from the project's root:

    signoff run signoff/medlane.toml
    signoff run signoff/ldo_1v8.toml

Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the one list of what is not met or not built yet.

The specification is locked. The limits and the first pending list were copied from the lock with

    rsync -rl --exclude pending ../shared/lock/ .
    cp ../shared/lock/signoff/pending signoff/pending

and `signoff lock` compares the project's copies with the lock. `signoff/medlane.toml` includes `signoff/medlane.limits.toml`, and `signoff/ldo_1v8.toml` includes `signoff/ldo_1v8.limits.toml`.

## Library

| Module | Contents |
|---|---|
| `medlane.tech` | GDS layers, rule values named after the kit's periphery rules, current limits |
| `medlane.cell` | the cell: layout, ports, subcircuit, size checks |
| `medlane.devices` | nfet_g5v0d10v5 and pfet_g5v0d10v5 rows with fingers and dummies, cut arrays, via stacks |
| `medlane.blocks` | guard rings, current mirrors, the pass-device array |

Sizes are given in µm and drawn in whole nanometres on the 5 nm grid. A size below a rule minimum, off the grid or of the wrong type raises `SizeError` with the parameter's name.

## CI

`.ci/run` installs the Python packages, runs `make`, `make test` and both sign-off configurations whole, and prints the elapsed time of each group and `signoff/pending`. It must finish within 60 minutes on two cores.
