"""Common-centroid arrays of pnp_05v5 units: one unit at the centre, its ratio group around it, dummies and a ring."""

import klayout.db as db

from medlane import bipolar
from medlane import tech as techfile
from medlane.cell import Cell, area_centroids, require
from medlane.devices import cut_array, fit

UNIT, GROUP = "E1", "EM"
BASES = ("shared", "split")

# TRACKS, in nm from the emitter centre of their row
# Met2 runs along the rows, over the emitters and over the bottom side of the base rings (the top side for the
# group's bases in a split unit's row), and met3 takes the unit's own wires out of the bottom edge.
EMITTER_TRACK = (150, 1450)         # group emitters, over the upper part of each emitter
UNIT_PAD = db.Box(-1450, -1450, 1450, -150)   # the unit's emitter, under the group's track
BUS = 1000                          # half-width of the met2 buses over the dummy columns
UNIT_WIRE = (-600, 600)             # met3 of the unit's emitter
BASE_WIRE = (-1950, -1050)          # met3 of the unit's own base, m3.2 clear of the emitter's
VIA, VIA_SPACE, VIA_END = 150, 170, 85          # via.1a, via.2, via.5a
VIA2, VIA2_SPACE, VIA2_END = 200, 200, 85       # via2.1a, via2.2, via2.5


# PLACEMENT
def core_size(ratio):
    """Side of the smallest odd square that holds the unit and ratio units around it."""
    side = 1
    while side * side - 1 < ratio:
        side += 2
    return side


def check_ratio(ratio):
    require(isinstance(ratio, int) and not isinstance(ratio, bool), "ratio", f"{ratio!r} is not a whole number")
    require(ratio >= 0, "ratio", f"{ratio} is negative")
    # Odd ratios are refused because the group is placed in pairs opposite each other about the unit, which
    # keeps its centroid on the unit's in both axes.
    require(ratio % 2 == 0, "ratio", f"{ratio} is odd, so the group cannot stand in opposite pairs about the unit "
            "and no centred arrangement exists")


