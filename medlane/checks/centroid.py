"""Gate-area centroids of matched MOS devices, emitter-area centroids of matched PNP devices and body-area centroids
of interleaved resistor strings, extracted from the GDS, held to one grid step."""

import argparse
import dataclasses
import fractions
import pathlib
import sys

import klayout.db as db

from medlane import tech as techfile
from medlane.checks.listed import KINDS, LISTED, Group

LIMIT_NM = techfile.RULES["x.1b"]
METALS = ("li", "met1", "met2", "met3")
CHAIN = ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")
TEXT_PURPOSES = (techfile.PIN_PURPOSE, techfile.LABEL_PURPOSE)
PNP = "pnp_05v5"
RESISTOR = "res_xhigh_po"


@dataclasses.dataclass(frozen=True)
class Terminals:
    control: str             # terminal on the side's second net
    channel: str             # terminals of which one is on the side's first net
    area: str                # terminal whose shapes give the area and centroid
    words: tuple             # control terminal and area, as the report names them


TERMINALS = {
    "mos": Terminals("G", "SD", "G", ("gate", "gate areas")),
    "pnp": Terminals("B", "E", "E", ("base", "emitter areas")),
    "res": Terminals(None, "AB", None, ("string", "body areas")),
}


class CentroidError(Exception):
    """A layout that cannot be judged: missing, unreadable, or without a listed net or device."""


@dataclasses.dataclass(frozen=True)
class Side:
    net: str                 # drain or emitter net, or a string's first end
    control: str             # gate or base net, or a string's last end
    devices: int
    area: int                # twice the summed gate or emitter area, in square database units
    centroid: tuple          # x, y in whole database units


@dataclasses.dataclass
class Verdict:
    group: Group
    dbu: float = 0.001
    sides: tuple = ()
    faults: list = dataclasses.field(default_factory=list)

    @property
    def passed(self):
        return bool(self.sides) and not self.faults

    def nm(self, value):
        scaled = fractions.Fraction(value) * fractions.Fraction(str(self.dbu)) * 1000
        return str(scaled.numerator) if scaled.denominator == 1 else f"{float(scaled):.1f}"

    def where(self):
        return ", ".join(f"{side.net} at ({self.nm(side.centroid[0])}, {self.nm(side.centroid[1])}) nm"
                         for side in self.sides)

    def lines(self):
        head = self.group.name
        if self.passed:
            counts = " and ".join(str(side.devices) for side in self.sides)
            return [f"{head} pass: {self.where()}, {counts} devices"]
        if not self.sides:
            return [f"{head} FAIL: {fault}" for fault in self.faults]
        return [f"{head} FAIL: {self.where()}, {fault}" for fault in self.faults]


