"""Guard rings and the ring wrapper."""

import klayout.db as db

from medlane import tech as techfile
from medlane.cell import Cell, require, tag
from medlane.devices import fit

# GUARD RINGS
TAP = 170 + 2 * 120          # licon.1 with licon.7 on both sides
RING_LI_INSET = 40           # li band of 330 nm, li.5 across the contacts
RING_M1_INSET = 60           # m1 band of 290 nm, m1.5 across the mcons

# Space from the shapes inside a ring to the inner edge of its tap
CLEARANCE = {
    "diff": 380,             # hvdifftap.15b, rounded up
    "poly": 75,              # poly.5 rounded up
    "licon": 235,            # licon.9 with psd.5a: a poly contact to p+ tap
    "li": 170 - RING_LI_INSET,
    "met1": 140 - RING_M1_INSET,
}
# A p+ ring around an n-well, and an n+ ring whose annular n-well must clear the p+ tap and n+ diff inside it
CLEARANCE_P = {**CLEARANCE, "tap": 270, "nwell": 430}                 # difftap.3, hvdifftap.20
CLEARANCE_ANNULAR = {**CLEARANCE, "tap": 430 + 330, "diff": 430 + 330,  # hvdifftap.20 and .18 past hvdifftap.19
                     "nwell": 2000 + 330}                                # hvnwell.8


def _annulus(outer, inner):
    return db.Region(outer) - db.Region(inner)


def guard_ring(name, inner, kind, net, well="solid", kit="sky130"):
    """A closed ring of tap around the box inner (nm), contacted to met1 all round.

    kind "p" is p+ tap in the substrate. kind "n" is n+ tap in an n-well that covers the whole ring
    (well "solid", for PMOS inside) or only a band under the tap (well "annular", around NMOS)."""
    tech = techfile.load(kit)
    require(kind in ("p", "n"), "kind", f"{kind!r} is neither p nor n")
    require(well in ("solid", "annular"), "well", f"{well!r} is neither solid nor annular")
    require(inner.width() >= 2 * 170 and inner.height() >= 2 * 170, "inner", f"{inner} is too small for a ring")
    cell = Cell(name, tech, pins=[net])
    outer = inner.enlarged(TAP, TAP)
    cell.insert("tap", _annulus(outer, inner))
    implant = tech.rule("nsd.5a")
    cell.insert("psdm" if kind == "p" else "nsdm",
                _annulus(outer.enlarged(implant, implant), inner.enlarged(-implant, -implant)))
    cell.insert("li", _annulus(outer.enlarged(-RING_LI_INSET, -RING_LI_INSET), inner.enlarged(RING_LI_INSET, RING_LI_INSET)))
    cell.insert("met1", _annulus(outer.enlarged(-RING_M1_INSET, -RING_M1_INSET), inner.enlarged(RING_M1_INSET, RING_M1_INSET)))

    # CONTACTS ALONG EACH SIDE
    # Top and bottom sides run the full length; the sides between them stop short of the corners.
    for bottom in (inner.bottom - TAP, inner.top):
        band = db.Box(outer.left, bottom, outer.right, bottom + TAP)
        _cuts_along(cell, band, "licon", 170, 170, 120, horizontal=True)
        _cuts_along(cell, band, "mcon", 170, 190, 120, horizontal=True)
    for left in (outer.left, inner.right):
        band = db.Box(left, inner.bottom, left + TAP, inner.top)
        _cuts_along(cell, band, "licon", 170, 170, 120, horizontal=False, end=170)
        _cuts_along(cell, band, "mcon", 170, 190, 120, horizontal=False, end=190)

    if kind == "n":
        margin = tech.rule("hvdifftap.19")
        cover = outer.enlarged(margin, margin)
        if well == "solid":
            cell.box("nwell", cover.left, cover.bottom, cover.right, cover.top)
        else:
            cell.insert("nwell", _annulus(cover, inner.enlarged(-margin, -margin)))
    else:
        grow = tech.rule("hvdifftap.22") + 5
        cover = outer.enlarged(grow, grow)
    cell.box("hvi", cover.left, cover.bottom, cover.right, cover.top)
    band = db.Box(outer.left + RING_M1_INSET, inner.bottom - TAP + RING_M1_INSET, outer.right - RING_M1_INSET,
                  inner.bottom - RING_M1_INSET)
    cell.add_port(net, "met1", band)
    cell.info.update(kind=kind, inner=inner, outer=outer, net=net, well=well if kind == "n" else None)
    return cell


def _cuts_along(cell, band, layer, size, space, across, horizontal, end=None):
    """A row of cuts down the middle of a band, end from its ends (default: across)."""
    end = across if end is None else end
    if horizontal:
        y = band.bottom + (band.height() - size) // 2
        for x in fit(band.left, band.right, size, space, end):
            cell.box(layer, x, y, x + size, y + size)
    else:
        x = band.left + (band.width() - size) // 2
        for y in fit(band.bottom, band.top, size, space, end):
            cell.box(layer, x, y, x + size, y + size)


def ring_clearance(cell, kind="p", well="solid"):
    """The box that a ring of kind must leave free around a cell's shapes."""
    table = CLEARANCE_P if kind == "p" else CLEARANCE_ANNULAR if well == "annular" else CLEARANCE
    area = db.Box()
    for layer, space in table.items():
        extent = cell.extent(layer)
        if not extent.empty():
            area += extent.enlarged(space, space)
    return _snap_out(area)


def _snap_out(box, grid=5):
    return db.Box(box.left // grid * grid, box.bottom // grid * grid, -(-box.right // grid) * grid,
                  -(-box.top // grid) * grid)


def ringed(inner, kind, net, well="solid", name=None, kit="sky130"):
    """inner placed inside a guard ring of kind on net; the body terminal of inner, if open, becomes net."""
    name = name or f"{inner.name}_ring"
    cell = Cell(name, techfile.load(kit))
    ports = cell.place(inner)
    free = ring_clearance(inner, kind, well)
    shape = "" if kind == "p" else f"_{well}"
    ring = guard_ring(f"ring_{kind}{shape}_{tag(free.width())}x{tag(free.height())}", free, kind, net, well, kit=kit)
    ring_ports = cell.place(ring)
    body = inner.info.get("body")
    pins = [net if pin == body else pin for pin in inner.pins]
    cell.pins = list(dict.fromkeys(pins + [net]))
    connections = " ".join(net if pin == body else pin for pin in inner.pins)
    cell.lines.append(f"X1 {connections} {inner.name}")
    for port in ports + ring_ports:
        cell.add_port(port.net, port.layer, port.box)
    cell.info.update(inner.info, ring=ring.info, body=None)
    return cell
