# Medlane

Medlane is a Python library that draws SKY130 thick-oxide analog layout with `klayout.db`. Every device is drawn from the kit's periphery rules; no kit PCell or kit cell is used. A generator takes sizes and returns a cell: its layout, its ports and its SPICE subcircuit, which is written from the sizes and not from the geometry, so LVS compares two independent views.

The library is proved on `ldo_1v8`, a low-noise 1.8 V regulator tile (VIN 2.5 to 5 V, 0 to 20 mA, 1 µF off-chip) built only from Medlane cells. VOUT is held within 1.728 to 1.872 V only while VIN stays within 2.5 to 5.0 V. After VIN dips below 2.5 V and returns, VOUT can rise above 1.872 V at light load until the load and the divider discharge the output capacitor, longest with the smallest capacitor (0.47 µF), because the pass device cannot sink current. The plan of the tile and its blocks is kept with the project's specification, and `doc/design_review.rst` holds the review of that plan.

## Set-up

The library needs Python 3.11 or newer with `klayout` and `numpy`, and the tests add `pytest`, `scipy` and `spicelib`. Sign-off needs `signoff` on the PATH, with Magic, netgen, KLayout and ngspice, and the SKY130 kit in `$PDK_ROOT/sky130A`.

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
| `medlane.devices` | nfet_g5v0d10v5 and pfet_g5v0d10v5 rows with fingers and dummies, the pnp_05v5 unit, res_xhigh_po segments, cap_mim_m3_1 units, p+ and n+ taps, cut arrays, via stacks |
| `medlane.blocks` | guard rings, current mirrors, common-centroid pairs, centroid PNP arrays, resistor and MIM arrays, the pass-device array |
| `medlane.checks` | the centroid check of matched devices |

Sizes are given in µm and drawn in whole nanometres on the 5 nm grid. A size below a rule minimum, off the grid or of the wrong type raises `SizeError` with the parameter's name.

## Primitive cells

`signoff/medlane.toml` lists the cells below. Each is DRC-clean in the kit's KLayout deck and Magic's full rules, matches its netlist in LVS and extracts. The mirrors and the pass array are also held to rows of their own, run on the extracted netlists at every corner, at −40, 27 and 125 °C and at VDD of 2.5 and 5.0 V. The worst figures below come from `signoff run signoff/medlane.toml` at commit 6474ee2, which ended SIGNOFF PASS with the centroid_moved fault caught.

| Cell | Contents | Row | Worst figure |
|---|---|---|---|
| `nfet_w2_l0p5_nf4_dummies_ring` | nfet 4 × 2/0.5 µm with dummies, p+ ring | | |
| `pfet_w2_l0p5_nf4_dummies_ring` | pfet 4 × 2/0.5 µm with dummies, n+ ring in its n-well | | |
| `guard_ring_p` | p+ ring on VSS around a ringed pfet in its n-well | | |
| `guard_ring_n` | n+ ring in an annular n-well on VDD around a ringed nfet | | |
| `mirror_n` | nfet 1:4 mirror, 4/4 µm fingers, p+ ring | ratio 3.9 to 4.1 at 5 µA, OUT at VDD/2 | 4.053 (ff, 125 °C, 5.0 V) |
| `mirror_p` | pfet 1:4 mirror, 4/4 µm fingers, n+ ring | ratio 3.9 to 4.1 at 5 µA, OUT at VDD/2 | 4.079 (ff, 125 °C, 5.0 V) |
| `pass_array` | 120 pfet fingers of 10/0.5 µm in 4 rows, n+ and p+ rings, extracted with wire resistance | at least 20 mA with the gate at 0.3 V and 0.7 V of dropout | 39.96 mA (ss, 125 °C, 2.5 V) |
| `pair_a1` | A1 pair MA1/MA2, nfet 8 + 8 units of 25/10 µm in two cross-quad rows, p+ ring | offset within ±1.538 mV, 3σ of 40 samples at tt, 27 °C | −0.775 to 0.703 mV |
| `pair_ea` | error-amplifier pair MN1/MN2, nfet 8 + 8 units of 12.5/5 µm, p+ ring | offset within ±3.853 mV, as above | −1.645 to 1.773 mV |
| `pair_ea_load` | error-amplifier load MP1/MP2, pfet 2 + 2 units of 4/5 µm, n+ ring | offset within ±10.709 mV, as above | −8.854 to 8.924 mV |
| `pnp_level_upper` | Q1 and Q2, pnp_05v5 1:48 in a 7 × 7 core with 32 dummies, split bases (ports E1 EM B1 BM C) | ΔVEB over VT·ln 48 within 1.00 to 1.04, every corner, and 3σ of 40 samples at tt | 1.0145 to 1.0197; 3σ 1.0137 to 1.0185 |
| `pnp_level_lower` | Q4 and Q5, the same array with one base (ports E1 EM B C) | as above | 1.0145 to 1.0197; 3σ 1.0148 to 1.0177 |
| `pnp_unit` | Q3, one unit in a ring of eight dummies (ports E1 B C) | | |
| `res_r1r2` | R1 (8) and R2 (19) positions, each two res_xhigh_po 5.73 × 14.11 µm devices in parallel, in two mirrored rows of the same symmetric order with a dummy at each end | R2/R1 within ±0.2 % of 19/8, every corner; 3σ of 40 samples within ±0.797 % | −0.019 to −0.010 %; 3σ −0.530 to +0.433 % |
| `res_divider` | R4 (53) and R5 (25) segments of 5.73 × 1.0 µm, folded, tap FB | R5/R4 within ±0.2 % of 0.47134 | 0.47150 (+0.035 %) |
| `res_rz` | Rz, 16 segments of 0.35 × 11.045 µm, folded | | |
| `res_startup` | start-up string, 40 segments of 0.35 × 33.925 µm with taps after 10, 20 and 30 | | |
| `cap_cc_ea` | Miller capacitor, 66 cap_mim_m3_1 units of 30 × 30 µm | capacitance over the kit device's, 1.00 to 1.05 | 1.0032 to 1.0041 |
| `cap_cc_a1` | A1 capacitor, 19 units of 20 × 20 µm | as above | 1.0047 to 1.0060 |

