"""Common-centroid differential pairs of thick-oxide MOS in cross-quad rows, inside a guard ring."""

import math

import klayout.db as db

from medlane import tech as techfile
from medlane.blocks.rings import RING_LI_INSET, RING_M1_INSET, TAP, ringed
from medlane.cell import Cell, area_centroids, nm, require, tag, um
from medlane.devices import CONTACT, FLAVOURS, LI_END, M1_SIDE, SD, STRAP, STRAP_GAP, check_mos, cut_array, fit

RAILS = {"nfet": ("VSS", "p"), "pfet": ("VDD", "n")}
SIDES = {"A": ("G1", "D1"), "B": ("G2", "D2")}    # gate and drain of each side
SWAP = str.maketrans("AB", "BA")

COLUMN = CONTACT + 2 * M1_SIDE   # met1 over a diffusion strip, and every vertical
HEAD = 2000                      # widest gate contact, which carries no current
VIA = 150                        # via.1a
VIA_SIDE = 55                    # via.4a and m2.4
VIA_END = 85                     # via.5a and m2.5
M1_SPACE = 140                   # m1.2
VIA_INSET = (COLUMN - VIA) // 2  # via in a met1 column
OVERHANG = VIA_END - VIA_SIDE    # met1 past a strap's edge, and a strap past a vertical
BAR_SPACE = 145                  # met2 strap to the tap bar between two rows
CHANNEL_GAP = TAP + 2 * BAR_SPACE


# PLACEMENT
def arrangement(units, rows):
    """The side of every unit in each row, left to right: A for side 1, B for side 2.

    Alternate rows swap the sides, so both sides have the same centroid across any even number of rows.
    """
    per_row = units // rows
    if per_row % 2 == 0:
        # Units of one side pair up on a shared drain, so the row ends on the source
        pairs = ("ABBA" * per_row)[:per_row]
        base = "".join(side * 2 for side in pairs)
    else:
        pairs = ("BA" * per_row)[:per_row - 1]
        base = "A" + "".join(side * 2 for side in pairs) + "B"
    return [base if row % 2 == 0 else base.translate(SWAP) for row in range(rows)]


def slots(units, rows):
    """(side, row, column) of every unit. Column 0 and the last column of each row are left to the dummies.

    Every column that no unit takes is drawn as a dummy, so a unit moved into a dummy's column still gives a
    layout that draws, with the dummy left where the unit was.
    """
    return [(side, row, column)
            for row, sides in enumerate(arrangement(units, rows))
            for column, side in enumerate(sides, start=1)]


def balanced(sides):
    """True when the two sides of one row have the same centroid along it."""
    first = [index for index, side in enumerate(sides) if side == "A"]
    second = [index for index, side in enumerate(sides) if side == "B"]
    return len(first) == len(second) and sum(first) == sum(second)


# DIFFUSION STRIPS
def strip_nets(sides, rail):
    """Net of every diffusion strip of a row whose columns hold a side or None for a dummy."""
    nets = [None] * (len(sides) + 1)
    start = 0
    while start < len(sides):
        if sides[start] is None:
            start += 1
            continue
        end = start
        while end + 1 < len(sides) and sides[end + 1] is not None:
            end += 1
        nets[start:end + 2] = _run(sides[start:end + 1])
        start = end + 1
    return [rail if net is None else net for net in nets]


def _run(sides):
    """Strip nets of neighbouring units that share diffusion, with the source at the ends where it can be."""
    best = None
    for first in ("S", SIDES[sides[0]][1]):
        nets = [first]
        for side in sides:
            drain = SIDES[side][1]
            if nets[-1] not in ("S", drain):
                break
            nets.append(drain if nets[-1] == "S" else "S")
        else:
            ends = (nets[0] != "S") + (nets[-1] != "S")
            if best is None or ends < best[0]:
                best = (ends, nets)
    require(best is not None, "units", f"no source and drain order fits the run {''.join(sides)}")
    return best[1]