# EXTRACTION
def read(path):
    """The flattened top cell of a GDS; raises CentroidError if it is missing or cannot be read."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CentroidError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file")[0]
        raise CentroidError(f"{path} cannot be read ({reason})") from None
    tops = layout.top_cells()
    named = [cell for cell in tops if cell.name == path.stem]
    if len(tops) != 1 and not named:
        raise CentroidError(f"{path} has {len(tops)} top cells and none is named {path.stem}")
    top = named[0] if named else tops[0]
    top.flatten(-1, True)
    return layout, top


def extract(path, tech=None):
    """Devices and nets of a GDS, each finger its own device."""
    tech = tech or techfile.load()
    layout, top = read(path)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    def drawn(name, purpose=None):
        number, datatype = tech.layers[name]
        return l2n.make_layer(layout.layer(number, datatype if purpose is None else purpose), name)

    layers = {name: drawn(name) for name in ("diff", "tap", "poly", "nwell", "hvi", "nsdm", "psdm", "pnpid", "polyres",
                                             "urpm", *CHAIN)}
    # A resistor's body is cut out of the poly, so its heads are the only poly that conducts on either side.
    body = layers["poly"] & layers["polyres"] & layers["urpm"]
    layers["poly"] = layers["poly"] - body
    diff, poly, nwell, hvi = (layers[name] for name in ("diff", "poly", "nwell", "hvi"))
    nsdm, psdm, tap = layers["nsdm"], layers["psdm"], layers["tap"]

    # DEVICES
    # No combine or simplify step runs, so parallel fingers stay separate devices with their own gates.
    ngate = (diff & poly & hvi & nsdm) - nwell
    pgate = diff & poly & hvi & psdm & nwell
    nsd = (diff & nsdm) - nwell - poly
    psd = (diff & psdm & nwell) - poly
    ptap = tap & psdm
    ntap = tap & nsdm
    substrate = l2n.make_layer("substrate")
    for name, region in (("ngate", ngate), ("pgate", pgate), ("nsd", nsd), ("psd", psd), ("ptap", ptap),
                         ("ntap", ntap)):
        l2n.register(region, name)
    nfet = db.DeviceExtractorMOS4Transistor(tech.devices["nfet"])
    pfet = db.DeviceExtractorMOS4Transistor(tech.devices["pfet"])
    l2n.extract_devices(nfet, {"SD": nsd, "G": ngate, "P": poly, "W": substrate})
    l2n.extract_devices(pfet, {"SD": psd, "G": pgate, "P": poly, "W": nwell})

    # The pnp_05v5 collector is the substrate, so the empty collector layer puts its terminal on the global net.
    base = nwell & layers["pnpid"]
    emitter = (diff & psdm & base) - poly
    l2n.register(base, "pnp_base")
    l2n.register(emitter, "pnp_emitter")
    l2n.extract_devices(db.DeviceExtractorBJT3Transistor(PNP), {"C": substrate, "B": base, "E": emitter})

    # Each body polygon is one segment, from the head touching it at one end to the head at the other.
    l2n.register(body, "res_body")
    l2n.extract_devices(db.DeviceExtractorResistor(RESISTOR, 1.0), {"R": body, "C": poly})

    # CONNECTIVITY
    for region in (nsd, psd, ptap, ntap, poly, nwell, base, emitter, *(layers[name] for name in CHAIN)):
        l2n.connect(region)
    for region in (nsd, psd, ptap, ntap, poly, emitter):
        l2n.connect(region, layers["licon"])
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(nwell, ntap)
    l2n.connect(base, nwell)
    l2n.connect_global(substrate, "substrate")
    l2n.connect_global(ptap, "substrate")

    # PORT LABELS
    for name in METALS:
        number, datatype = tech.layers[name]
        for purpose in (datatype, *TEXT_PURPOSES):
            texts = l2n.make_text_layer(layout.layer(number, purpose), f"{name}.{purpose}.text")
            l2n.connect(layers[name], texts)

    # A gate without diffusion on both sides is dropped with only a warning, so warnings fail too.
    l2n.extract_netlist()
    errors = [entry.message for entry in l2n.each_log_entry()
              if entry.severity in (db.LogEntryData.Error, db.LogEntryData.Warning)]
    if errors:
        raise CentroidError(f"{path} does not extract ({errors[0]})")
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CentroidError(f"{path} extracts no circuit for {top.name}")
    return l2n, circuit, layout.dbu


# CENTROIDS
def moments(polygon):
    """Twice the area and six times its first moments in x and y, holes taken out."""
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
    total = [0, 0, 0]
    for number, points in enumerate(contours):
        area = moment_x = moment_y = 0
        for here, there in zip(points, points[1:] + points[:1]):
            cross = here.x * there.y - there.x * here.y
            area += cross
            moment_x += (here.x + there.x) * cross
            moment_y += (here.y + there.y) * cross
        sign = (1 if area > 0 else -1) * (1 if number == 0 else -1)
        total = [total[0] + sign * area, total[1] + sign * moment_x, total[2] + sign * moment_y]
    return total


def nets_by_name(circuit):
    """Nets under each label; klayout names a net that carries several labels by all of them, joined by commas."""
    found = {}
    for net in circuit.each_net():
        for name in (net.name or "").split(","):
            if name:
                found.setdefault(name, []).append(net)
    return found


def device_classes(group, tech=None):
    tech = tech or techfile.load()
    if group.kind == "pnp":
        return {PNP}
    if group.kind == "res":
        return {RESISTOR}
    return {tech.devices["nfet"], tech.devices["pfet"]}


def side_devices(circuit, group):
    """The devices of each side: gate on the side's gate net and source or drain on its drain net, or for a PNP,
    base on the side's base net and emitter on its emitter net."""
    terminals = TERMINALS[group.kind]
    classes = device_classes(group)
    named = nets_by_name(circuit)
    wanted = []
    for net, control in group.sides:
        for name in (net, control):
            nets = named.get(name, [])
            if not nets:
                raise CentroidError(f"no net is labelled {name}")
            if len(nets) > 1:
                raise CentroidError(f"{name} labels {len(nets)} separate nets")
        wanted.append((named[net][0].cluster_id, named[control][0].cluster_id))
    if wanted[0][0] == wanted[1][0]:
        raise CentroidError(f"{group.sides[0][0]} and {group.sides[1][0]} are one net")

    members = [[] for _ in group.sides]
    for device in circuit.each_device():
        kind = device.device_class()
        if kind.name not in classes:
            continue
        control = device.net_for_terminal(kind.terminal_id(terminals.control))
        if control is None:
            continue
        ends = (device.net_for_terminal(kind.terminal_id(name)) for name in terminals.channel)
        channel = {net.cluster_id for net in ends if net is not None}
        hits = [index for index, (net_id, control_id) in enumerate(wanted)
                if control.cluster_id == control_id and net_id in channel]
        if len(hits) > 1:
            names = " and ".join(group.sides[index][0] for index in hits)
            raise CentroidError(f"device {device.expanded_name()} joins {names}")
        if hits:
            members[hits[0]].append(device)
    for (net, control), devices in zip(group.sides, members):
        if not devices:
            raise CentroidError(f"{net} has no device with its {terminals.words[0]} on {control}")
    return members