The pass array's wires and cut arrays are sized for 20 mA from the kit's current limits at 90 °C, halved for 125 °C. Its worst ratio of current to limit is 0.9996, on the met3 buses.

### Matched pairs

`medlane.blocks.pair` places the units of both sides in rows in a cross-quad order (AABBBBAA over BBAAAABB), so both gate-area centroids fall on the array centre in x and y. A dummy ends every row, and the gates, drains and common source each leave on their own strap with mirrored wiring. The sizes come from `designs/ldo_1v8/sizing.json`. Ports are `G1 G2 D1 D2 S` and the ring's net (`VSS` for nfet, `VDD` for pfet). The cells measure 6496.7, 2041.2 and 494.9 µm².

The offset bench (`benches/pair_offset.sp`) biases each extracted pair at its tail current (10, 5 and 5 µA), loads both drains equally and drives G2 until the drain currents balance. Each limit is the pair's share of the VOUT budget's 15 mV mismatch line, split equally in power over seven terms and divided by the gain from the pair's input to VOUT, as the sizing report prints it. The measured σ agrees with the Pelgrom estimate from the kit's mismatch parameters, √2·A/√(W·L·units) with A = 8.2 mV·µm (nfet) and 12 mV·µm (pfet), within 0.95 to 1.10 on the extracted pairs (`designs/ldo_1v8/studies/pair_offset_check.txt`).

| Pair | Gain to VOUT | Limit at the input (3σ) | Pelgrom σ | Extracted σ |
|---|---|---|---|---|
| `pair_a1` | 3.684 | 1.538 mV | 0.259 mV | 0.246 mV |
| `pair_ea` | 1.471 | 3.853 mV | 0.519 mV | 0.570 mV |
| `pair_ea_load` | 0.529 | 10.709 mV | 2.683 mV | 2.963 mV |

### PNP arrays

`medlane.devices.pnp` draws the pnp_05v5 unit from the rules: a 3.40 × 3.40 µm p+ emitter, the only size that Magic extracts as the modelled `sky130_fd_pr__pnp_05v5_W3p40L3p40`, in its own n-well with an n+ base ring, and a p+ collector ring. Units sit at a pitch of 6.39 µm and share their collector bands. Two emitters in one n-well extract as one device, so every unit has a well of its own. `medlane.blocks.pnp_array` places the single unit at the centre and the group in opposite pairs around it, so both emitter centroids fall on the centre, and closes the core with a ring of dummies whose emitter and base are on the collector. The pnp bench (`benches/pnp.sp`) drives both emitters of each extracted level with the branch current of 10 µA and prints ΔVEB over VT·ln 48 at the temperature read back in the deck. At tt and 27 °C that is 101.77 mV against 100.13 mV by hand (`designs/ldo_1v8/studies/pnp_check.txt`).

