"""The regulator's pass device: rows of thick-oxide PMOS fingers in one n-well, inside n+ and p+ rings."""

import math

import klayout.db as db

from medlane import tech as techfile
from medlane.blocks.rings import RING_LI_INSET, RING_M1_INSET, TAP, guard_ring, ring_clearance
from medlane.cell import Cell, SizeError, nm, require, um
from medlane.devices import CONTACT, FLAVOURS, SD, STRAP, check_mos, cut_array, fit, mos_row, via_stack

LOAD = 20.0                   # mA, full load of the regulator
STRAP_SPACE = 280             # m2.3b, straps are wider than 3 um
PAD = 200 + 2 * 85            # via2.1a with its enclosure on both sides
GATE_WIDTH = 1000             # met3 gate spine, which carries no load current
LATCHUP_REACH = 15000         # LU.3, p+ diffusion to an n+ tap contact
PINS = ["GATE", "VIN", "VOUT", "VSS"]


# CURRENT LIMITS
def capacity(layer, size):
    """Current in mA that a wire of width size (nm) or an array of size cuts may carry at 125 C."""
    if layer in techfile.CURRENT_DENSITY:
        return techfile.CURRENT_DENSITY[layer] * size / 1000 * techfile.CURRENT_DERATING
    return techfile.CUT_CURRENT[layer] * size * techfile.CURRENT_DERATING


def width_for(current, layer, grid=5):
    """The narrowest wire on the grid that carries current (mA)."""
    per_nm = capacity(layer, 1)
    return math.ceil(current / per_nm / grid - 1e-9) * grid


def cuts_for(current, layer):
    return math.ceil(current / capacity(layer, 1) - 1e-9)


def currents(fingers, rows, load=LOAD):
    """Load current in mA through one source or drain column, one row's strap and the whole array."""
    per_row = fingers // rows
    return {"column": load / fingers * min(2, per_row), "row": load / rows, "array": load}


def current_ratios(info, load=LOAD):
    """Ratio of current to limit for every drawn wire and cut array in info["wiring"], at load (mA)."""
    flows = currents(info["fingers"], info["rows"], load)
    return {item: round(flows[flow] / capacity(layer, size), 4)
            for item, (layer, size, flow) in info["wiring"].items()}


