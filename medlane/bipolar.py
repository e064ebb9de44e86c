"""The vertical pnp_05v5: p+ emitter, n-well base, substrate collector."""

import klayout.db as db

from medlane import tech as techfile
from medlane.cell import Cell, nm, require, tag, um
from medlane.devices import CONTACT, cut_array, fit

# Magic names the device by its emitter area, so only the modelled squares are drawn
MODELS = {3400: "sky130_fd_pr__pnp_05v5_W3p40L3p40"}

TAP = CONTACT + 2 * 120      # licon.1 with licon.7 on both sides
LI_INSET = 40                # li band of 330 nm, li.5 across the contacts
M1_INSET = 60                # m1 band of 290 nm, m1.5 across the mcons
CORNER_CUT = (TAP - CONTACT) // 2


def geometry(emitter, tech):
    """Edges of the unit's layers as half-widths about the emitter centre, in nanometres."""
    half = emitter // 2
    base_inner = half + tech.rule("difftap.3")
    base_outer = base_inner + TAP
    well = base_outer + tech.rule("difftap.10")
    # Two units that share one collector band keep their n-wells nwell.2a apart
    to_collector = max((tech.rule("nwell.2a") - TAP) // 2, tech.rule("difftap.11"))
    collector_inner = well + to_collector
    collector_outer = collector_inner + TAP
    return {
        "emitter": half,
        "emitter_implant": half + tech.rule("difftap.3") // 2,
        "base_inner": base_inner,
        "base_outer": base_outer,
        "base_implant": (base_outer + collector_inner) // 2 // 5 * 5,
        "well": well,
        "collector_inner": collector_inner,
        "collector_outer": collector_outer,
        "collector_implant": collector_outer + tech.rule("nsd.5a"),
    }


def square(half):
    return db.Box(-half, -half, half, half)


def check_emitter(emitter):
    size = nm(emitter, "emitter")
    sizes = ", ".join(f"{um(value)} um" for value in MODELS)
    require(size in MODELS, "emitter", f"{um(size)} um has no model in the kit (modelled: {sizes})")
    return size


def tap_ring(cell, inner):
    """A contacted tap band of TAP around inner, with li and met1 over it; returns the met1 band below inner.

    Each corner holds one centred cut and each side fits its own cuts between the corners, so two rings that
    overlap by one band draw the same cuts there."""
    outer = inner.enlarged(TAP, TAP)
    cell.insert("tap", db.Region(outer) - db.Region(inner))
    cell.insert("li", db.Region(outer.enlarged(-LI_INSET, -LI_INSET)) -
                db.Region(inner.enlarged(LI_INSET, LI_INSET)))
    cell.insert("met1", db.Region(outer.enlarged(-M1_INSET, -M1_INSET)) -
                db.Region(inner.enlarged(M1_INSET, M1_INSET)))

    # CORNERS
    for x in (outer.left, inner.right):
        for y in (outer.bottom, inner.top):
            for layer in ("licon", "mcon"):
                cell.box(layer, x + CORNER_CUT, y + CORNER_CUT, x + CORNER_CUT + CONTACT, y + CORNER_CUT + CONTACT)

    # SIDES
    # licon.2 and ct.2 from the corner cuts, which end CORNER_CUT short of the corner square's edge
    ends = {"licon": (170, 170 - CORNER_CUT), "mcon": (190, 190 - CORNER_CUT)}
    for layer, (space, end) in ends.items():
        for y in (outer.bottom, inner.top):
            for x in fit(inner.left, inner.right, CONTACT, space, end):
                cell.box(layer, x, y + CORNER_CUT, x + CONTACT, y + CORNER_CUT + CONTACT)
        for x in (outer.left, inner.right):
            for y in fit(inner.bottom, inner.top, CONTACT, space, end):
                cell.box(layer, x + CORNER_CUT, y, x + CORNER_CUT + CONTACT, y + CONTACT)
    return db.Box(outer.left + M1_INSET, outer.bottom + M1_INSET, outer.right - M1_INSET, inner.bottom - M1_INSET)


def _draw(cell, emitter, tech):
    edge = geometry(emitter, tech)

    # EMITTER
    diff = square(edge["emitter"])
    cell.box("diff", diff.left, diff.bottom, diff.right, diff.top)
    cut_array(cell, "licon", diff, CONTACT, 170, tech.rule("licon.5c"))
    cell.box("li", diff.left, diff.bottom, diff.right, diff.top)
    cut_array(cell, "mcon", diff, 170, 190, tech.rule("m1.5") + tech.rule("m1.4"))
    metal = diff.enlarged(-tech.rule("m1.4"), -tech.rule("m1.4"))
    cell.box("met1", metal.left, metal.bottom, metal.right, metal.top)
    implant = square(edge["emitter_implant"])
    cell.box("psdm", implant.left, implant.bottom, implant.right, implant.top)

    # BASE
    base = tap_ring(cell, square(edge["base_inner"]))
    cell.insert("nsdm", db.Region(square(edge["base_implant"])) - db.Region(implant))
    well = square(edge["well"])
    cell.box("nwell", well.left, well.bottom, well.right, well.top)

    # COLLECTOR
    collector = tap_ring(cell, square(edge["collector_inner"]))
    cell.insert("psdm", db.Region(square(edge["collector_implant"])) - db.Region(square(edge["base_implant"])))
    marker = square(edge["collector_outer"])
    cell.box("pnpid", marker.left, marker.bottom, marker.right, marker.top)
    return metal, base, collector


def pnp(emitter=3.40, name=None, kit="sky130"):
    """One pnp_05v5 of emitter x emitter um in its n-well, with an n+ base ring and a p+ collector ring.

    The emitter centre is the origin and the unit is symmetric about it. Ports E, B and C are on met1 and met2
    is left free over the unit."""
    tech = techfile.load(kit)
    size = check_emitter(emitter)
    cell = Cell(name or f"pnp_05v5_e{tag(size)}", tech, pins=["E", "B", "C"])
    emitter_metal, base, collector = _draw(cell, size, tech)
    cell.add_port("E", "met1", emitter_metal)
    cell.add_port("B", "met1", base)
    cell.add_port("C", "met1", collector)
    cell.lines.append(f"XQ1 C B E {MODELS[size]}")
    edge = geometry(size, tech)
    cell.info.update(emitter=size, model=MODELS[size], body=None, collector_outer=square(edge["collector_outer"]),
                     pitch=2 * edge["collector_outer"] - TAP)
    return cell


def pnp_dummy(emitter=3.40, name=None, kit="sky130"):
    """The unit with emitter and base tied to the collector by one met1 plate; port C."""
    tech = techfile.load(kit)
    size = check_emitter(emitter)
    cell = Cell(name or f"pnp_05v5_e{tag(size)}_dummy", tech, pins=["C"])
    _, _, collector = _draw(cell, size, tech)
    edge = geometry(size, tech)
    plate = square(edge["collector_outer"] - M1_INSET)
    cell.box("met1", plate.left, plate.bottom, plate.right, plate.top)
    cell.add_port("C", "met1", collector)
    cell.lines.append(f"XQ1 C C C {MODELS[size]}")
    cell.info.update(emitter=size, model=MODELS[size], body=None, collector_outer=square(edge["collector_outer"]),
                     pitch=2 * edge["collector_outer"] - TAP)
    return cell