### Resistors and capacitors

`medlane.devices.resistor` draws a res_xhigh_po segment in one of the kit's model widths, with contacted heads, and Magic extracts it as the modelled device with the drawn length. Long resistors are strings of equal segments with a dummy at each end, so their values come from the segment length and count that the kit's head and body formula gives (`designs/ldo_1v8/studies/resistor_check.txt` compares the extracted R4, R5, Rz and start-up string with hand values within 0.01 %). `res_r1r2` orders its positions ABBBBABBBBABABABABBBBABBBBA, which reads the same from both ends, so both strings' centroids fall on the row's centre. Each position is two devices in parallel in two mirrored rows, so the resistors have four times the area of single 7.01 µm segments, and the kit's estimate for R2/R1 falls from 0.909 % to 0.457 % at 3σ, inside the ±0.797 % share of the budget that the sizing code gives it. The MIM arrays strap every unit's top plate through a met4 strip rather than a full plate, because Magic counts met4 over met3 as capacitance between the plates.

| Cell | Area (µm²) |
|---|---|
| `res_r1r2` | 10616 |
| `res_divider` | 4110.0 |
| `res_rz` | 320.4 |
| `res_startup` | 1541.3 |
| `cap_cc_ea` | 62849 |
| `cap_cc_a1` | 8059.3 |

### Centroid check

`make check-centroid` runs `medlane.checks.centroid` on every cell listed in `medlane/checks/listed.py`. It extracts the thick-oxide MOS devices of the GDS with klayout.db's `LayoutToNetlist`, without combining fingers, groups them by drain and gate net, and fails when the two sides' gate-area centroids differ by more than 5 nm in x or y, or when their device counts or gate areas break the listed ratio (1:1 for the pairs, 1:4 for the mirrors, 1:48 for the PNP levels, whose emitters are grouped by area). In the hand-worked case of `tests/test_centroid.py`, side D1 has gates of 2 µm² centred at (500, 1000) nm and 1 µm² at (6500, 500) nm, so its centroid is (2500, 833) nm, and side D2 mirrors it at (7500, 833) nm. The check prints exactly these figures and fails on the 5000 nm in x. On the built cells every group passes with both centroids equal to the nm (for example `pair_a1` at (51595, 29215) nm).

The planted fault `centroid_moved` (`tests/faults/centroid_moved.patch`) moves the first unit of side A of every pair one device pitch along its row. `signoff run signoff/medlane.toml` applies it to a copy, rebuilds the GDS with `make layout` and requires `make check-centroid` to fail with `pair_a1 D1/D2 FAIL: D1 at (50309, 29215) nm, D2 at (51595, 29215) nm, apart by 1286 nm in x (limit 5 nm)`.

## The regulator at schematic level

The sizing package `designs/ldo_1v8/sizing/` sizes the tile from the kit's ngspice operating points. `python3 -m designs.ldo_1v8.sizing`, run from the repository root with `PDK_ROOT` set, writes `sizing.json` and the report `sizing.txt` beside it and prints the report. The operating points are cached in `sizing_points.json`, and `--refresh` simulates them again. A test holds both outputs to their committed bytes, and `make` fails when the committed files differ from what the code writes. The xschem schematics of `bgr`, `error_amp` and `ldo_1v8` in `designs/ldo_1v8/xschem/` are drawn as circuits and carry those sizes. Open one with `xschem --rcfile designs/ldo_1v8/xschem/xschemrc designs/ldo_1v8/xschem/bgr.sch`. `place.py` wrote their placement and wiring once, and `draw.py` renews only the sizes from `sizing.json`. A resistor drawn as parallel devices (R1 and R2) has one instance for each device, because ngspice ignores `m` on the kit's behavioural resistor. Redrawn, the tile gave the same `reg` figures at tt, 27 °C and 2.5 V as the typed-out sheets of commit e2e7f80 with each paired resistor written as two devices, to every printed digit (`signoff sim signoff/ldo_1v8.toml reg --schematic --corner tt --at temp=27 --at vdd=2.5`: Iq 149.69 µA, VOUT 1.8037 to 1.8039 V, noise 316.43 nV/√Hz). The `reg` bench then measures the locked rows at ten operating points. Each point is checked against windows from the sizing code before any figure is taken, and the bench prints `regulating` (1 or 0), which the rows `block_regulating` and `block_regulating_mc` hold at 1.

