"""Writes the GDS and netlist of every cell that signoff/medlane.toml lists."""

import argparse
import json
import pathlib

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
