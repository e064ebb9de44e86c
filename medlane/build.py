"""Writes the GDS and netlist of every cell that signoff/medlane.toml lists."""

import argparse
import importlib.util
import json
import pathlib
import re
import sys

from medlane import bipolar, blocks, devices
from medlane.devices import FLAVOURS

SIZING = pathlib.Path(__file__).resolve().parents[1] / "designs" / "ldo_1v8" / "sizing.json"
PAIRS = {
    "pair_a1": ("bgr", "MA1", "MA2"),
    "pair_ea": ("error_amp", "MN1", "MN2"),
    "pair_ea_load": ("error_amp", "MP1", "MP2"),
}
# The upper level's unit and group sit on different bases (E4 and E5), so its array splits them.
PNPS = {
    "pnp_level_upper": ("bgr", "Q1", "Q2", "split"),
    "pnp_level_lower": ("bgr", "Q4", "Q5", "shared"),
    "pnp_unit": ("bgr", "Q3", None, "shared"),
}

# The bandgap's R1 and R2 share one row of equal segments, named as in bgr.sch.
RATIOS = {
    "res_r1r2": ("bgr", (("R1", "TOPB", "E2"), ("R2", "VREF", "E3"))),
}


def sized_pair(name, sizing=SIZING):
    """A pair cell drawn at the sizes of its two devices in the design's sizing."""
    block, first, second = PAIRS[name]
    devices = json.loads(pathlib.Path(sizing).read_text())["devices"][block]
    sizes = [devices[first], devices[second]]
    keys = ("model", "W", "L", "nf", "mult")
    if any(key not in size for size in sizes for key in keys):
        raise ValueError(f"{name}: {block} {first} and {second} need {', '.join(keys)} in {sizing}")
    if [sizes[0][key] for key in keys] != [sizes[1][key] for key in keys]:
        raise ValueError(f"{name}: {block} {first} and {second} differ in size, so they are no matched pair")
    size = sizes[0]
    kinds = [kind for kind, flavour in FLAVOURS.items() if flavour.device.endswith(f"__{size['model']}")]
    if not kinds or size["nf"] != 1:
        raise ValueError(f"{name}: {size['model']} with nf={size['nf']} is not a one-finger thick-oxide MOS")
    return blocks.pair(kinds[0], size["W"], size["L"], size["mult"], name=name)


def sized_pnp(name, sizing=SIZING):
    """A PNP array cell with the unit and group of its devices in the design's sizing."""
    block, first, second, bases = PNPS[name]
    devices = json.loads(pathlib.Path(sizing).read_text())["devices"][block]
    sizes = [devices[first]] + ([devices[second]] if second else [])
    if any(key not in size for size in sizes for key in ("model", "m")):
        raise ValueError(f"{name}: {block} {first} and {second} need model and m in {sizing}")
    models = {size["model"] for size in sizes}
    emitters = [size for size, model in bipolar.MODELS.items() if model.endswith(f"__{sizes[0]['model']}")]
    if len(models) != 1 or not emitters:
        raise ValueError(f"{name}: {', '.join(sorted(models))} is not one modelled pnp unit")
    if sizes[0]["m"] != 1:
        raise ValueError(f"{name}: {block} {first} has m={sizes[0]['m']}, not the single unit")
    ratio = sizes[1]["m"] if second else 0
    return blocks.pnp_array(ratio, name=name, bases=bases, emitter=emitters[0] / 1000)


def sized_ratio(name, sizing=SIZING):
    """An interleaved resistor array with the segments of its strings in the design's sizing."""
    block, ends = RATIOS[name]
    devices = json.loads(pathlib.Path(sizing).read_text())["devices"][block]
    strings, sizes = [], set()
    for label, first, last in ends:
        parts = [devices[key] for key in sorted(devices) if re.fullmatch(rf"{label}[A-Z]", key)]
        if not parts or any(key not in part for part in parts for key in ("model", "W", "L")):
            raise ValueError(f"{name}: {block} {label} needs segments {label}A, {label}B ... with model, W and L in {sizing}")
        sizes |= {(part["model"], part["W"], part["L"], part.get("mult", 1)) for part in parts}
        strings.append((label, len(parts), first, last))
    if len(sizes) != 1:
        raise ValueError(f"{name}: the segments of {' and '.join(label for label, *_ in ends)} differ in size")
    model, width, length, parallel = sizes.pop()
    if not model.startswith("res_xhigh_po_"):
        raise ValueError(f"{name}: {model} is not a res_xhigh_po segment")
    return blocks.resistor_array(width, length, strings, name=name, parallel=parallel)


# FOLDED RESISTORS
# Each sized resistor is a string of equal segments, with taps at the nets between the devices it joins. A segment
# count is chosen for a near-square row; the segment's length then follows from the kit's head and body formula,
# because every extra segment adds a pair of heads. The divider's two arms share one segment, so R5/R4 is the
# count ratio 25/53, 0.08 % above the sized one with the heads included.
SIZING_PACKAGE = SIZING.with_name("sizing")
FOLDED = {
    "res_rz": ("error_amp", "RZ", (("RZ", 16, "NZ"),), "N1"),
    "res_startup": ("bgr", "RS", (("RSUA", 10, "VIN"), ("RSUB", 10, "RSU_1"), ("RSUC", 10, "RSU_2"),
                                   ("RSUD", 10, "RSU_3")), "X"),
    "res_divider": ("ldo_1v8", "R", (("R4", 53, "VSS"), ("R5", 25, "FB")), "VSENSE"),
}
DIVIDER_TOLERANCE = 0.002