def labelled(named, name):
    nets = named.get(name, [])
    if not nets:
        raise CentroidError(f"no net is labelled {name}")
    if len(nets) > 1:
        raise CentroidError(f"{name} labels {len(nets)} separate nets")
    return nets[0]


def string_devices(circuit, group):
    """The segments of each string, followed from its first end to its last. A step takes every segment on the net
    that is not the one behind it, and these must all lead to one next net: one segment, or several in parallel,
    with the same count at every step of both strings. A branch, a shorted segment or a string that stops short
    cannot be judged."""
    named = nets_by_name(circuit)
    ends = [(labelled(named, first), labelled(named, last)) for first, last in group.sides]
    taken = {}
    members = []
    parallel = None
    for (first, last), (start, stop) in zip(group.sides, ends):
        devices, net, behind = [], start, set()
        while net.cluster_id != stop.cluster_id:
            onward = {}
            for reference in net.each_terminal():
                device = reference.device()
                if device.device_class().name == RESISTOR and device.id() not in behind:
                    onward[device.id()] = device
            where = "its first end" if not devices else f"the net after {devices[-1].expanded_name()}"
            if not onward:
                raise CentroidError(f"{first} to {last}: no segment at {where}")
            nexts = {}
            for device in onward.values():
                terminals = [device.net_for_terminal(device.device_class().terminal_id(name)) for name in "AB"]
                if any(other is None for other in terminals) or terminals[0].cluster_id == terminals[1].cluster_id:
                    raise CentroidError(f"{first} to {last}: segment {device.expanded_name()} is shorted or open")
                far = terminals[1] if terminals[0].cluster_id == net.cluster_id else terminals[0]
                nexts[far.cluster_id] = far
                if device.id() in taken:
                    raise CentroidError(f"segment {device.expanded_name()} is in both {taken[device.id()]} and {first}")
                taken[device.id()] = first
            if len(nexts) > 1:
                raise CentroidError(f"{first} to {last}: {len(onward)} segments at {where} lead to {len(nexts)} nets")
            if parallel is None:
                parallel = len(onward)
            elif len(onward) != parallel:
                raise CentroidError(f"{first} to {last}: {len(onward)} in parallel at {where}, "
                                    f"where the first step has {parallel}")
            step = sorted(onward.values(), key=lambda device: device.id())
            devices.extend(step)
            behind = set(onward)
            (net,) = nexts.values()
        if not devices:
            raise CentroidError(f"{first} and {last} are one net")
        members.append(devices)
    return members


def body_shapes(l2n, device):
    """The body of a resistor segment: the body polygon that both of its heads touch."""
    region = l2n.layer_by_name("res_body")
    for name in "AB":
        terminal = device.device_class().terminal_id(name)
        net = device.net_for_terminal(terminal)
        heads = db.Region()
        for reference in net.each_terminal():
            if reference.device().id() == device.id() and reference.terminal_id() == terminal:
                for shapes in l2n.shapes_of_terminal(reference).values():
                    heads += shapes
        region = region.interacting(heads)
    if region.count() != 1:
        raise CentroidError(f"segment {device.expanded_name()} has {region.count()} body shapes")
    return region


def area_shapes(l2n, device, name="G"):
    """The gate area of a MOS device from its gate terminal, or the emitter area of a PNP from its emitter."""
    terminal = device.device_class().terminal_id(name)
    net = device.net_for_terminal(terminal)
    region = db.Region()
    for reference in net.each_terminal():
        if reference.device().id() == device.id() and reference.terminal_id() == terminal:
            for shapes in l2n.shapes_of_terminal(reference).values():
                region += shapes
    if region.is_empty():
        raise CentroidError(f"device {device.expanded_name()} has no shape on terminal {name}")
    return region.merged()


