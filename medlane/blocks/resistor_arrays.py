"""Resistor arrays: series strings of equal res_xhigh_po segments with a dummy at each end and a p+ ring."""

import fractions
import itertools
import math
import string

import klayout.db as db

from medlane import bipolar
from medlane import tech as techfile
from medlane.cell import Cell, nm, require
from medlane.devices import via_stack
from medlane.passives import resistor

DUMMY = None
SEARCH_LIMIT = 20000               # arrangements tried one by one; above this the even spread is taken


# ARRANGEMENT
def check_count(count, parameter):
    require(isinstance(count, int) and not isinstance(count, bool), parameter, f"{count!r} is not a whole number")
    require(count >= 1, parameter, f"{count} is below one segment")


def _longest_run(row):
    return max(len(list(run)) for _, run in itertools.groupby(row))


def interleave(first, second):
    """Order of two strings' segments in one row, 0 for the first string and 1 for the second.

    The order reads the same from both ends, so both strings' centroids sit at the row's centre. Of the orders that
    do, the one is taken whose lesser string has the same mean square distance from the centre as the row, which
    also matches the two strings against a bow of the sheet resistance. Ties go to the order with the shortest run
    of one string."""
    check_count(first, "first")
    check_count(second, "second")
    require(first % 2 == 0 or second % 2 == 0, "counts",
            f"{first} and {second} are both odd, so no order reads the same from both ends")
    counts = (first, second)
    total = first + second
    half = total // 2
    fewer = 0 if first <= second else 1
    pairs = counts[fewer] // 2
    # Distances are doubled so that an even row's half steps stay whole.
    distance = [2 * k if total % 2 else 2 * k - 1 for k in range(1, half + 1)]
    row_square = fractions.Fraction(2 * sum(value * value for value in distance), total)

    def build(chosen):
        side = [fewer if k in chosen else 1 - fewer for k in range(half)]
        middle = [fewer if counts[fewer] % 2 else 1 - fewer] if total % 2 else []
        return side[::-1] + middle + side

    def score(chosen):
        square = fractions.Fraction(2 * sum(distance[k] ** 2 for k in chosen), counts[fewer])
        row = build(chosen)
        return abs(square - row_square), _longest_run(row), row

    if math.comb(half, pairs) > SEARCH_LIMIT:
        candidates = [tuple(int((index + 0.5) * half / pairs) for index in range(pairs))]
    else:
        candidates = itertools.combinations(range(half), pairs)
    return min((score(set(chosen)) for chosen in candidates), key=lambda item: item[:2] + (item[2],))[2]


def arrangement(first, second):
    """The interleaved row with a dummy at each end."""
    return [DUMMY] + interleave(first, second) + [DUMMY]


# RING AND IMPLANTS
RING_CLEARANCE = 1000        # poly to the ring's tap: poly.9 with room for the implants' own spaces


def _row_implants(cell, poly, tech):
    """URPM, PSDM and NPC over the poly of a whole row, as each segment has them, so that no gap below urpm.2 or
    nsd.2 is left between neighbours."""
    for layer, rule in (("urpm", "rpm.3"), ("psdm", "rpm.4"), ("npc", "rpm.5")):
        grow = tech.rule(rule)
        cell.box(layer, poly.left - grow, poly.bottom - grow, poly.right + grow, poly.top + grow)


def _ring(cell, inner, tech):
    """An LV p+ tap ring around inner with its PSDM; returns its met1 band below inner.

    The ring has no HVI, because a thick-oxide marker over the resistors has no use."""
    band = bipolar.tap_ring(cell, inner)
    outer = inner.enlarged(bipolar.TAP, bipolar.TAP)
    implant = tech.rule("nsd.5a")
    cell.insert("psdm", db.Region(outer.enlarged(implant, implant)) - db.Region(inner.enlarged(-implant, -implant)))
    return band


# FOLDED STRING
def _folded_nets(label, count, first_end, last_end, taps):
    """Instance name, first net and last net of each segment, in placement order."""
    require(isinstance(taps, dict), "taps", f"{taps!r} is not a dict of segment number to net")
    for k, net in taps.items():
        require(isinstance(k, int) and 1 <= k < count, "taps", f"{label}: a tap after segment {k!r} is not inside 1 to {count - 1}")
        require(net not in (first_end, last_end), "taps", f"{label}: tap {net} is also an end")
    nets = [first_end] + [taps.get(k, f"{label}_{k}") for k in range(1, count)] + [last_end]
    require(len(set(nets)) == len(nets), "taps", f"{label}: a tap or end is named as an inner net {label}_k")
    return [(f"X{label}_{k + 1}", nets[k], nets[k + 1]) for k in range(count)]


