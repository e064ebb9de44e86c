"""Cells whose matched devices the centroid check reads, and how each group is split."""

import dataclasses


@dataclasses.dataclass(frozen=True)
class Group:
    cell: str
    sides: tuple                  # (drain net, gate net) of each side
    ratio: tuple = (1, 1)         # device count and gate area, side 1 to side 2

    @property
    def name(self):
        return f"{self.cell} {self.sides[0][0]}/{self.sides[1][0]}"


PAIR = (("D1", "G1"), ("D2", "G2"))
MIRROR = (("IN", "IN"), ("OUT", "IN"))

LISTED = (
    Group("pair_a1", PAIR),
    Group("pair_ea", PAIR),
    Group("pair_ea_load", PAIR),
    Group("mirror_n", MIRROR, ratio=(1, 4)),
    Group("mirror_p", MIRROR, ratio=(1, 4)),
)