# GENERATOR
def pair(kind, w, l, units, rows=2, name=None, kit="sky130"):
    """A matched pair of units devices a side, W and L in um per device, in rows inside a guard ring."""
    require(kind in FLAVOURS, "kind", f"{kind!r} is neither nfet nor pfet")
    tech = techfile.load(kit)
    require(isinstance(units, int) and not isinstance(units, bool), "units", f"{units!r} is not a whole number")
    require(units >= 2 and units % 2 == 0, "units", f"{units} is not an even number of devices of at least 2")
    require(isinstance(rows, int) and not isinstance(rows, bool), "rows", f"{rows!r} is not a whole number")
    require(rows >= 2, "rows", f"{rows} is below two rows")
    require(units % rows == 0, "rows", f"{rows} rows do not share {units} units a side equally")
    w_nm, l_nm = nm(w, "w"), nm(l, "l")
    per_row = units // rows
    columns = 2 * per_row + 2
    check_mos(w_nm, l_nm, columns, tech)
    order = arrangement(units, rows)
    require(rows % 2 == 0 or all(balanced(sides) for sides in order), "rows",
            f"{per_row} units a side in a row need an even number of rows, not {rows}")

    grid = [[None] * columns for _ in range(rows)]
    for side, row, column in slots(units, rows):
        require(0 <= row < rows and 0 <= column < columns, "units", f"slot ({row}, {column}) is outside the array")
        require(grid[row][column] is None, "units", f"two units share slot ({row}, {column})")
        grid[row][column] = side

    rail, ring_kind = RAILS[kind]
    name = name or f"pair_{kind}_w{tag(w_nm)}_l{tag(l_nm)}_u{units}_r{rows}"
    core = draw_core(f"{name}_core", kind, w_nm, l_nm, grid, rail, tech)
    cell = ringed(core, ring_kind, rail, name=name, kit=kit)

    # RAIL STRAPS TO THE RING
    # The straps that tie the dummies and the outer strips run on in met2 over the ring's sides and drop to
    # its met1 there.
    ring = cell.info["ring"]
    outer, inner = ring["outer"], ring["inner"]
    for strap in core.info["rail_straps"]:
        y = strap.bottom + VIA_SIDE
        left, right = outer.left + M1_SIDE + VIA_INSET, inner.right + M1_SIDE + VIA_INSET
        for x in (left, right):
            cell.box("via", x, y, x + VIA, y + VIA)
        cell.box("met2", left - VIA_END, strap.bottom, right + VIA + VIA_END, strap.top)

    # TAP BARS BETWEEN THE ROWS
    # A 25 um row is too tall for the ring alone to hold every point of its diffusion within 15 um of a tap
    # (LU.2), so a bar of the ring's tap crosses between each two rows. The ring's verticals pass over it on
    # met1, so its own met1 stops short of them and it reaches the ring on li.
    implant = cell.tech.rule("nsd.5a")
    for bottom in core.info["bars"]:
        top = bottom + TAP
        cell.box("tap", inner.left, bottom, inner.right, top)
        cell.box("psdm" if ring_kind == "p" else "nsdm", inner.left, bottom - implant, inner.right, top + implant)
        li = cell.box("li", inner.left - RING_LI_INSET, bottom + RING_LI_INSET, inner.right + RING_LI_INSET,
                      top - RING_LI_INSET)
        cut_array(cell, "licon", db.Box(inner.left, bottom, inner.right, top), CONTACT, 170, cell.tech.rule("licon.7"))
        metal = cell.box("met1", 0, bottom + RING_M1_INSET, core.info["width"], top - RING_M1_INSET)
        cut_array(cell, "mcon", metal, 170, 190, M1_SIDE)
    cell.info.update(units=units, rows=rows)
    return cell


