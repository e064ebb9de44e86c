"""Arrays of cap_mim_m3_1 units on one bottom plate, with their top plates strapped."""

import math

from medlane import capacitors
from medlane import tech as techfile
from medlane.cell import Cell, require, tag


def columns_for(units):
    """The divisor of units nearest to its square root, the fewer columns on a tie."""
    return min((count for count in range(1, units + 1) if units % count == 0),
               key=lambda count: (abs(count - math.sqrt(units)), count))


def cap_array(units, w, l, columns=None, name=None, kit="sky130"):
    """units cap_mim_m3_1 of w x l um in full rows: ports TOP (the capm plates) on met4 and BOT (the met3
    plate) on met3.

    No dummy units are drawn: the array is one capacitor that is matched to no other, its outer units differ
    only in the perimeter term of the model (1.3 % of a 30 um unit), and capm has no density rule.
    """
    tech = techfile.load(kit)
    capacitors.check_count(units, "units")
    w_nm, l_nm = capacitors.check_side(w, "w", tech), capacitors.check_side(l, "l", tech)
    if columns is None:
        columns = columns_for(units)
    capacitors.check_count(columns, "columns")
    require(units % columns == 0, "columns", f"{units} units do not fill rows of {columns}")
    cell = Cell(name or f"cap_array_u{units}_w{tag(w_nm)}_l{tag(l_nm)}", tech, pins=["TOP", "BOT"])
    return capacitors.finish(cell, w_nm, l_nm, columns, units // columns)
