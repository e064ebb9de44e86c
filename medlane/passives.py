"""Passive devices: res_xhigh_po segments."""

import klayout.db as db

from medlane import tech as techfile
from medlane.cell import Cell, nm, require, tag, um
from medlane.devices import cut_array, fit

# RESISTORS
# Magic names a segment by its width, so only the kit's model widths are drawn
RESISTOR_MODELS = {width: f"sky130_fd_pr__res_xhigh_po_{tag(width)}" for width in (350, 690, 1410, 2850, 5730)}
RESISTOR_LENGTH_MIN = 500    # lmin of the kit's res_xhigh_po generators and models
MCON, MCON_SPACE, MCON_END = 170, 190, 60       # ct.1, ct.2, m1.5


def head_length(tech):
    """Poly of a head past the body marker: the contact slot and licon.8a beyond it.

    Magic reads the head 80 nm into the marker as well, which gives the 2.16 um that its licon.1c + li.5 check asks."""
    return tech.rule("licon.1c") + tech.rule("licon.8a")


def check_width(w):
    """w in um as nm; raises unless the kit models it."""
    width = nm(w, "w")
    widths = ", ".join(f"{um(value)}" for value in RESISTOR_MODELS)
    require(width in RESISTOR_MODELS, "w", f"{um(width)} um has no res_xhigh_po model in the kit (modelled: {widths} um)")
    return width


def check_length(l):
    length = nm(l, "l")
    require(length >= RESISTOR_LENGTH_MIN, "l",
            f"{um(length)} um is below the least body of {um(RESISTOR_LENGTH_MIN)} um")
    return length


def _implants(cell, poly, tech):
    """URPM, PSDM and NPC over a resistor's poly, as Magic writes them."""
    grow = tech.rule("rpm.3")
    urpm = poly.enlarged(grow, grow)
    short = tech.rule("urpm.1a") - urpm.width()
    if short > 0:
        urpm = urpm.enlarged(-(-short // 10) * 5, 0)
    cell.box("urpm", urpm.left, urpm.bottom, urpm.right, urpm.top)
    for layer, rule in (("psdm", "rpm.4"), ("npc", "rpm.5")):
        grow = tech.rule(rule)
        cell.box(layer, poly.left - grow, poly.bottom - grow, poly.right + grow, poly.top + grow)


def _head(cell, width, edge, direction, tech):
    """Contacts, li and met1 of the head beyond the marker edge at y = edge; returns the met1 plate."""
    head = head_length(tech)
    inset = tech.rule("licon.8a")
    slot, space = tech.rule("licon.1b"), max(tech.rule("licon.2b"), 520)
    near, far = (edge, edge + tech.rule("licon.1c")) if direction > 0 else (edge - tech.rule("licon.1c"), edge)
    for x in fit(0, width, slot, space, inset):
        cell.box("licon", x, near, x + slot, far)
    # li and met1 reach back over the marker by the 80 nm that Magic counts as contact
    low, high = (edge - inset, edge + head) if direction > 0 else (edge - head, edge + inset)
    cell.box("li", 0, low, width, high)
    cut_array(cell, "mcon", db.Box(0, low, width, high), MCON, MCON_SPACE, MCON_END)
    return cell.box("met1", 0, low, width, high)


def draw_resistor(cell, width, length, tech):
    """One segment with its body from (0, 0) to (width, length); returns the met1 plates of the top and bottom heads."""
    head = head_length(tech)
    poly = cell.box("poly", 0, -head, width, length + head)
    cell.box("polyres", 0, 0, width, length)
    _implants(cell, poly, tech)
    top = _head(cell, width, length, 1, tech)
    bottom = _head(cell, width, 0, -1, tech)
    return top, bottom


def resistor_line(name, first, second, body, width, length):
    return f"{name} {first} {second} {body} {RESISTOR_MODELS[width]} L={um(length)} W={um(width)}"


def resistor(w, l, name=None, kit="sky130"):
    """One res_xhigh_po segment of drawn width w and body length l in um, ports P (top head) and N (bottom head).

    The body runs up from the origin, x from 0 to w. The third terminal is the substrate under it, named B in
    the netlist and left to the ring or tap of the cell above."""
    tech = techfile.load(kit)
    width, length = check_width(w), check_length(l)
    cell = Cell(name or f"res_xhigh_po_w{tag(width)}_l{tag(length)}", tech, pins=["P", "N", "B"])
    top, bottom = draw_resistor(cell, width, length, tech)
    cell.add_port("P", "met1", top)
    cell.add_port("N", "met1", bottom)
    cell.lines.append(resistor_line("XR0", "P", "N", "B", width, length))
    cell.info.update(w=width, l=length, model=RESISTOR_MODELS[width], body="B", pitch=width + tech.rule("poly.9"),
                     head=head_length(tech))
    return cell