def draw_core(name, kind, w, l, grid, rail, tech):
    """The rows, their straps and the verticals that join them, without the ring. Sizes in nm."""
    flavour = FLAVOURS[kind]
    rows, columns = len(grid), len(grid[0])
    cell = Cell(name, tech, pins=["G1", "G2", "D1", "D2", "S", rail])
    pitch = l + SD
    width = columns * pitch + SD

    # VERTICAL PLAN OF A ROW, from the bottom of its diffusion
    gap = flavour.poly_contact_gap
    licon_bottom = w + gap
    licon_top = licon_bottom + CONTACT
    head_top = licon_top + tech.rule("licon.8a")
    licon_y = fit(0, w, CONTACT, 170, 60)
    li_bottom, li_top = licon_y[0] - LI_END, licon_y[-1] + CONTACT + LI_END
    column_limit = licon_bottom - M1_SIDE - M1_SPACE
    mcon_y = fit(li_bottom, min(li_top, column_limit - tech.rule("m1.4")), 170, 190, 0)
    require(mcon_y, "w", f"{um(w)} um leaves no room for a contact to metal 1")
    column_top = mcon_y[-1] + 170 + tech.rule("m1.4")
    strip_top = min(li_bottom, -tech.rule("poly.8")) - STRAP_GAP    # nearest source or drain strap
    gate_low = head_top + STRAP_GAP                                      # nearest gate strap
    sd_bottom = strip_top - 4 * STRAP - 3 * STRAP_GAP
    gate_top = gate_low + 3 * STRAP + 2 * STRAP_GAP
    row_pitch = gate_top - sd_bottom + CHANNEL_GAP

    # VERTICALS
    # Each net but the rail has a met1 vertical at both ends of the rows, mirrored, so side 1 and side 2
    # reach the ports over equal lengths.
    left_order = ["S", "D1", "D2", "G1", "G2"]
    right_order = ["S", "D2", "D1", "G2", "G1"]
    verticals = {}
    for index, net in enumerate(left_order):
        right = -M1_SPACE - index * (COLUMN + M1_SPACE)
        verticals.setdefault(net, []).append((right - COLUMN, right))
    for index, net in enumerate(right_order):
        left = width + M1_SPACE + index * (COLUMN + M1_SPACE)
        verticals.setdefault(net, []).append((left, left + COLUMN))
    reach = {net: (min(x for x, _ in spans) - OVERHANG, max(x for _, x in spans) + OVERHANG)
             for net, spans in verticals.items()}
    reach[rail] = (min(low for low, _ in reach.values()), max(high for _, high in reach.values()))

    straps = {net: [] for net in cell.pins}
    distances = {net: [] for net in cell.pins}
    lines = []
    counts = {"A": 0, "B": 0, None: 0}
    for row, sides in enumerate(grid):
        y0 = row * row_pitch - sd_bottom
        odd = row % 2
        strip_order = ["S", "D2", "D1", rail] if odd else ["S", "D1", "D2", rail]
        gate_order = ["G2", "G1", rail] if odd else ["G1", "G2", rail]

        # STRAPS
        row_straps = {}
        top = y0 + strip_top
        for net in strip_order:
            row_straps[("strip", net)] = db.Box(reach[net][0], top - STRAP, reach[net][1], top)
            top -= STRAP + STRAP_GAP
        bottom = y0 + gate_low
        for net in gate_order:
            row_straps[("gate", net)] = db.Box(reach[net][0], bottom, reach[net][1], bottom + STRAP)
            bottom += STRAP + STRAP_GAP
        for (_, net), box in row_straps.items():
            cell.box("met2", box.left, box.bottom, box.right, box.top)
            straps[net].append(box)
            distances[net].append(y0 - box.top if box.top < y0 else box.bottom - y0 - w)

        # DIFFUSION AND IMPLANTS
        cell.box("diff", 0, y0, width, y0 + w)
        enclosure = tech.rule("nsd.5a")
        cell.box(flavour.implant, -enclosure, y0 - enclosure, width + enclosure, y0 + w + enclosure)
        grow = tech.rule("hvntm.3") if kind == "nfet" else tech.rule("hvdifftap.17")
        cell.box("hvntm" if kind == "nfet" else "nwell", -grow, y0 - grow, width + grow, y0 + w + grow)
        grow = tech.rule("hvdifftap.22") + 5
        cell.box("hvi", -grow, y0 - grow, width + grow, y0 + w + grow)

        # GATES, each contacted above the row and taken up to its own strap
        contacts = []
        for column, side in enumerate(sides):
            left = SD + column * pitch
            gate = SIDES[side][0] if side else rail
            cell.box("poly", left, y0 - tech.rule("poly.8"), left + l, y0 + head_top)
            span = min(l, HEAD)
            first = left + (l - span) // 2 // tech.grid * tech.grid
            xs = fit(first, first + span, CONTACT, 170, tech.rule("licon.8a"))
            for x in xs:
                cell.box("licon", x, y0 + licon_bottom, x + CONTACT, y0 + licon_top)
            contacts += xs
            li = cell.box("li", xs[0] - LI_END, y0 + licon_bottom, xs[-1] + CONTACT + LI_END, y0 + licon_top)
            mcon_x = fit(max(li.left, left + M1_SIDE), min(li.right, left + l - M1_SIDE), 170, 190, 0)
            for x in mcon_x:
                cell.box("mcon", x, y0 + licon_bottom, x + 170, y0 + licon_top)
            strap = row_straps[("gate", gate)]
            metal = cell.box("met1", mcon_x[0] - M1_SIDE, y0 + licon_bottom - M1_SIDE, mcon_x[-1] + 170 + M1_SIDE,
                             strap.top + OVERHANG)
            for x in fit(metal.left, metal.right, VIA, 170, VIA_SIDE):
                cell.box("via", x, strap.bottom + VIA_SIDE, x + VIA, strap.bottom + VIA_SIDE + VIA)
        npc = tech.rule("licon.15")
        cell.box("npc", min(contacts) - npc, y0 + licon_bottom - npc, max(contacts) + CONTACT + npc,
                 y0 + licon_top + npc)

        # SOURCE AND DRAIN STRIPS, each taken down to its own strap
        nets = strip_nets(sides, rail)
        for index, net in enumerate(nets):
            x = index * pitch + 60
            for ly in licon_y:
                cell.box("licon", x, y0 + ly, x + CONTACT, y0 + ly + CONTACT)
            cell.box("li", x, y0 + li_bottom, x + CONTACT, y0 + li_top)
            for my in mcon_y:
                cell.box("mcon", x, y0 + my, x + 170, y0 + my + 170)
            strap = row_straps[("strip", net)]
            via_y = strap.bottom + VIA_SIDE
            cell.box("met1", x - M1_SIDE, via_y - VIA_END, x + CONTACT + M1_SIDE, y0 + column_top)
            cell.box("via", x - M1_SIDE + VIA_INSET, via_y, x - M1_SIDE + VIA_INSET + VIA, via_y + VIA)

        # NETLIST
        for column, side in enumerate(sides):
            left, right = nets[column], nets[column + 1]
            size = f"{flavour.device} W={um(w)} L={um(l)}"
            if side is None:
                lines.append(f"XD{counts[None]} {left} {rail} {right} {rail} {size}")
            else:
                gate, drain = SIDES[side]
                lines.append(f"X{side}{counts[side]} {drain} {gate} S {rail} {size}")
            counts[side] += 1

    # VERTICALS AND THEIR VIAS
    # Every vertical runs the full height, so each net has the same length of them.
    low = min(box.bottom for boxes in straps.values() for box in boxes) - OVERHANG
    high = max(box.top for boxes in straps.values() for box in boxes) + OVERHANG
    for net, spans in verticals.items():
        for index, (left, right) in enumerate(spans):
            metal = cell.box("met1", left, low, right, high)
            if index == 0:
                cell.add_port(net, "met1", metal, label=False)
            for box in straps[net]:
                x, y = left + VIA_INSET, box.bottom + VIA_SIDE
                cell.box("via", x, y, x + VIA, y + VIA)

    cell.lines = lines
    cell.info.update(kind=kind, w=w, l=l, rail=rail, body=rail, grid=[list(sides) for sides in grid],
                     pitch=pitch, row_pitch=row_pitch, width=width, rail_straps=straps[rail],
                     strap_distances=distances, first_row=-sd_bottom,
                     bars=[row * row_pitch - sd_bottom + gate_top + BAR_SPACE for row in range(rows - 1)])
    cell.info["centroids"] = centroids(cell)
    return cell


# CENTROIDS
def gates(cell):
    """(side, row, column, box) of every gate drawn in a pair's core, from its poly over diffusion."""
    info = cell.info
    found = []
    for polygon in (cell.region("poly") & cell.region("diff")).merged().each():
        box = polygon.bbox()
        row = (box.bottom - info["first_row"]) // info["row_pitch"]
        column = (box.left - SD) // info["pitch"]
        found.append((info["grid"][row][column], row, column, box))
    return sorted(found, key=lambda gate: gate[1:3])


def centroids(cell):
    """Gate-area centroid (x, y) of each side of a pair's core in whole nm."""
    found = area_centroids((side, box) for side, _, _, box in gates(cell))
    return {side: (math.floor(x), math.floor(y)) for side, (x, y) in found.items()}
