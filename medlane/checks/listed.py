"""Cells whose matched devices the centroid check reads, and how each group is split."""

import dataclasses

KINDS = ("mos", "pnp", "res")


@dataclasses.dataclass(frozen=True)
class Group:
    cell: str
    sides: tuple                  # (drain net, gate net) of each MOS side, (emitter net, base net) of each PNP side,
                                  # (first end, last end) of each resistor string
    ratio: tuple = (1, 1)         # device count and gate, emitter or body area, side 1 to side 2
    kind: str = "mos"

    @property
    def name(self):
        return f"{self.cell} {self.sides[0][0]}/{self.sides[1][0]}"


PAIR = (("D1", "G1"), ("D2", "G2"))
MIRROR = (("IN", "IN"), ("OUT", "IN"))
# The upper level has a base for each side and the lower level one shared base.
LEVEL_UPPER = (("E1", "B1"), ("EM", "BM"))
LEVEL_LOWER = (("E1", "B"), ("EM", "B"))
# The bandgap's R1 and R2 strings, by their ends
STRINGS_R1R2 = (("TOPB", "E2"), ("VREF", "E3"))

LISTED = (
    Group("pair_a1", PAIR),
    Group("pair_ea", PAIR),
    Group("pair_ea_load", PAIR),
    Group("mirror_n", MIRROR, ratio=(1, 4)),
    Group("mirror_p", MIRROR, ratio=(1, 4)),
    Group("pnp_level_upper", LEVEL_UPPER, ratio=(1, 48), kind="pnp"),
    Group("pnp_level_lower", LEVEL_LOWER, ratio=(1, 48), kind="pnp"),
    Group("res_r1r2", STRINGS_R1R2, ratio=(8, 19), kind="res"),
)