# SIZES
def check_sizes(fingers, rows, w, l, load, tech):
    require(isinstance(fingers, int) and not isinstance(fingers, bool), "fingers", f"{fingers!r} is not a whole number")
    require(fingers >= 1, "fingers", f"{fingers} is below one finger")
    require(isinstance(rows, int) and not isinstance(rows, bool), "rows", f"{rows!r} is not a whole number")
    require(rows >= 1, "rows", f"{rows} is below one row")
    require(fingers % rows == 0, "rows", f"{rows} rows do not share {fingers} fingers equally")
    w_nm, l_nm = nm(w, "w"), nm(l, "l")
    check_mos(w_nm, l_nm, fingers // rows, tech)
    require(isinstance(load, (int, float)) and not isinstance(load, bool) and load > 0, "load",
            f"{load!r} is not a positive current in mA")
    return w_nm, l_nm


def _strap_width(flows):
    via_rows = cuts_for(flows["column"], "via")
    return max(STRAP, PAD, width_for(flows["row"], "met2"), via_rows * (150 + 170) - 170 + 2 * 55)


def _bus_width(flows, strap):
    via_rows = len(fit(0, strap, 200, 200, 85))
    columns = math.ceil(cuts_for(flows["row"], "via2") / via_rows)
    return max(width_for(flows["array"], "met3"), columns * (200 + 200) - 200 + 2 * 85)


# PARTS
def _nets(per_row):
    """Gate nets (None for the dummies) and diffusion strip nets of one row."""
    gates = [None] + ["GATE"] * per_row + [None]
    strips = ["VIN"] + ["VIN" if index % 2 == 0 else "VOUT" for index in range(per_row + 1)] + ["VIN"]
    return gates, strips


def _row(name, w, l, per_row, strap, kit):
    gates, strips = _nets(per_row)
    return mos_row(name, "pfet", w, l, gates, strips, body="VIN", dummy_net="VIN", strap_order=["VIN", "VOUT"],
                   strap_width=strap, strap_gap=STRAP_SPACE, kit=kit)


def _unit(name, row, tech):
    """A row with a via stack from its gate bar up to met3."""
    unit = Cell(name, tech)
    ports = unit.place(row)
    bar = row.port("GATE", "met1").box
    centre = (bar.left + bar.right) // 2 // tech.grid * tech.grid
    pad = db.Box(centre - GATE_WIDTH // 2, bar.bottom, centre + GATE_WIDTH // 2, bar.bottom + PAD)
    via_stack(unit, pad, "met1", "met3")
    unit.ports = list(ports)
    unit.add_port("GATE", "met3", pad, label=False)
    return unit


def _tap_bar(cell, left, right, bottom, tech):
    """n+ tap across the ring from side to side, merged with the ring's tap, li and met1 at both ends."""
    top = bottom + TAP
    implant = tech.rule("nsd.5a")
    cell.box("tap", left, bottom, right, top)
    cell.box("nsdm", left, bottom - implant, right, top + implant)
    reach = TAP - RING_LI_INSET
    cell.box("li", left - reach, bottom + RING_LI_INSET, right + reach, top - RING_LI_INSET)
    reach = TAP - RING_M1_INSET
    cell.box("met1", left - reach, bottom + RING_M1_INSET, right + reach, top - RING_M1_INSET)
    y = bottom + (TAP - CONTACT) // 2
    for x in fit(left, right, CONTACT, 170, 120):
        cell.box("licon", x, y, x + CONTACT, y + CONTACT)
    for x in fit(left, right, 170, 190, 120):
        cell.box("mcon", x, y, x + 170, y + 170)


def _label_box(box, grid=5):
    """box trimmed by a grid step where needed, so that its label at the centre is on the grid."""
    right = box.right - grid if (box.left + box.right) % (2 * grid) else box.right
    top = box.top - grid if (box.bottom + box.top) % (2 * grid) else box.top
    return db.Box(box.left, box.bottom, right, top)


# PASS ARRAY
def pass_array(fingers=120, w=10, l=0.5, rows=4, name="pass_array", kit="sky130", load=LOAD):
    """fingers PMOS gates of W w and L l (um) in rows, with a dummy at each row end; wires sized for load (mA)."""
    tech = techfile.load(kit)
    w_nm, l_nm = check_sizes(fingers, rows, w, l, load, tech)
    per_row = fingers // rows
    flows = currents(fingers, rows, load)
    strap_width = _strap_width(flows)
    bus_width = _bus_width(flows, strap_width)

    # ROWS
    row = _row(f"{name}_row", w_nm, l_nm, per_row, strap_width, kit)
    unit = _unit(f"{name}_unit", row, tech)
    free = ring_clearance(unit, "n")
    pitch = free.height() + TAP
    cell = Cell(name, tech, pins=list(PINS))
    placed = [cell.place(unit, 0, index * pitch) for index in range(rows)]

    # N+ RING ON VIN WITH A TAP BAR BETWEEN ROWS
    inner = db.Box(free.left, free.bottom, free.right, free.top + (rows - 1) * pitch)
    nring = guard_ring(f"{name}_ntap", inner, "n", "VIN", kit=kit)
    for index in range(rows - 1):
        _tap_bar(nring, inner.left, inner.right, free.top + index * pitch, tech)
    cell.place(nring)

    # P+ RING ON VSS
    margin = tech.rule("hvdifftap.19") + tech.rule("hvdifftap.20")
    pring = guard_ring(f"{name}_ptap", nring.info["outer"].enlarged(margin, margin), "p", "VSS", kit=kit)
    ring_ports = cell.place(pring)
    outer = pring.info["outer"]

    # VIN AND VOUT BUSES
    buses = {
        "VIN": db.Box(inner.right, outer.bottom, inner.right + bus_width, outer.top),
        "VOUT": db.Box(inner.left - bus_width, outer.bottom, inner.left, outer.top),
    }
    straps = {"VIN": [], "VOUT": []}
    for ports in placed:
        for port in ports:
            if port.layer == "met2":
                straps[port.net].append(port.box)
    landings = {"VIN": [], "VOUT": []}
    for net, bus in buses.items():
        cell.box("met3", bus.left, bus.bottom, bus.right, bus.top)
        for strap in straps[net]:
            reach = db.Box(min(strap.left, bus.left), strap.bottom, max(strap.right, bus.right), strap.top)
            cell.box("met2", reach.left, reach.bottom, reach.right, reach.top)
            landing = db.Box(bus.left, strap.bottom, bus.right, strap.top)
            cut_array(cell, "via2", landing, 200, 200, 85)
            landings[net].append(landing)

    # The well reaches VIN only through the n+ ring, so the ring is tied to every VIN strap that crosses it.
    tie_x = fit(inner.right + RING_M1_INSET, inner.right + TAP - RING_M1_INSET, 150, 170, 55)
    for strap in straps["VIN"]:
        for y in fit(strap.bottom, strap.top, 150, 170, 85):
            for x in tie_x:
                cell.box("via", x, y, x + 150, y + 150)

    # GATE SPINE
    gate_pads = [port.box for ports in placed for port in ports if port.net == "GATE" and port.layer == "met3"]
    spine = db.Box(gate_pads[0].left, min(pad.bottom for pad in gate_pads), gate_pads[0].right, outer.top)
    cell.box("met3", spine.left, spine.bottom, spine.right, spine.top)

    # PORTS
    cell.add_port("GATE", "met3", _label_box(spine))
    cell.add_port("VIN", "met3", _label_box(buses["VIN"]))
    cell.add_port("VOUT", "met3", _label_box(buses["VOUT"]))
    vss = next(port for port in ring_ports if port.net == "VSS")
    cell.add_port("VSS", "met1", _label_box(vss.box))

    # NETLIST
    device = FLAVOURS["pfet"].device
    gates, strips = _nets(per_row)
    for line in range(rows):
        for index, gate in enumerate(gates):
            prefix = "XD" if gate is None else "XM"
            cell.lines.append(f"{prefix}{line}_{index} {strips[index]} {gate or 'VIN'} {strips[index + 1]} VIN "
                              f"{device} W={um(w_nm)} L={um(l_nm)}")

    _check_latchup(cell)
    cell.info.update(kind="pfet", w=w_nm, l=l_nm, fingers=fingers, rows=rows, per_row=per_row,
                     dummies=2 * rows, strap=strap_width, bus=bus_width, load=load, pitch=pitch,
                     wiring=_wiring(cell, row, straps, landings, buses, strips, w_nm, l_nm))
    cell.info["current"] = current_ratios(cell.info, load)
    cell.info["current_worst"] = max(cell.info["current"].values())
    return cell


# CHECKS ON THE DRAWN ARRAY
def _wiring(cell, row, straps, landings, buses, strips, w, l):
    """Width or cut count of each wire and cut array that carries load current, measured on the layout.

    Each entry is (layer, width in nm or cuts, flow), with flow one of the keys of currents()."""
    wiring = {}
    metal, mcon, via = row.region("met1"), row.region("mcon"), row.region("via")
    via2 = cell.region("via2")
    pitch = l + SD
    for net in ("VIN", "VOUT"):
        widths, contacts, vias = [], [], []
        for index, strip in enumerate(strips):
            if strip != net:
                continue
            probe = db.Box(index * pitch + 60, w // 2, index * pitch + 60 + CONTACT, w // 2 + 10)
            column = metal.interacting(db.Region(probe))
            widths.append(min(polygon.bbox().width() for polygon in column.each()))
            contacts.append(mcon.inside(column).count())
            vias.append(via.inside(column).count())
        wiring[f"{net} met1 column"] = ("met1", min(widths), "column")
        wiring[f"{net} mcon column"] = ("mcon", min(contacts), "column")
        wiring[f"{net} via column to strap"] = ("via", min(vias), "column")
        wiring[f"{net} met2 strap"] = ("met2", min(box.height() for box in straps[net]), "row")
        wiring[f"{net} via2 strap to bus"] = ("via2", min(via2.inside(db.Region(box)).count()
                                                         for box in landings[net]), "row")
        wiring[f"{net} met3 bus"] = ("met3", buses[net].width(), "array")
    return wiring


def _check_latchup(cell):
    """Raises unless every p+ diffusion lies within LU.3's reach of an n+ tap contact in the well."""
    p_diff = cell.region("diff") & cell.region("psdm")
    contacts = cell.region("licon") & cell.region("tap") & cell.region("nsdm") & cell.region("nwell")
    far = p_diff - contacts.sized(LATCHUP_REACH)
    if not far.is_empty():
        box = far.bbox()
        raise SizeError(f"w: p+ diffusion at ({um(box.left)}, {um(box.bottom)}) um lies over "
                        f"{um(LATCHUP_REACH)} um from n+ tap (LU.3); use narrower fingers or more rows")