def kit_resistance():
    """The sizing package's res_xhigh_po formulas: resistance(w, l) and resistor_length(w, value, name)."""
    name = "ldo_1v8_sizing"
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, SIZING_PACKAGE / "__init__.py",
                                                      submodule_search_locations=[str(SIZING_PACKAGE)])
        module = importlib.util.module_from_spec(spec)
        # The package's own relative imports look their parent up by name, so it is registered first.
        sys.modules[name] = module
        try:
            spec.loader.exec_module(module)
        except BaseException:
            del sys.modules[name]
            raise
    module = sys.modules[name]
    return module.resistance, module.resistor_length


def folded_plan(name, sizing=SIZING):
    """Width, segment length in um, segment counts and nets of a folded resistor cell."""
    block, label, parts, last = FOLDED[name]
    devices = json.loads(pathlib.Path(sizing).read_text())["devices"][block]
    resistance, resistor_length = kit_resistance()
    sizes = []
    for device, _, _ in parts:
        size = devices.get(device)
        if size is None or any(key not in size for key in ("model", "W", "L")):
            raise ValueError(f"{name}: {block} {device} needs model, W and L in {sizing}")
        if not size["model"].startswith("res_xhigh_po_"):
            raise ValueError(f"{name}: {block} {device} is a {size['model']}, not a res_xhigh_po")
        sizes.append(size)
    if len({size["W"] for size in sizes}) != 1:
        raise ValueError(f"{name}: {', '.join(device for device, *_ in parts)} differ in width")
    width = sizes[0]["W"]
    values = [resistance(width, size["L"]) for size in sizes]
    counts = [count for _, count, _ in parts]
    length = resistor_length(width, sum(values) / sum(counts), name)
    drawn = resistance(width, length)
    for (device, count, _), value in zip(parts, values):
        if abs(count * drawn / value - 1) > DIVIDER_TOLERANCE / 2:
            raise ValueError(f"{name}: {count} segments of {length} um give {count * drawn:.0f} ohm for {device}, "
                             f"not its {value:.0f} ohm")
    taps, total = {}, 0
    for _, count, first in parts[1:]:
        total += parts[len(taps)][1]
        taps[total] = first
    return {"w": width, "l": length, "segments": sum(counts), "label": label, "first": parts[0][2], "last": last,
            "taps": taps, "counts": {device: count for device, count, _ in parts}, "values": values,
            "drawn": [count * drawn for count in counts]}


def sized_folded(name, sizing=SIZING):
    """A folded resistor cell with the segments its plan gives."""
    plan = folded_plan(name, sizing)
    cell = blocks.resistor_array(plan["w"], plan["l"], [(plan["label"], plan["segments"], plan["first"], plan["last"],
                                                         plan["taps"])], name=name)
    cell.info["plan"] = plan
    return cell


# MIM ARRAYS
# Each array is the sized device's MF units of its W x L, and the cell's TOP is the schematic's first terminal.
CAPS = {
    "cap_cc_ea": ("error_amp", "CC"),
    "cap_cc_a1": ("bgr", "CC"),
}


def sized_cap(name, sizing=SIZING):
    """A MIM array cell with the units of its capacitor in the design's sizing."""
    block, label = CAPS[name]
    size = json.loads(pathlib.Path(sizing).read_text())["devices"][block][label]
    if any(key not in size for key in ("model", "W", "L", "MF")):
        raise ValueError(f"{name}: {block} {label} needs model, W, L and MF in {sizing}")
    if size["model"] != "cap_mim_m3_1":
        raise ValueError(f"{name}: {size['model']} is not a cap_mim_m3_1")
    return blocks.cap_array(size["MF"], size["W"], size["L"], name=name)


def library():
    """The sign-off cells, each drawn from its sizes here."""
    return [
        blocks.ringed(devices.mos("nfet", 2, 0.5, 4), "p", "B"),
        blocks.ringed(devices.mos("pfet", 2, 0.5, 4), "n", "B"),
        blocks.ringed(blocks.ringed(devices.mos("pfet", 2, 0.5, 2), "n", "VDD"), "p", "VSS", name="guard_ring_p"),
        blocks.ringed(blocks.ringed(devices.mos("nfet", 2, 0.5, 2), "p", "VSS"), "n", "VDD", well="annular",
                      name="guard_ring_n"),
        blocks.mirror("nfet", 4, 4, 4, name="mirror_n"),
        blocks.mirror("pfet", 4, 4, 4, name="mirror_p"),
        blocks.pass_array(),
        *(sized_pair(name) for name in PAIRS),
        *(sized_pnp(name) for name in PNPS),
        *(sized_ratio(name) for name in RATIOS),
        *(sized_folded(name) for name in FOLDED),
        *(sized_cap(name) for name in CAPS),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build", type=pathlib.Path)
    args = parser.parse_args(argv)
    for cell in library():
        cell.write(args.folder)
        print(f"wrote {cell.name}")


if __name__ == "__main__":
    main()