The figures below are the worst of `signoff run signoff/ldo_1v8.toml` at commit 6474ee2, on the schematic at all 18 corner points and, for `vout_mc`, in 40 samples at each of −40, 27 and 125 °C at tt and 2.5 V. No run was void, and every point and sample regulated. The layout is not drawn yet, so sign-off still lists these rows.

| Row | Limit | Worst on the schematic |
|---|---|---|
| `vout` | 1.728 to 1.872 V | 1.7955 V (ss, 125 °C, 5.0 V) |
| `vout_mc` | 1.728 to 1.872 V, mean ± 3σ | 1.7842 to 1.8168 V (3σ 12.2 to 12.8 mV) |
| `load_reg` | at most 0.5 % | 0.0202 % (ff, 125 °C, 5.0 V) |
| `line_reg` (stretch) | at most 0.1 %/V | 0.0076 %/V (ff, −40 °C, 2.5 V) |
| `iq` | at most 300 µA | 212.2 µA (ff, 125 °C, 5.0 V) as ngspice runs the kit, which drops the res_xhigh_po temperature coefficient; the sizing code gives 260.0 µA at ff, 125 °C, 5.0 V with it (`sizing.txt`, QUIESCENT CURRENT) |
| `psrr_1k` | at least 40 dB | 46.19 dB (ss, 125 °C, 2.5 V) |
| `psrr_100k` (stretch) | at least 30 dB | 45.42 dB (ff, 125 °C, 2.5 V) |
| `noise_1k` | at most 500 nV/√Hz | 331.1 nV/√Hz (ff, −40 °C, 5.0 V) |
| `noise_1k_stretch` (stretch) | at most 250 nV/√Hz | 331.1 nV/√Hz, missed at every point |

One `reg` run at one corner point takes about 2 s of one core (timed in the CI section below).

The block benches `bgr` and `error_amp` hold each block to rows of the project's own, each derived from the budgets of the plan, and prove their operating points in the same way (`biased`). The worst figures below come from the same run at all 18 corner points.

| Row | Limit | Worst on the schematic |
|---|---|---|
| `block_vref` | 1.208 to 1.239 V | 1.2202 V (ss, 125 °C, 2.5 V) |
| `block_vref_spread` | at most 10.8 mV over −40 to 125 °C | 5.59 mV (ss, 2.5 V) as ngspice runs the kit, which drops the res_xhigh_po temperature coefficient; with the kit's coefficient the row fails at every corner, and it stays listed (`miss:vref_spread_drift`) |
| `block_a1_pm` | at least 45° | 55.0° (ff, −40 °C, 2.5 V) |
| `block_ea_gain` | at least 53.6 dB | 65.09 dB (ff, 125 °C, 5.0 V) |
| `block_ea_zero` | at most 1512 Hz | 1373 Hz (ff, 27 °C, 5.0 V) |

## CI

`.ci/run` installs the Python packages, runs `make`, `make test` and both sign-off configurations whole, and prints the elapsed time of each group and `signoff/pending`. It must finish within 60 minutes on two cores.

The times below are from `taskset -c 0,1 bash .ci/run` on a clean clone of commit 6806bbf with an empty HOME, while other work ran on the machine's other cores. The `ldo_1v8` run simulates the `reg` bench on the schematic at 18 corner points and 120 mismatch samples, and the `bgr` and `error_amp` benches at 18 points each (174 runs). One `reg` run at one point took 1.9 s of wall time on one core (`signoff sim signoff/ldo_1v8.toml reg --schematic --corner tt --at temp=27 --at vdd=2.5 -j 1`, timed at commit d4f730e).

| Group | Time |
|---|---|
| install | 8 s |
| build, with the check of the committed sizing | 4 s |
| `make check-centroid` | 2 s |
| tests (1483) | 42 s |
| `signoff run signoff/medlane.toml` (19 cells, their benches and one planted fault) | 78 s |
| `signoff run signoff/ldo_1v8.toml` (174 runs) | 97 s |
| total | 231 s |
