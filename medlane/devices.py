"""Drawn devices: thick-oxide MOS rows, taps and contact stacks."""

import dataclasses

import klayout.db as db

from medlane import tech as techfile
from medlane.cell import Cell, SizeError, nm, on_grid, require, tag, um

# CUTS
# size, spacing, enclosure by the layers below and above it (the larger of each pair of rules)
CUTS = {
    ("li", "met1"): ("mcon", 170, 190, 0, 60),
    ("met1", "met2"): ("via", 150, 170, 85, 85),
    ("met2", "met3"): ("via2", 200, 200, 85, 65),
    ("met3", "met4"): ("via3", 200, 200, 90, 65),
}
STACK = ("li", "met1", "met2", "met3", "met4")


def fit(low, high, size, space, enclosure, grid=5):
    """Lower edges of as many cuts as fit in [low, high] with the enclosure, centred on the grid."""
    room = high - low - 2 * enclosure
    count = (room + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + enclosure + ((room - used) // 2) // grid * grid
    return [start + index * (size + space) for index in range(count)]


def cut_array(cell, layer, box, size, space, enclosure):
    """Fills box with square cuts; returns how many were drawn."""
    xs = fit(box.left, box.right, size, space, enclosure)
    ys = fit(box.bottom, box.top, size, space, enclosure)
    for x in xs:
        for y in ys:
            cell.box(layer, x, y, x + size, y + size)
    return len(xs) * len(ys)


def via_stack(cell, box, lower, upper):
    """Metal from lower to upper over box, with every cut between them. Raises if a level gets no cut."""
    require(lower in STACK and upper in STACK, "via_stack", f"{lower} to {upper} is not within {', '.join(STACK)}")
    low, high = STACK.index(lower), STACK.index(upper)
    require(low < high, "via_stack", f"{lower} is not below {upper}")
    for bottom, top in zip(STACK[low:high], STACK[low + 1:high + 1]):
        cut, size, space, below, above = CUTS[(bottom, top)]
        enclosure = max(below, above)
        if cut_array(cell, cut, box, size, space, enclosure) == 0:
            raise SizeError(f"via_stack: a {box.width()} x {box.height()} nm box holds no {cut}")
    for layer in STACK[low:high + 1]:
        cell.box(layer, box.left, box.bottom, box.right, box.top)


# THICK-OXIDE MOS
@dataclasses.dataclass(frozen=True)
class Flavour:
    kind: str
    device: str
    implant: str
    poly_contact_gap: int   # diff edge to poly contact: licon.14, or licon.9 past the PSDM edge


FLAVOURS = {
    "nfet": Flavour("nfet", "sky130_fd_pr__nfet_g5v0d10v5", "nsdm", 190),
    "pfet": Flavour("pfet", "sky130_fd_pr__pfet_g5v0d10v5", "psdm", 235),
}

CONTACT = 170                 # licon.1
SD = 60 + CONTACT + 60        # source or drain width: licon.11 rounded up to licon.5c on each side
LI_END = 80                   # li.5
M1_SIDE = 60                  # m1.5 across a column
COLUMN = CONTACT + 2 * M1_SIDE
STRAP = 150 + 2 * 55          # via.1a with m2.4 on both sides
STRAP_GAP = 200


def check_mos(w, l, fingers, tech):
    require(isinstance(fingers, int) and not isinstance(fingers, bool), "fingers", f"{fingers!r} is not a whole number")
    require(fingers >= 1, "fingers", f"{fingers} is below one finger")
    on_grid(w, tech.grid, "w")
    on_grid(l, tech.grid, "l")
    require(w >= tech.rule("difftap.2"), "w", f"{um(w)} um is below the channel width of difftap.2 (0.42 um)")
    require(l >= tech.rule("hvpoly.13"), "l", f"{um(l)} um is below the thick-oxide gate length of hvpoly.13 (0.5 um)")


def mos_row(name, kind, w, l, gates, regions, body, dummy_net=None, strap_order=None,
            strap_width=STRAP, strap_gap=STRAP_GAP, kit="sky130"):
    """One diffusion row of gates at a common W and L.

    gates holds a net for every finger, or None for a dummy, which is tied to dummy_net with the outer
    diffusion beside it. regions holds the net of each diffusion strip (one more than gates). Gates share one
    poly bar above the row, each net of the strips gets a met2 strap below it, and body names the terminal
    that a ring or well ties. Straps wider than 3 um need a strap_gap of 280 nm (m2.3b). Sizes are in
    nanometres.
    """
    tech = techfile.load(kit)
    require(kind in FLAVOURS, "kind", f"{kind!r} is neither nfet nor pfet")
    flavour = FLAVOURS[kind]
    fingers = len(gates)
    check_mos(w, l, fingers, tech)
    require(len(regions) == fingers + 1, "regions", f"{len(regions)} strips for {fingers} fingers")
    on_grid(strap_width, tech.grid, "strap_width")
    require(strap_width >= STRAP, "strap_width", f"{strap_width} nm is below {STRAP} nm (via.1a + m2.4)")
    active = [index for index, net in enumerate(gates) if net is not None]
    require(active, "gates", "every finger is a dummy")
    require(len({gates[index] for index in active}) == 1, "gates", "the fingers of one row share one gate net")
    require(active == list(range(active[0], active[-1] + 1)), "gates", "dummies stand only at the ends of a row")
    gate_net = gates[active[0]]
    dummies = [index for index, net in enumerate(gates) if net is None]
    if dummies:
        require(dummy_net is not None, "dummy_net", "a row with dummies needs the net that ties them")
        for index in dummies:
            outer = index if index < active[0] else index + 1
            require(regions[outer] == dummy_net, "regions", f"the strip outside dummy {index} is not {dummy_net}")

    cell = Cell(name, tech)
    pitch = l + SD
    width = fingers * pitch + SD
    gap = flavour.poly_contact_gap

    # DIFFUSION AND IMPLANTS
    cell.box("diff", 0, 0, width, w)
    enclosure = tech.rule("nsd.5a")
    cell.box(flavour.implant, -enclosure, -enclosure, width + enclosure, w + enclosure)
    if kind == "nfet":
        grow = tech.rule("hvntm.3")
        cell.box("hvntm", -grow, -grow, width + grow, w + grow)
    else:
        grow = tech.rule("hvdifftap.17")
        cell.box("nwell", -grow, -grow, width + grow, w + grow)
    grow = tech.rule("hvdifftap.22") + 5
    cell.box("hvi", -grow, -grow, width + grow, w + grow)

    # GATE BAR ABOVE THE ROW
    licon_bottom = w + gap
    licon_top = licon_bottom + CONTACT
    contact_x = [_centred(SD + index * pitch + l // 2) for index in range(fingers)]
    for index in range(fingers):
        left = SD + index * pitch
        if gates[index] is None:
            bottom = -(gap + CONTACT + tech.rule("licon.8"))
            cell.box("poly", left, bottom, left + l, w + tech.rule("poly.8"))
        else:
            cell.box("poly", left, -tech.rule("poly.8"), left + l, licon_bottom)
            cell.box("licon", contact_x[index], licon_bottom, contact_x[index] + CONTACT, licon_top)
    cell.box("poly", SD + active[0] * pitch, licon_bottom - tech.rule("licon.8a"),
             SD + active[-1] * pitch + l, licon_top + tech.rule("licon.8a"))
    first, last = contact_x[active[0]], contact_x[active[-1]] + CONTACT
    npc = tech.rule("licon.15")
    cell.box("npc", first - npc, licon_bottom - npc, last + npc, licon_top + npc)
    gate_li = cell.box("li", first - LI_END, licon_bottom, last + LI_END, licon_top)
    mcon_x = fit(gate_li.left, gate_li.right, 170, 190, 0)
    for x in mcon_x:
        cell.box("mcon", x, licon_bottom, x + 170, licon_top)
    gate_m1 = cell.box("met1", mcon_x[0] - M1_SIDE, licon_bottom - M1_SIDE, mcon_x[-1] + 170 + M1_SIDE,
                       licon_top + M1_SIDE)
    cell.add_port(gate_net, "met1", gate_m1, label=False)

    # DUMMY GATE CONTACTS BELOW THE ROW
    dummy_bottom = {}
    for index in dummies:
        x = contact_x[index]
        bottom = -(gap + CONTACT)
        cell.box("licon", x, bottom, x + CONTACT, -gap)
        cell.box("npc", x - npc, bottom - npc, x + CONTACT + npc, -gap + npc)
        outer = index if index < active[0] else index + 1
        column = outer * pitch + 60
        if outer <= index:
            cell.box("li", column, bottom, x + CONTACT + LI_END, -gap)
        else:
            cell.box("li", x - LI_END, bottom, column + CONTACT, -gap)
        dummy_bottom[outer] = bottom

    # SOURCE AND DRAIN COLUMNS
    licon_y = fit(0, w, CONTACT, 170, 60)
    li_bottom, li_top = licon_y[0] - LI_END, licon_y[-1] + CONTACT + LI_END
    column_limit = licon_bottom - M1_SIDE - tech.rule("m1.2")
    mcon_y = fit(li_bottom, min(li_top, column_limit - tech.rule("m1.4")), 170, 190, 0)
    require(mcon_y, "w", f"{um(w)} um leaves no room for a contact to metal 1")
    column_top = mcon_y[-1] + 170 + tech.rule("m1.4")

    nets = list(dict.fromkeys(regions))
    order = list(strap_order or nets)
    require(sorted(order) == sorted(nets), "strap_order", f"{order} does not list the strips' nets {nets}")
    y = min([li_bottom, -tech.rule("poly.8"), *dummy_bottom.values()]) - STRAP_GAP
    straps = {}
    for net in order:
        straps[net] = db.Box(-100, y - strap_width, width + 100, y)
        y -= strap_width + strap_gap

    for index, net in enumerate(regions):
        x = index * pitch + 60
        for ly in licon_y:
            cell.box("licon", x, ly, x + CONTACT, ly + CONTACT)
        cell.box("li", x, min(li_bottom, dummy_bottom.get(index, li_bottom)), x + CONTACT, li_top)
        for my in mcon_y:
            cell.box("mcon", x, my, x + 170, my + 170)
        vias = fit(straps[net].bottom, straps[net].top, 150, 170, 55)
        cell.box("met1", x - M1_SIDE, vias[0] - 85, x + CONTACT + M1_SIDE, column_top)
        for vy in vias:
            cell.box("via", x + 10, vy, x + 160, vy + 150)

    for net in order:
        strap = straps[net]
        cell.box("met2", strap.left, strap.bottom, strap.right, strap.top)
        cell.add_port(net, "met2", strap, label=False)

    # NETLIST
    cell.pins = list(dict.fromkeys([*order, gate_net] + ([body] if body not in order and body != gate_net else [])))
    for index, net in enumerate(gates):
        left, right = regions[index], regions[index + 1]
        gate = dummy_net if net is None else net
        prefix = "XD" if net is None else "XM"
        cell.lines.append(f"{prefix}{index} {left} {gate} {right} {body} {flavour.device} W={um(w)} L={um(l)}")
    cell.info.update(kind=kind, w=w, l=l, fingers=fingers, gate=gate_net, body=body, regions=list(regions),
                     gates=list(gates), width=width)
    return cell


def _centred(centre):
    """Left edge of a contact centred on centre, on the grid."""
    left = centre - CONTACT // 2
    return left - left % 5


def mos(kind, w, l, fingers=1, dummies=True, name=None, kit="sky130"):
    """A transistor of fingers gates with W per finger, sizes in um, and a dummy at each end.

    The dummies' gates and outer strips are on the source; with an odd number of fingers the dummy beside the
    last drain is an off device from drain to source, as in the netlist."""
    require(kind in FLAVOURS, "kind", f"{kind!r} is neither nfet nor pfet")
    w_nm, l_nm = nm(w, "w"), nm(l, "l")
    check_mos(w_nm, l_nm, fingers, techfile.load(kit))
    regions = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    gates = ["G"] * fingers
    if dummies:
        gates, regions = [None, *gates, None], ["S", *regions, "S"]
    name = name or f"{kind}_w{tag(w_nm)}_l{tag(l_nm)}_nf{fingers}" + ("_dummies" if dummies else "")
    return mos_row(name, kind, w_nm, l_nm, gates, regions, body="B", dummy_net="S" if dummies else None,
                   strap_order=["S", "D"], kit=kit)


# TAPS
def tap(kind, width, height, net, name=None, kit="sky130"):
    """A contacted tap of width x height um on net: p+ in the substrate, or n+ in its own n-well."""
    require(kind in ("p", "n"), "kind", f"{kind!r} is neither p nor n")
    tech = techfile.load(kit)
    width_nm, height_nm = nm(width, "width"), nm(height, "height")
    across = CONTACT + 2 * tech.rule("licon.7")
    require(width_nm >= across, "width", f"{um(width_nm)} um is below {um(across)} um (licon.1 with licon.7)")
    require(height_nm >= across, "height", f"{um(height_nm)} um is below {um(across)} um (licon.1 with licon.7)")
    cell = Cell(name or f"tap_{kind}_{tag(width_nm)}x{tag(height_nm)}", tech, pins=[net])
    cell.box("tap", 0, 0, width_nm, height_nm)
    implant = tech.rule("nsd.5a")
    cell.box("psdm" if kind == "p" else "nsdm", -implant, -implant, width_nm + implant, height_nm + implant)
    inset = tech.rule("licon.7") - LI_END
    cell.box("li", inset, inset, width_nm - inset, height_nm - inset)
    cut_array(cell, "licon", db.Box(0, 0, width_nm, height_nm), CONTACT, 170, tech.rule("licon.7"))
    metal = cell.box("met1", M1_SIDE, M1_SIDE, width_nm - M1_SIDE, height_nm - M1_SIDE)
    cut_array(cell, "mcon", db.Box(inset, inset, width_nm - inset, height_nm - inset), 170, 190, M1_SIDE)
    if kind == "n":
        well = tech.rule("hvdifftap.19")
        cell.box("nwell", -well, -well, width_nm + well, height_nm + well)
        cover = well
    else:
        cover = tech.rule("hvdifftap.22") + 5
    cell.box("hvi", -cover, -cover, width_nm + cover, height_nm + cover)
    cell.add_port(net, "met1", metal)
    return cell


# BIPOLAR AND PASSIVES
# medlane.bipolar, medlane.passives and medlane.capacitors draw with the helpers above, so their generators are
# looked up on first use to avoid an import cycle
def __getattr__(name):
    if name in ("pnp", "pnp_dummy"):
        from medlane import bipolar
        return getattr(bipolar, name)
    if name in ("resistor",):
        from medlane import passives
        return getattr(passives, name)
    if name in ("mim",):
        from medlane import capacitors
        return getattr(capacitors, name)
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
