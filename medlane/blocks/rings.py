"""Guard rings and the ring wrapper."""

import klayout.db as db

from medlane import tech as techfile
from medlane.cell import Cell, require, tag, um
from medlane.devices import fit

# GUARD RINGS
TAP = 170 + 2 * 120          # licon.1 with licon.7 on both sides
RING_LI_INSET = 40           # li band of 330 nm, li.5 across the contacts
RING_M1_INSET = 60           # m1 band of 290 nm, m1.5 across the mcons

# Space from a device's shapes to the inner edge of a ring's tap
CLEARANCE = {
    "diff": 380,             # hvdifftap.15b, rounded up
    "poly": 75,              # poly.5 rounded up
    "licon": 235,            # licon.9 with psd.5a: a poly contact to p+ tap
    "li": 170 - RING_LI_INSET,
    "met1": 140 - RING_M1_INSET,
}


def _annulus(outer, inner):
    return db.Region(outer) - db.Region(inner)


def guard_ring(name, inner, kind, net, kit="sky130"):
    """A closed ring of tap around the box inner (nm), contacted to met1 all round.

    kind "p" is p+ tap in the substrate; kind "n" is n+ tap with an n-well over the whole ring."""
    tech = techfile.load(kit)
    require(kind in ("p", "n"), "kind", f"{kind!r} is neither p nor n")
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
        well = tech.rule("hvdifftap.19")
        cell.box("nwell", outer.left - well, outer.bottom - well, outer.right + well, outer.top + well)
        cover = outer.enlarged(well, well)
    else:
        grow = tech.rule("hvdifftap.22") + 5
        cover = outer.enlarged(grow, grow)
    cell.box("hvi", cover.left, cover.bottom, cover.right, cover.top)
    band = db.Box(outer.left + RING_M1_INSET, inner.bottom - TAP + RING_M1_INSET, outer.right - RING_M1_INSET,
                  inner.bottom - RING_M1_INSET)
    cell.add_port(net, "met1", band, label=False)
    cell.info.update(kind=kind, inner=inner, outer=outer, net=net)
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


def ring_clearance(cell):
    """The box that a ring must leave free around a cell's shapes."""
    area = db.Box()
    for layer, space in CLEARANCE.items():
        extent = cell.extent(layer)
        if not extent.empty():
            area += extent.enlarged(space, space)
    return _snap_out(area)


def _snap_out(box, grid=5):
    return db.Box(box.left // grid * grid, box.bottom // grid * grid, -(-box.right // grid) * grid,
                  -(-box.top // grid) * grid)


def ringed(inner, kind, net, name=None, kit="sky130"):
    """inner placed inside a guard ring of kind on net; the body terminal of inner becomes net."""
    name = name or f"{inner.name}_ring"
    cell = Cell(name, techfile.load(kit))
    ports = cell.place(inner)
    free = ring_clearance(inner)
    ring = guard_ring(f"ring_{kind}_{tag(free.width())}x{tag(free.height())}", free, kind, net, kit=kit)
    ring_ports = cell.place(ring)
    body = inner.info.get("body")
    pins = [net if pin == body else pin for pin in inner.pins]
    cell.pins = list(dict.fromkeys(pins + [net]))
    connections = " ".join(net if pin == body else pin for pin in inner.pins)
    cell.lines.append(f"X1 {connections} {inner.name}")
    for port in ports + ring_ports:
        cell.add_port(port.net, port.layer, port.box)
    cell.info.update(inner.info, ring=ring.info)
    return cell