def measure(l2n, circuit, group):
    """Device count, gate or emitter area and its centroid for each side of a group."""
    terminal = TERMINALS[group.kind].area
    sides = []
    found = string_devices(circuit, group) if group.kind == "res" else side_devices(circuit, group)
    for (net, control), devices in zip(group.sides, found):
        area = moment_x = moment_y = 0
        for device in devices:
            shapes = body_shapes(l2n, device) if group.kind == "res" else area_shapes(l2n, device, terminal)
            for polygon in shapes.each():
                twice, six_x, six_y = moments(polygon)
                area, moment_x, moment_y = area + twice, moment_x + six_x, moment_y + six_y
        centroid = (round(fractions.Fraction(moment_x, 3 * area)), round(fractions.Fraction(moment_y, 3 * area)))
        sides.append(Side(net, control, len(devices), area, centroid))
    return tuple(sides)


def judge(verdict, limit):
    first, second = verdict.sides
    left, right = verdict.group.ratio
    expected = f"where the ratio is {left}:{right}"
    if first.devices * right != second.devices * left:
        verdict.faults.append(f"{first.devices} and {second.devices} devices {expected}")
    if first.area * right != second.area * left:
        areas = " and ".join(f"{side.area * verdict.dbu ** 2 / 2:g}" for side in verdict.sides)
        verdict.faults.append(f"{TERMINALS[verdict.group.kind].words[1]} {areas} um2 {expected}")
    apart = [(abs(first.centroid[axis] - second.centroid[axis]), name) for axis, name in enumerate("xy")]
    over = [f"{verdict.nm(distance)} nm in {name}" for distance, name in apart if distance > limit]
    if over:
        verdict.faults.append(f"apart by {' and '.join(over)} (limit {verdict.nm(limit)} nm)")
    return verdict


def limit_dbu(dbu):
    steps = fractions.Fraction(LIMIT_NM, 1000) / fractions.Fraction(str(dbu))
    if steps.denominator != 1:
        raise CentroidError(f"a database unit of {dbu} um does not divide the {LIMIT_NM} nm grid")
    return int(steps)


def check(path, groups, tech=None):
    """A verdict for each group read from one GDS."""
    verdicts = [Verdict(group) for group in groups]
    try:
        l2n, circuit, dbu = extract(path, tech)
        limit = limit_dbu(dbu)
    except CentroidError as error:
        for verdict in verdicts:
            verdict.faults.append(str(error))
        return verdicts
    for verdict in verdicts:
        verdict.dbu = dbu
        try:
            verdict.sides = measure(l2n, circuit, verdict.group)
        except CentroidError as error:
            verdict.faults.append(str(error))
            continue
        judge(verdict, limit)
    return verdicts


# COMMAND LINE
def run(jobs, out=sys.stdout):
    """Prints every verdict; returns 0 if all passed and 1 otherwise."""
    verdicts = []
    for path, groups in jobs:
        for verdict in check(path, groups):
            verdicts.append(verdict)
            for line in verdict.lines():
                print(line, file=out)
    failed = sum(not verdict.passed for verdict in verdicts)
    groups = f"{len(verdicts)} group" + ("" if len(verdicts) == 1 else "s")
    if failed or not verdicts:
        print(f"centroid check FAIL: {failed} of {groups}", file=out)
        return 1
    print(f"centroid check pass: {groups}", file=out)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="listed cells to check (default: every listed cell)")
    parser.add_argument("--folder", type=pathlib.Path, default=pathlib.Path("build/gds"),
                        help="folder holding CELL.gds of every listed cell")
    parser.add_argument("--gds", type=pathlib.Path, help="check one GDS file against --side and --ratio instead")
    parser.add_argument("--side", nargs=2, action="append", metavar=("NET", "CONTROL"),
                        help="with --gds, twice: drain and gate nets, emitter and base nets with --kind pnp, or a "
                        "string's first and last ends with --kind res")
    parser.add_argument("--ratio", nargs=2, type=int, default=(1, 1), metavar=("SIDE1", "SIDE2"))
    parser.add_argument("--kind", choices=KINDS, default="mos", help="with --gds, the devices matched")
    args = parser.parse_args(argv)

    if args.gds:
        if args.cells or not args.side or len(args.side) != 2:
            parser.error("--gds takes exactly two --side options and no cell names")
        if min(args.ratio) < 1:
            parser.error("--ratio takes two whole numbers of at least 1")
        group = Group(args.gds.stem, tuple(map(tuple, args.side)), tuple(args.ratio), args.kind)
        return run([(args.gds, [group])])

    names = list(dict.fromkeys(group.cell for group in LISTED))
    unknown = sorted(set(args.cells) - set(names))
    if unknown:
        parser.error(f"not listed in medlane.checks.listed: {', '.join(unknown)}")
    chosen = [name for name in names if not args.cells or name in args.cells]
    jobs = [(args.folder / f"{name}.gds", [group for group in LISTED if group.cell == name]) for name in chosen]
    return run(jobs)


if __name__ == "__main__":
    sys.exit(main())