def _folded(w, l, strings, name, rail, kit):
    label, count, first_end, last_end, *more = strings[0]
    taps = more[0] if more else {}
    tech = techfile.load(kit)
    named = _folded_nets(label, count, first_end, last_end, taps)
    segment = resistor(w, l, kit=kit)
    width, length, pitch, head = (segment.info[key] for key in ("w", "l", "pitch", "head"))
    ends = [first_end, *taps.values(), last_end]
    cell = Cell(name, tech, pins=[net for net in ends if net != rail] + [rail])

    # SEGMENTS
    # Slot k + 1 holds segment k, which runs up from its bottom head when k is even, so each joint is one met1
    # bridge between neighbours' heads, on top and bottom in turn.
    plates = []
    for index in range(count + 2):
        ports = cell.place(segment, index * pitch, 0)
        plates.append({port.net: port.box for port in ports})
    cell.lines.append(f"XD0 {rail} {rail} {rail} {segment.name}")
    for k, (instance, enter, leave) in enumerate(named):
        top, bottom = (leave, enter) if k % 2 == 0 else (enter, leave)
        cell.lines.append(f"{instance} {top} {bottom} {rail} {segment.name}")
    cell.lines.append(f"XD1 {rail} {rail} {rail} {segment.name}")
    for k in range(count - 1):
        side = "P" if k % 2 == 0 else "N"
        left, right = plates[k + 1][side], plates[k + 2][side]
        cell.box("met1", left.left, left.bottom, right.right, right.top)

    # RING AND RAIL STRAPS
    poly = db.Box(0, -head, (count + 1) * pitch + width, length + head)
    inner = poly.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    reach = bipolar.M1_INSET + bipolar.TAP // 2

    def strap(slot, side):
        plate = plates[slot][side]
        if side == "N":
            cell.box("met1", plate.left, inner.bottom - reach, plate.right, plate.top)
        else:
            cell.box("met1", plate.left, plate.bottom, plate.right, inner.top + reach)

    for slot in (0, count + 1):
        strap(slot, "N")
        strap(slot, "P")
    _row_implants(cell, poly, tech)
    ring = _ring(cell, inner, tech)

    # PORTS
    # A tap is labelled on the bridge after its segment.
    places = {first_end: (1, "N"), last_end: (count, "N" if count % 2 == 0 else "P")}
    for k, net in taps.items():
        places[net] = (k, "P" if k % 2 == 1 else "N")
    for net, (slot, side) in places.items():
        if net == rail:
            strap(slot, side)
        else:
            cell.add_port(net, "met1", plates[slot][side])
    cell.add_port(rail, "met1", ring)

    cell.info.update(row=[DUMMY] + [0] * count + [DUMMY], segment=segment.name, model=segment.info["model"], w=width,
                     l=length, pitch=pitch, head=head, strings={label: count}, taps=dict(taps), rail=rail,
                     segments=count, dummies=2)
    return cell


# INTERLEAVED STRINGS
TRACK = 1500                 # met2 jumper height; a 25 um jumper is under 3 ohm against 2.5 kohm a segment
TRACK_GAP = 500              # between the head, the two tracks and the port pads


def _names(strings):
    """Instance and net names of each string: X{name}{letter}, inner nets {name}_{k}."""
    named = []
    for label, count, first_end, last_end in strings:
        require(count <= len(string.ascii_uppercase), "strings", f"{label} has {count} segments, more than A to Z")
        nets = [first_end] + [f"{label}_{k}" for k in range(1, count)] + [last_end]
        named.append([(f"X{label}{string.ascii_uppercase[k]}", nets[k], nets[k + 1]) for k in range(count)])
    return named


