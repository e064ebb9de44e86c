"""The cap_mim_m3_1 unit: a capm top plate over a met3 bottom plate, contacted to met4 through via3."""

import klayout.db as db

from medlane import tech as techfile
from medlane.cell import Cell, nm, require, tag, um
from medlane.devices import fit

MODEL = "sky130_fd_pr__cap_mim_m3_1"
VIA3, VIA3_SPACE = 200, 200      # via3.1, via3.2
STRIP = 400                      # met4 over the via3 column of a unit
BAND = 1000                      # met3 strip below the array that carries BOT
BUS = 1000                       # met4 bus above the array that carries TOP
# Layers whose edges may not lie under a capm (capm.10 of the kit's periphery rules)
NO_EDGES_UNDER = ("nwell", "diff", "tap", "poly", "li", "met1")


def check_side(value, parameter, tech):
    size = nm(value, parameter)
    least = tech.rule("capm.1")
    require(size >= least, parameter, f"{um(size)} um is below the capm width of capm.1 ({um(least)} um)")
    return size


def check_count(value, parameter):
    require(isinstance(value, int) and not isinstance(value, bool), parameter, f"{value!r} is not a whole number")
    require(value >= 1, parameter, f"{value} is below one unit")
    return value


def draw(cell, w, l, columns, rows):
    """columns x rows units of w x l nm on one met3 bottom plate, with the top plates strapped on met4.

    The lower left capm's corner is the origin. Returns the capm boxes, row by row from the bottom."""
    tech = cell.tech
    gap = tech.rule("capm.2a")
    enclosure = tech.rule("capm.3")
    inset = tech.rule("capm.4")
    require(w >= STRIP, "w", f"{um(w)} um is below the {um(STRIP)} um met4 strip")

    # TOP PLATES
    # Each capm is contacted along one via3 column under a narrow met4 strip. Magic counts met4 over met3 as
    # wiring between the plates even where the capm lies between them, which over a whole plate adds 4.3 % to
    # the device, so met4 covers as little of the capm as the contact needs.
    capms = []
    for row in range(rows):
        for column in range(columns):
            x, y = column * (w + gap), row * (l + gap)
            capms.append(cell.box("capm", x, y, x + w, y + l))
            middle = x + (w - VIA3) // 2 // tech.grid * tech.grid
            for bottom in fit(y, y + l, VIA3, VIA3_SPACE, inset):
                cell.box("via3", middle, bottom, middle + VIA3, bottom + VIA3)
    width = columns * w + (columns - 1) * gap
    height = rows * l + (rows - 1) * gap

    # BOTTOM PLATE
    plate = cell.box("met3", -enclosure, -enclosure, width + enclosure, height + enclosure)
    band = cell.box("met3", -enclosure, -enclosure - BAND, width + enclosure, -enclosure)

    # MET4 STRIPS AND BUS
    bus = cell.box("met4", -enclosure, height + enclosure, width + enclosure, height + enclosure + BUS)
    for column in range(columns):
        left = column * (w + gap) + (w - STRIP) // 2 // tech.grid * tech.grid
        cell.box("met4", left, 0, left + STRIP, bus.top)
    bottom_plate = db.Box(plate.left, band.bottom, plate.right, plate.top)
    top_plate = db.Box(bus.left, 0, bus.right, bus.top)
    return capms, bottom_plate, top_plate, band, bus


def keepouts(tech, capms, bottom_plate, top_plate):
    """What other layers must keep clear of, for a cell that is placed over other circuitry."""
    extent = capms[0]
    for box in capms[1:]:
        extent = extent + box
    met3 = tech.rule("capm.2b")
    via2 = tech.rule("capm.8")
    return {
        "met4": top_plate.enlarged(tech.rule("m4.5ab"), tech.rule("m4.5ab")),
        "met3": bottom_plate.enlarged(met3, met3) + extent.enlarged(tech.rule("capm.11"), tech.rule("capm.11")),
        "via2": [box.enlarged(via2, via2) for box in capms],
        "no_edges_under": {"layers": NO_EDGES_UNDER, "capm": list(capms)},
    }


def finish(cell, w, l, columns, rows):
    capms, bottom_plate, top_plate, band, bus = draw(cell, w, l, columns, rows)
    cell.add_port("TOP", "met4", bus)
    cell.add_port("BOT", "met3", band)
    for index in range(len(capms)):
        cell.lines.append(f"XC{index} TOP BOT {MODEL} W={um(w)} L={um(l)}")
    cell.info.update(w=w, l=l, units=len(capms), columns=columns, rows=rows, model=MODEL, capm=capms,
                     top_plate=top_plate, bottom_plate=bottom_plate,
                     keepouts=keepouts(cell.tech, capms, bottom_plate, top_plate))
    return cell


def mim(w, l, name=None, kit="sky130"):
    """One cap_mim_m3_1 of w x l um: port TOP (the capm plate, the kit's first terminal) on a met4 bus above it,
    BOT (the met3 plate) on a met3 strip below it."""
    tech = techfile.load(kit)
    w_nm, l_nm = check_side(w, "w", tech), check_side(l, "l", tech)
    cell = Cell(name or f"mim_w{tag(w_nm)}_l{tag(l_nm)}", tech, pins=["TOP", "BOT"])
    return finish(cell, w_nm, l_nm, 1, 1)

