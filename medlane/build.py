"""Writes the GDS and netlist of every cell that signoff/medlane.toml lists."""

import argparse
import pathlib

from medlane import blocks, devices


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