def _interleaved(w, l, strings, name, rail, kit):
    tech = techfile.load(kit)
    (first_label, first, *_), (second_label, second, *_) = strings
    row = arrangement(first, second)
    segment = resistor(w, l, kit=kit)
    width, length, pitch, head = (segment.info[key] for key in ("w", "l", "pitch", "head"))
    ends = [(label, first_end, last_end) for label, _, first_end, last_end in strings]
    cell = Cell(name, tech, pins=[net for _, first_end, last_end in ends for net in (first_end, last_end)] + [rail])
    named = _names(strings)

    # SEGMENTS
    # Each string runs left to right and enters its first segment at the bottom head, so its jumpers take the top
    # and bottom heads in turn.
    slots = [[index for index, role in enumerate(row) if role == which] for which in (0, 1)]
    for index in range(len(row)):
        cell.place(segment, index * pitch, 0)
    for index in (0, len(row) - 1):
        cell.lines.append(f"XD{0 if index == 0 else 1} {rail} {rail} {rail} {segment.name}")
    heads = {}
    for which in (0, 1):
        for k, (instance, enter, leave) in enumerate(named[which]):
            bottom, top = (enter, leave) if k % 2 == 0 else (leave, enter)
            heads[(slots[which][k], "N")], heads[(slots[which][k], "P")] = bottom, top
            cell.lines.append(f"{instance} {top} {bottom} {rail} {segment.name}")

    # TRACKS
    # Two met2 tracks beyond each head row, the near one for the first string's jumpers and the far one for the
    # second's, then a row of port pads; met1 runs out from each head over the tracks to its own.
    poly = db.Box(0, -head, (len(row) - 1) * pitch + width, length + head)

    def band(side, step):
        if side == "N":
            top = poly.bottom - TRACK_GAP - step * (TRACK + TRACK_GAP)
            return top - TRACK, top
        bottom = poly.top + TRACK_GAP + step * (TRACK + TRACK_GAP)
        return bottom, bottom + TRACK

    def strap(slot, side, step):
        low, high = band(side, step)
        x = slot * pitch
        reach = (low, poly.bottom) if side == "N" else (poly.top, high)
        cell.box("met1", x, reach[0], x + width, reach[1])
        return db.Box(x, low, x + width, high)

    for which in (0, 1):
        places = slots[which]
        for k in range(len(places) - 1):
            side = "P" if k % 2 == 0 else "N"
            left, right = strap(places[k], side, which), strap(places[k + 1], side, which)
            for pad in (left, right):
                via_stack(cell, pad, "met1", "met2")
            cell.box("met2", left.left, left.bottom, right.right, right.top)

    # PORTS
    for which, (_, first_end, last_end) in enumerate(ends):
        places = slots[which]
        count = len(places)
        last_side = "N" if count % 2 == 0 else "P"
        for slot, side, net in ((places[0], "N", first_end), (places[-1], last_side, last_end)):
            require(heads[(slot, side)] == net, "strings", f"{net} is not at the {side} head of slot {slot}")
            pad = strap(slot, side, 2)
            via_stack(cell, pad, "met1", "met2")
            cell.add_port(net, "met2", pad)

    # DUMMIES AND RING
    low, _ = band("N", 2)
    _, high = band("P", 2)
    inner = db.Box(poly.left - RING_CLEARANCE, low - RING_CLEARANCE, poly.right + RING_CLEARANCE,
                   high + RING_CLEARANCE)
    for slot in (0, len(row) - 1):
        x = slot * pitch
        cell.box("met1", x, inner.bottom - bipolar.M1_INSET - bipolar.TAP // 2, x + width, poly.bottom)
        cell.box("met1", x, poly.top, x + width, inner.top + bipolar.M1_INSET + bipolar.TAP // 2)
    _row_implants(cell, poly, tech)
    cell.add_port(rail, "met1", _ring(cell, inner, tech))

    bodies = {}
    for which, label in ((0, first_label), (1, second_label)):
        bodies[label] = [db.Box(slot * pitch, 0, slot * pitch + width, length) for slot in slots[which]]
    cell.info.update(row=row, segment=segment.name, model=segment.info["model"], w=width, l=length, pitch=pitch,
                     strings={label: count for label, count, *_ in strings}, bodies=bodies,
                     centroids={label: centroid(boxes) for label, boxes in bodies.items()}, rail=rail)
    return cell


# PAIRED ROWS
# Each segment of a string is two devices in parallel, one in each of two rows that mirror each other about the
# channel between them. Both rows hold the interleaved order, so each string's centroid stays at the row's centre in
# x and at the middle channel in y.
TIE = 1000                   # met3 tie joining a net's two outer tracks


def _paired(w, l, strings, name, rail, kit):
    tech = techfile.load(kit)
    (first_label, first, *_), (second_label, second, *_) = strings
    require(min(first, second) >= 2, "strings", "two rows need at least two segments in each string")
    row = arrangement(first, second)
    segment = resistor(w, l, kit=kit)
    width, length, pitch, head = (segment.info[key] for key in ("w", "l", "pitch", "head"))
    ends = [(label, first_end, last_end) for label, _, first_end, last_end in strings]
    cell = Cell(name, tech, pins=[net for _, first_end, last_end in ends for net in (first_end, last_end)] + [rail])
    named = _names(strings)
    step = TRACK + TRACK_GAP
    channel = TRACK_GAP + 3 * step
    mirror = 2 * length + 2 * head + channel          # row 2 is placed mirrored at this height
    right = (len(row) - 1) * pitch + width
    polys = [db.Box(0, -head, right, length + head), db.Box(0, mirror - length - head, right, mirror + head)]

    # SEGMENTS
    # Bottom heads (N) face the outer channels and top heads (P) the middle one, in both rows.
    slots = [[index for index, role in enumerate(row) if role == which] for which in (0, 1)]
    for index in range(len(row)):
        cell.place(segment, index * pitch, 0)
        cell.place(segment, index * pitch, mirror, mirror_x=True)
    cell.lines.extend(f"XD{number} {rail} {rail} {rail} {segment.name}" for number in range(4))
    for which in (0, 1):
        for k, (instance, enter, leave) in enumerate(named[which]):
            bottom, top = (enter, leave) if k % 2 == 0 else (leave, enter)
            for copy in (1, 2):
                cell.lines.append(f"{instance}_{copy} {top} {bottom} {rail} {segment.name}")

    # TRACKS
    # The middle channel holds the first string's track, a pad row and the second string's track; each outer
    # channel holds the two tracks and a pad row outside them. A met1 bar joins the two top heads of every slot.
    def band(where, number):
        if where == "middle":
            bottom = length + head + TRACK_GAP + number * step
        elif where == "bottom":
            bottom = -head - TRACK_GAP - number * step - TRACK
        else:
            bottom = mirror + head + TRACK_GAP + number * step
        return bottom, bottom + TRACK

    def pad(slot, where, number):
        low, high = band(where, number)
        x = slot * pitch
        if where == "bottom":
            cell.box("met1", x, low, x + width, -head)
        elif where == "top":
            cell.box("met1", x, mirror + head, x + width, high)
        return db.Box(x, low, x + width, high)

    def tie(slot, low, high):
        centre = slot * pitch + width // 2
        cell.box("met3", centre - TIE // 2, low.bottom, centre + TIE // 2, high.top)

    for index in range(len(row)):
        cell.box("met1", index * pitch, length + head, index * pitch + width, mirror - length - head)
    for which in (0, 1):
        places = slots[which]
        for k in range(len(places) - 1):
            if k % 2 == 0:
                number = 0 if which == 0 else 2
                left, right_pad = pad(places[k], "middle", number), pad(places[k + 1], "middle", number)
                for box in (left, right_pad):
                    via_stack(cell, box, "met1", "met2")
                cell.box("met2", left.left, left.bottom, right_pad.right, right_pad.top)
                continue
            landings = []
            for where in ("bottom", "top"):
                left, right_pad = pad(places[k], where, which), pad(places[k + 1], where, which)
                for box in (left, right_pad):
                    via_stack(cell, box, "met1", "met2")
                cell.box("met2", left.left, left.bottom, right_pad.right, right_pad.top)
                via_stack(cell, left, "met2", "met3")
                landings.append(left)
            tie(places[k], *landings)

    # PORTS
    # Every port sits in the bottom pad row; an end on the top heads climbs from the middle pad row on met3.
    for which, (_, first_end, last_end) in enumerate(ends):
        places = slots[which]
        last_side = "N" if len(places) % 2 == 0 else "P"
        for slot, side, net in ((places[0], "N", first_end), (places[-1], last_side, last_end)):
            if side == "N":
                port = pad(slot, "bottom", 2)
                via_stack(cell, port, "met1", "met2")
                upper = pad(slot, "top", 2)
                via_stack(cell, upper, "met1", "met3")
            else:
                low, high = band("bottom", 2)
                port = cell.box("met2", slot * pitch, low, slot * pitch + width, high)
                upper = pad(slot, "middle", 1)
                via_stack(cell, upper, "met1", "met3")
            via_stack(cell, port, "met2", "met3")
            tie(slot, port, upper)
            cell.add_port(net, "met2", port)

    # DUMMIES AND RING
    low, _ = band("bottom", 2)
    _, high = band("top", 2)
    inner = db.Box(-RING_CLEARANCE, low - RING_CLEARANCE, right + RING_CLEARANCE, high + RING_CLEARANCE)
    reach = bipolar.M1_INSET + bipolar.TAP // 2
    for slot in (0, len(row) - 1):
        x = slot * pitch
        cell.box("met1", x, inner.bottom - reach, x + width, -head)
        cell.box("met1", x, mirror + head, x + width, inner.top + reach)
        side = (inner.left - reach, x) if slot == 0 else (x + width, inner.right + reach)
        cell.box("met1", side[0], length + head, side[1], mirror - length - head)
    for poly in polys:
        _row_implants(cell, poly, tech)
    cell.add_port(rail, "met1", _ring(cell, inner, tech))

    bodies = {}
    for which, label in ((0, first_label), (1, second_label)):
        bodies[label] = [db.Box(slot * pitch, bottom, slot * pitch + width, bottom + length)
                         for slot in slots[which] for bottom in (0, mirror - length)]
    cell.info.update(row=row, segment=segment.name, model=segment.info["model"], w=width, l=length, pitch=pitch,
                     strings={label: count for label, count, *_ in strings}, bodies=bodies, parallel=2,
                     centroids={label: centroid(boxes) for label, boxes in bodies.items()}, rail=rail)
    return cell


def centroid(boxes):
    """Area centroid (x, y) of equal or unequal boxes, as exact fractions of a nanometre."""
    area = sum(box.width() * box.height() for box in boxes)
    x = sum(box.width() * box.height() * (box.left + box.right) for box in boxes)
    y = sum(box.width() * box.height() * (box.bottom + box.top) for box in boxes)
    return fractions.Fraction(x, 2 * area), fractions.Fraction(y, 2 * area)


# GENERATOR
def check_strings(strings):
    require(isinstance(strings, (list, tuple)) and strings, "strings", f"{strings!r} names no string")
    for item in strings:
        require(isinstance(item, (list, tuple)) and len(item) == 4, "strings",
                f"{item!r} is not (name, count, first end, last end)")
        check_count(item[1], f"strings {item[0]} count")
    nets = [net for item in strings for net in (item[2], item[3])]
    require(len(set(nets)) == len(nets), "strings", f"the ends {', '.join(nets)} are not all different")
    require(len({item[0] for item in strings}) == len(strings), "strings", "two strings share a name")


def resistor_array(w, l, strings, name=None, rail="VSS", kit="sky130", parallel=1):
    """Series strings of equal segments of w x l um, a dummy segment at each end of the row tied to rail, in a p+
    ring on rail.

    strings holds (name, count, first end, last end) for each string; its inner nets are name_1, name_2 and so on
    and its segments Xname A, B, C. One string is folded; two are interleaved in one row so that their centroids
    coincide. With parallel = 2, two interleaved strings have each segment as two devices in parallel, in two
    mirrored rows. Ports: the strings' ends, on met2 in an interleaved row and on met1 in a folded one, and the rail
    on the ring's met1."""
    # A folded string may carry a fifth item, its taps, and may start or end on the rail
    folded = isinstance(strings, (list, tuple)) and len(strings) == 1 and isinstance(strings[0], (list, tuple))
    check_strings([item[:4] for item in strings] if folded else strings)
    require(len(strings) <= 2, "strings", f"{len(strings)} strings; an array interleaves two at most")
    require(folded or rail not in {net for item in strings for net in item[2:4]}, "rail",
            f"{rail} is also a string's end")
    nm(w, "w")
    nm(l, "l")
    require(parallel in (1, 2), "parallel", f"{parallel!r} is not 1 or 2 devices a segment")
    require(parallel == 1 or (not folded and len(strings) == 2), "parallel",
            "two devices a segment are drawn for two interleaved strings only")
    draw = _folded if folded else (_paired if parallel == 2 else _interleaved)
    default = "res_" + "_".join(f"{item[0].lower()}x{item[1]}" for item in strings)
    return draw(w, l, tuple(tuple(item) for item in strings), name or default, rail, kit)