def group_slots(ratio):
    """Offsets (x, y) from the unit, in units, of the ratio group: opposite pairs, nearest to the unit first."""
    check_ratio(ratio)
    half = core_size(ratio) // 2
    ahead = [(x, y) for y in range(0, half + 1) for x in range(-half, half + 1) if y > 0 or x > 0]
    ahead.sort(key=lambda spot: (spot[0] ** 2 + spot[1] ** 2, spot[1], spot[0]))
    chosen = ahead[:ratio // 2]
    return chosen + [(-x, -y) for x, y in chosen]


def arrangement(ratio):
    """The role of every slot, rows from the bottom: E1 for the unit, EM for the group, None for a dummy.

    The core is closed by a ring of dummies, and every core slot that the group leaves is a dummy as well.
    """
    half = core_size(ratio) // 2 + 1
    side = 2 * half + 1
    grid = [[None] * side for _ in range(side)]
    grid[half][half] = UNIT
    for x, y in group_slots(ratio):
        grid[half + y][half + x] = GROUP
    return grid


def counts(grid):
    roles = [role for row in grid for role in row]
    return {UNIT: roles.count(UNIT), GROUP: roles.count(GROUP), None: roles.count(None)}


# GENERATOR
def pnp_array(ratio, name=None, kit="sky130", bases="shared", emitter=3.40):
    """The unit and ratio units of pnp_05v5 around it, a ring of dummies and a p+ guard ring on C.

    bases "shared" gives ports E1 EM B C. "split" gives the unit and the group their own bases, ports
    E1 EM B1 BM C, for a level whose two devices sit on different base nets. Every unit keeps its own n-well;
    neighbours share their collector bands. With ratio 0 the cell is the unit in a ring of eight dummies, ports
    E1 B C.
    """
    check_ratio(ratio)
    require(bases in BASES, "bases", f"{bases!r} is neither shared nor split")
    require(bases == "shared" or ratio > 0, "bases", "a lone unit has no group to split its base from")
    tech = techfile.load(kit)
    unit = bipolar.pnp(emitter, kit=kit)
    dummy = bipolar.pnp_dummy(emitter, kit=kit)
    pitch = unit.info["pitch"]
    split = bases == "split"
    unit_base, group_base = ("B1", "BM") if split else ("B", "B")
    grid = arrangement(ratio)
    side = len(grid)
    half = side // 2
    pins = [UNIT] + ([GROUP] if ratio else []) + list(dict.fromkeys([unit_base, group_base])) + ["C"]
    name = name or f"pnp_array_r{ratio}" + ("_split" if split else "")
    cell = Cell(name, tech, pins=pins)

    # UNITS
    number = {UNIT: 0, GROUP: 0, None: 0}
    for row, roles in enumerate(grid):
        for column, role in enumerate(roles):
            x, y = (column - half) * pitch, (row - half) * pitch
            cell.place(unit if role else dummy, x, y)
            if role == UNIT:
                cell.lines.append(f"XQ{number[role]} {UNIT} {unit_base} C {unit.name}")
            elif role == GROUP:
                cell.lines.append(f"XM{number[role]} {GROUP} {group_base} C {unit.name}")
            else:
                cell.lines.append(f"XD{number[role]} C {dummy.name}")
            number[role] += 1

    # CORNER FILLS
    # A dummy's met1 plate that meets two active neighbours leaves their collector bands touching only at its
    # corner, which Magic reads as two pieces within 0.28 um of large metal1 (met1.3a). The inner corner of the
    # diagonal unit's band is filled so that the two become one.
    fill = unit.info["collector_outer"].right - bipolar.TAP + bipolar.M1_INSET
    for row, roles in enumerate(grid):
        for column, role in enumerate(roles):
            for dx, dy in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
                if role is None or grid[row + dy][column + dx] is not None:
                    continue
                if grid[row][column + dx] is None or grid[row + dy][column] is None:
                    continue
                x, y = (column - half) * pitch + dx * fill, (row - half) * pitch + dy * fill
                cell.box("met1", x, y, x - dx * tech.rule("m1.3b"), y - dy * tech.rule("m1.3b"))

    # GUARD RING
    # An LV p+ band against the outer collector bands: a ring with HVI would need hvi.5 from the units' wells.
    array = unit.info["collector_outer"].enlarged((side // 2) * pitch, (side // 2) * pitch)
    ring = bipolar.tap_ring(cell, array)
    outer = array.enlarged(bipolar.TAP, bipolar.TAP)
    # The ring's li and met1 and those of the outer collector bands beside it are merged to one band, because
    # each band's own inset leaves them closer than li.3 and m1.2.
    for layer, inset in (("li", bipolar.LI_INSET), ("met1", bipolar.M1_INSET)):
        cell.insert(layer, db.Region(outer.enlarged(-inset, -inset)) -
                    db.Region(array.enlarged(inset - bipolar.TAP, inset - bipolar.TAP)))
    implant = outer.enlarged(tech.rule("nsd.5a"), tech.rule("nsd.5a"))
    cell.insert("psdm", db.Region(implant) - db.Region(array))
    cell.add_port("C", "met1", ring)

    # ROWS
    emitter_box, base_box = unit.port("E").box, unit.port("B").box
    upper_base_box = db.Box(base_box.left, -base_box.top, base_box.right, -base_box.bottom)
    left_bus, right_bus = -half * pitch, half * pitch
    emitter_tracks, base_tracks = [], []
    for row in range(1, side - 1):
        y0 = (row - half) * pitch
        roles = grid[row]
        centres = {role: [(column - half) * pitch for column, each in enumerate(roles) if each == role]
                   for role in (UNIT, GROUP)}

        # group emitters, taken left to their bus
        if centres[GROUP]:
            track = cell.box("met2", left_bus - BUS, y0 + EMITTER_TRACK[0], max(centres[GROUP]) + emitter_box.right,
                             y0 + EMITTER_TRACK[1])
            emitter_tracks.append(track)
            for x in centres[GROUP]:
                cuts = cut_array(cell, "via", track & emitter_box.moved(x, y0), VIA, VIA_SPACE, VIA_END)
                require(cuts, "emitter", f"the emitter track holds no via over the unit at ({x}, {y0})")

        # bases, taken right to their bus
        own_base = split and centres[UNIT]
        band = upper_base_box if own_base else base_box
        on_track = centres[GROUP] + ([] if split else centres[UNIT])
        if on_track:
            track = cell.box("met2", min(on_track) + band.left, y0 + band.bottom, right_bus + BUS, y0 + band.top)
            base_tracks.append(track)
            for x in on_track:
                _band_cuts(cell, "via", band.moved(x, y0), VIA, VIA_SPACE, VIA_END)

    # THE UNIT'S OWN WIRES
    # The unit's emitter, and in a split array its base, leave on met3 down through the bottom edge.
    pad = cell.box("met2", UNIT_PAD.left, UNIT_PAD.bottom, UNIT_PAD.right, UNIT_PAD.top)
    cut_array(cell, "via", pad & emitter_box, VIA, VIA_SPACE, VIA_END)
    cut_array(cell, "via2", db.Box(UNIT_WIRE[0], pad.bottom, UNIT_WIRE[1], pad.top), VIA2, VIA2_SPACE, VIA2_END)
    wire = cell.box("met3", UNIT_WIRE[0], outer.bottom, UNIT_WIRE[1], pad.top)
    cell.add_port(UNIT, "met3", db.Box(wire.left, wire.bottom, wire.right, wire.bottom + 1000))
    if split:
        pad = cell.box("met2", BASE_WIRE[0], base_box.bottom, BASE_WIRE[1], base_box.top)
        _band_cuts(cell, "via", pad, VIA, VIA_SPACE, VIA_END)
        _band_cuts(cell, "via2", pad, VIA2, VIA2_SPACE, VIA2_END)
        # m3.4 needs 65 nm over the via2, which the 290 nm band leaves 45 of
        wire = cell.box("met3", BASE_WIRE[0], outer.bottom, BASE_WIRE[1], base_box.top + 20)
        cell.add_port(unit_base, "met3", db.Box(wire.left, wire.bottom, wire.right, wire.bottom + 1000))

    # BUSES over the dummy columns
    if emitter_tracks:
        bus = cell.box("met2", left_bus - BUS, min(track.bottom for track in emitter_tracks), left_bus + BUS,
                       max(track.top for track in emitter_tracks))
        cell.add_port(GROUP, "met2", bus)
    bus = cell.box("met2", right_bus - BUS, min(track.bottom for track in base_tracks), right_bus + BUS,
                   max(track.top for track in base_tracks))
    cell.add_port(group_base, "met2", bus)

    cell.info.update(ratio=ratio, bases=bases, pitch=pitch, grid=[list(roles) for roles in grid], counts=counts(grid),
                     unit=unit.name, dummy=dummy.name, model=unit.info["model"], outer=outer)
    cell.info["centroids"] = centroids(cell)
    return cell


def _band_cuts(cell, layer, band, size, space, end):
    """A row of cuts centred across a band too narrow for cut_array, end from each of its ends."""
    y = band.bottom + (band.height() - size) // 2 // 5 * 5
    xs = fit(band.left, band.right, size, space, end)
    require(xs, layer, f"a band of {band.width()} nm holds no {layer}")
    for x in xs:
        cell.box(layer, x, y, x + size, y + size)


# CENTROIDS
def emitters(cell):
    """(role, row, column, box) of every emitter drawn in an array, from its p+ diffusion."""
    info = cell.info
    half = len(info["grid"]) // 2
    found = []
    for polygon in cell.region("diff").each():
        box = polygon.bbox()
        centre = box.center()
        column, row = round(centre.x / info["pitch"]) + half, round(centre.y / info["pitch"]) + half
        require(0 <= row < len(info["grid"]) and 0 <= column < len(info["grid"]), "grid",
                f"an emitter at ({centre.x}, {centre.y}) nm is outside the array")
        found.append((info["grid"][row][column], row, column, box))
    return sorted(found, key=lambda emitter: emitter[1:3])


def centroids(cell):
    """Emitter-area centroid (x, y) of the unit and of the group, as exact fractions of a nanometre."""
    return area_centroids((role, box) for role, _, _, box in emitters(cell))
