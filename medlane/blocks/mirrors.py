"""Thick-oxide current mirrors of ratio 1:N in one row with dummies, inside a guard ring."""

import klayout.db as db

from medlane import tech as techfile
from medlane.blocks.rings import ringed
from medlane.cell import SizeError, nm, require, tag
from medlane.devices import FLAVOURS, check_mos, mos_row

RAILS = {"nfet": ("VSS", "p"), "pfet": ("VDD", "n")}
CENTROID_TOLERANCE = 5       # nm along the row

VIA = 150                    # via.1a
VIA_SIDE = 55                # via.4a and m2.4
VIA_END = 85                 # via.5a and m2.5


def symmetric_slots(count, slots):
    """count positions among slots, spread evenly and mirrored about the middle slot."""
    half = [((2 * index + 1) * slots) // (2 * count) for index in range(count // 2)]
    chosen = set(half) | {slots - 1 - position for position in half}
    if count % 2:
        chosen.add(slots // 2)
    return chosen


def drain_strips(ratio, unit, rail):
    """Nets of the diffusion strips of the active fingers, outer strips first and last.

    Every inner drain strip serves the two fingers beside it. When the reference has an odd number of such
    pairs and the row an even number, no mirrored order exists, so the row starts and ends on a reference
    drain of one finger each instead of on the rail.
    """
    reference = unit // 2
    pairs = reference * (1 + ratio)
    if reference % 2 == 0 or pairs % 2 == 1:
        chosen = symmetric_slots(reference, pairs)
        drains = ["IN" if slot in chosen else "OUT" for slot in range(pairs)]
        ends = []
    else:
        chosen = symmetric_slots(reference - 1, pairs - 1)
        drains = ["IN" if slot in chosen else "OUT" for slot in range(pairs - 1)]
        ends = ["IN"]
    strips = [*ends, rail]
    for drain in drains:
        strips += [drain, rail]
    return strips + ends


def owners(regions, gates, rail):
    """The drain net of every finger, or None for a dummy."""
    result = []
    for index, gate in enumerate(gates):
        if gate is None:
            result.append(None)
            continue
        drains = {regions[index], regions[index + 1]} - {rail}
        result.append(drains.pop())
    return result


def centroids(row):
    """Centroid along the row of each drain net's gates, in whole nm, from the drawn poly over diffusion."""
    info = row.info
    gate_area = (row.region("poly") & row.region("diff")).merged()
    boxes = sorted((polygon.bbox() for polygon in gate_area.each()), key=lambda box: box.left)
    require(len(boxes) == info["fingers"], "mirror", f"{len(boxes)} gates drawn for {info['fingers']} fingers")
    sums, counts = {}, {}
    for box, net in zip(boxes, owners(info["regions"], info["gates"], info["rail"])):
        if net is None:
            continue
        sums[net] = sums.get(net, 0) + box.left + box.right
        counts[net] = counts.get(net, 0) + 1
    return {net: sums[net] // (2 * counts[net]) for net in sums}


def mirror(kind, w, l, ratio, unit=2, name=None, kit="sky130"):
    """A 1:ratio mirror of unit fingers of width w in the reference, sizes in um, in a guard ring on the rail."""
    require(kind in FLAVOURS, "kind", f"{kind!r} is neither nfet nor pfet")
    tech = techfile.load(kit)
    require(isinstance(ratio, int) and not isinstance(ratio, bool), "ratio", f"{ratio!r} is not a whole number")
    require(ratio >= 1, "ratio", f"{ratio} is below 1")
    require(isinstance(unit, int) and not isinstance(unit, bool), "unit", f"{unit!r} is not a whole number")
    require(unit >= 2 and unit % 2 == 0, "unit", f"{unit} is not an even number of fingers of at least 2")
    w_nm, l_nm = nm(w, "w"), nm(l, "l")
    check_mos(w_nm, l_nm, (1 + ratio) * unit, tech)

    rail, ring_kind = RAILS[kind]
    name = name or f"mirror_{kind}_w{tag(w_nm)}_l{tag(l_nm)}_r{ratio}_u{unit}"
    strips = drain_strips(ratio, unit, rail)
    gates = [None] + ["IN"] * (len(strips) - 1) + [None]
    regions = [rail, *strips, rail]
    row = mos_row(f"{name}_row", kind, w_nm, l_nm, gates, regions, body=rail, dummy_net=rail,
                  strap_order=["IN", "OUT", rail], kit=kit)
    row.info["rail"] = rail

    # DIODE CONNECTION
    # The IN strap is the one nearest the row, so a met2 drop from the gate bar reaches it over the row
    # and crosses no other strap.
    bar = row.port("IN", "met1").box
    strap = row.port("IN", "met2").box
    x = bar.center().x - VIA // 2
    x -= x % tech.grid
    y = bar.center().y - VIA // 2
    y -= y % tech.grid
    row.box("via", x, y, x + VIA, y + VIA)
    row.box("met2", x - VIA_SIDE, strap.bottom, x + VIA + VIA_SIDE, y + VIA + VIA_END)

    # CENTROIDS
    found = centroids(row)
    if abs(found["IN"] - found["OUT"]) > CENTROID_TOLERANCE:
        raise SizeError(f"ratio: IN at {found['IN']} nm and OUT at {found['OUT']} nm do not share a centroid")
    row.info["centroids"] = found

    cell = ringed(row, ring_kind, rail, name=name, kit=kit)

    # RAIL TO RING
    # Every rail column runs on down past its strap to the ring's lower band, so the sources, the dummies and
    # the ring are one net in the layout and not only by name.
    band = min((port.box for port in cell.ports if port.net == rail and port.layer == "met1"),
               key=lambda box: box.bottom)
    columns = row.region("met1") & db.Region(row.port(rail, "met2").box)
    for column in columns.each():
        box = column.bbox()
        cell.box("met1", box.left, band.bottom, box.right, box.top)
    cell.info.update(ratio=ratio, unit=unit)
    return cell
