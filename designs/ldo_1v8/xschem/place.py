"""Wrote the placement and wiring of bgr.sch, error_amp.sch and ldo_1v8.sch once; draw.py only renews their sizes.

Running it again overwrites any placement edited by hand in xschem.
"""

import json
import os
import pathlib
import re
import sys

import draw

HERE = pathlib.Path(__file__).resolve().parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem"
DEVICES = pathlib.Path("/usr/local/share/xschem/xschem_library")
GRID = 10
HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


# SYMBOLS
def symbol_path(symbol):
    for folder in (HERE, KIT, DEVICES):
        if (folder / symbol).is_file():
            return folder / symbol
    raise FileNotFoundError(f"symbol {symbol} not found in {HERE}, {KIT} or {DEVICES}")


def pins_of(symbol):
    found = {}
    text = symbol_path(symbol).read_text()
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.MULTILINE):
        x1, y1, x2, y2 = map(float, match.group(1, 2, 3, 4))
        found[match.group(5)] = (round((x1 + x2) / 2), round((y1 + y2) / 2))
    if not found:
        raise ValueError(f"{symbol}: no pins")
    return found


def turn(point, rot, flip):
    """A symbol point after xschem's flip (mirror in x) and rotation by rot quarter turns."""
    x, y = (-point[0] if flip else point[0]), point[1]
    return [(x, y), (-y, x), (-x, -y), (y, -x)][rot % 4]


def kit_symbol(model, body):
    kind = draw.kind_of(model)
    if kind == "mos":
        return f"sky130_fd_pr/{model[:4]}3{model[4:]}.sym" if body else f"sky130_fd_pr/{model}.sym"
    if kind == "pnp":
        return "sky130_fd_pr/pnp_05v5.sym"
    return f"sky130_fd_pr/{model}.sym"


# OPERATING POINT NOTES
def notes(sizing):
    figures = sizing["figures"]
    bgr, amp, tile = (sizing["devices"][block] for block in ("bgr", "error_amp", "ldo_1v8"))
    ib1 = figures["branch_current_a"] * bgr["MPIB1"]["mult"] / bgr["MPQ1"]["mult"]
    second = ib1 * amp["MN8"]["mult"] / amp["MN6"]["mult"]
    return {
        "bgr": (f"Core branches {figures['branch_current_a'] * 1e6:.3g} uA each, "
                f"Q2:Q1 = {bgr['Q2']['m'] // bgr['Q1']['m']}:1, Q5:Q4 = {bgr['Q5']['m'] // bgr['Q4']['m']}:1, R1 = {figures['r1_ohm'] / 1e3:.4g} kOhm, "
                f"R2 = {figures['r2_ohm'] / 1e3:.4g} kOhm, VREF = {figures['vref_v']:.4g} V (sizing.json)"),
        "error_amp": (f"Pair tail {figures['pair_ea_tail_a'] * 1e6:.3g} uA, second stage {second * 1e6:.3g} uA, "
                      f"gm1 = {figures['gm1_s'] * 1e6:.3g} uS, gm2 = {figures['gm2_s'] * 1e6:.3g} uS, "
                      f"Rz = {figures['rz_ohm'] / 1e6:.3g} MOhm, Cc = {figures['cc_f'] * 1e12:.3g} pF, "
                      f"zero at {figures['zero_hz'] / 1e3:.3g} kHz (sizing.json)"),
        "ldo_1v8": (f"VOUT = VREF x (1 + R5/R4) = {figures['vref_v']:.4g} V x {figures['divider_gain']:.4g} = "
                    f"{figures['vout_v']:.3g} V, divider {figures['divider_current_a'] * 1e6:.3g} uA, "
                    f"pass device {tile['MP']['mult']} x {tile['MP']['W']:g}/{tile['MP']['L']:g} um (sizing.json)"),
    }


# SHEET
class Sheet:
    def __init__(self, block, sizing):
        self.block = block
        self.sizes = draw.drawn(sizing["devices"].get(block, {}))
        self.instances, self.texts, self.wires, self.points = [], [], [], []
        self.labels = 0

    def place(self, name, symbol, x, y, rot, flip, attributes, nets):
        pins = pins_of(symbol)
        if set(pins) != set(nets):
            raise ValueError(f"{self.block} {name}: pins {sorted(pins)}, nets given for {sorted(nets)}")
        self.instances.append(f"C {{{symbol}}} {x} {y} {rot} {flip} {{{attributes}}}")
        placed = {}
        for pin, point in pins.items():
            dx, dy = turn(point, rot, flip)
            placed[pin] = (x + dx, y + dy)
            self.points.append((nets[pin], placed[pin], f"{name}.{pin}"))
        return placed

    def device(self, name, x, y, rot=0, flip=0, nets=None, body=None):
        if name not in self.sizes:
            raise ValueError(f"{self.block} {name}: not in sizing.json")
        size = self.sizes[name]
        extra = [f"body={body}"] if body else []
        return self.place(name, kit_symbol(size["model"], body), x, y, rot, flip,
                          draw.attributes(name, size, *extra), nets or {})

    def instance(self, name, symbol, x, y, rot=0, flip=0, nets=None):
        return self.place(name, symbol, x, y, rot, flip, f"name={name}", nets or {})

    def wire(self, net, *points):
        for start, end in zip(points, points[1:]):
            if start == end or (start[0] != end[0] and start[1] != end[1]):
                raise ValueError(f"{self.block} {net}: wire {start} to {end} is not horizontal or vertical")
            self.wires.append((net, tuple(start), tuple(end)))

    def label(self, net, point, side="right"):
        self.labels += 1
        flip = 1 if side == "right" else 0
        self.instances.append(f"C {{devices/lab_pin.sym}} {point[0]} {point[1]} 0 {flip} "
                              f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")
        self.points.append((net, tuple(point), f"label {net}"))

    def name(self, net, point):
        """A lab_wire on a wire, its text above the wire."""
        self.labels += 1
        self.instances.append(f"C {{devices/lab_wire.sym}} {point[0]} {point[1]} 0 0 "
                              f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")
        self.points.append((net, tuple(point), f"label {net}"))

    def tag(self, net, point, side="right", length=20):
        """A short stub from a wire or pin with a label at its end."""
        end = (point[0] + (length if side == "right" else -length), point[1])
        self.wire(net, point, end)
        self.label(net, end, side)

    def port(self, kind, net, point, side=None):
        natural = "left" if kind == "ipin" else "right"
        flip = 0 if (side or natural) == natural else 1
        index = sum(1 for line in self.instances if "pin.sym}" in line and "lab_pin" not in line) + 1
        self.instances.append(f"C {{devices/{kind}.sym}} {point[0]} {point[1]} 0 {flip} {{name=p{index} lab={net}}}")
        self.points.append((net, tuple(point), f"port {net}"))

    def text(self, words, x, y, size=0.4):
        self.texts.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    # CHECKS
    def split(self):
        """Wires cut at every same-net point inside them; a point of another net on a wire fails."""
        ends = [(net, point, "wire") for net, start, end in self.wires for point in (start, end)]
        marks = self.points + ends
        wires = []
        for net, start, end in self.wires:
            cuts = []
            for other, point, what in marks:
                if not on_segment(point, start, end):
                    continue
                if other != net:
                    raise ValueError(f"{self.block}: {what} of net {other} lies on a wire of net {net} at {point}")
                if point not in (start, end):
                    cuts.append(point)
            stops = sorted(set(cuts + [start, end]))
            wires += [(net, first, second) for first, second in zip(stops, stops[1:])]
        return list(dict.fromkeys(wires))   # a twin's joint can retrace a string wire piece for piece

    def check(self, wires):
        everything = self.points + [(net, point, "wire") for net, start, end in wires for point in (start, end)]
        for net, point, what in everything:
            if point[0] % GRID or point[1] % GRID:
                raise ValueError(f"{self.block}: {what} at {point} is off the {GRID} grid")
        seen = {}
        for net, point, what in everything:
            if seen.setdefault(point, (net, what))[0] != net:
                raise ValueError(f"{self.block}: {what} ({net}) meets {seen[point][1]} ({seen[point][0]}) at {point}")
        for first in range(len(wires)):
            for second in range(first + 1, len(wires)):
                if overlap(wires[first], wires[second]):
                    raise ValueError(f"{self.block}: wires {wires[first]} and {wires[second]} overlap")
        counts = {}
        for net, point, what in everything:
            counts[point] = counts.get(point, 0) + 1
        for net, point, what in self.points:
            if counts[point] < 2:
                raise ValueError(f"{self.block}: {what} at {point} is not connected")

        # every group of joined points must hold a label or port, so no net is left to xschem to name
        parent = {}

        def root(point):
            while parent.setdefault(point, point) != point:
                point = parent[point]
            return point

        for net, start, end in wires:
            parent[root(start)] = root(end)
        named = {root(point) for net, point, what in self.points if what.startswith(("label", "port"))}
        for net, point, what in self.points:
            if root(point) not in named:
                raise ValueError(f"{self.block}: {what} on net {net} reaches no label or port")

    def check_ports(self):
        """xschem may take the subcircuit's pin order from the order of the ports in the sheet."""
        ports = re.findall(r"^C \{devices/(?:ipin|opin|iopin)\.sym\} .*\blab=(\S+)\}$", "\n".join(self.instances),
                           re.MULTILINE)
        if (HERE / f"{self.block}.sym").is_file() and ports != list(pins_of(f"{self.block}.sym")):
            raise ValueError(f"{self.block}: ports {ports}, the symbol has {list(pins_of(f'{self.block}.sym'))}")

    def write(self, path):
        wires = self.split()
        self.check(wires)
        self.check_ports()
        lines = HEADER + self.texts + self.instances
        lines += [f"N {start[0]} {start[1]} {end[0]} {end[1]} {{lab={net}}}" for net, start, end in wires]
        path.write_text("\n".join(lines) + "\n")


def on_segment(point, start, end):
    if start[0] == end[0] == point[0]:
        return min(start[1], end[1]) <= point[1] <= max(start[1], end[1])
    if start[1] == end[1] == point[1]:
        return min(start[0], end[0]) <= point[0] <= max(start[0], end[0])
    return False


def overlap(first, second):
    (_, a, b), (_, c, d) = first, second
    if a[0] == b[0] == c[0] == d[0]:
        low, high = sorted((a[1], b[1])), sorted((c[1], d[1]))
    elif a[1] == b[1] == c[1] == d[1]:
        low, high = sorted((a[0], b[0])), sorted((c[0], d[0]))
    else:
        return False
    return max(low[0], high[0]) < min(low[1], high[1])


# BANDGAP
PITCH = 100   # resistor segments, leaving room for the joint labels


def column(sheet, name, first, x, top, nets, upwards=False):
    """One column of a resistor string, segments named from first; the body wire runs 40 left of it.

    A segment drawn as parallel devices (NAME_1, NAME_2, ...) has its twins 60 to the right of it, mirrored so
    that their body pins face right, onto a second body wire.
    """
    direction = -1 if upwards else 1
    rotation, flip = (2, 1) if upwards else (0, 0)
    pins, twins = [], []
    for index, (upper, lower) in enumerate(zip(nets, nets[1:])):
        centre = top + direction * (30 + PITCH * index)
        segment = f"{name}{chr(ord(first) + index)}"
        nets_of = {"P": upper, "M": lower, "B": "VSS"}
        parallel = [segment] if segment in sheet.sizes else sorted(
            device for device in sheet.sizes if re.fullmatch(rf"{segment}_\d+", device))
        placed = sheet.device(parallel[0], x, centre, rotation, flip, nets_of)
        sheet.wire("VSS", placed["B"], (x - 40, centre))
        for count, twin in enumerate(parallel[1:], start=1):
            other = sheet.device(twin, x + 60 * count, centre, rotation, 1 - flip, nets_of)
            sheet.wire(upper, placed["P"], other["P"])
            sheet.wire(lower, placed["M"], other["M"])
            sheet.wire("VSS", other["B"], (x + 60 * count + 40, centre))
            twins.append((count, other))
        pins.append(placed)
    for count in sorted({count for count, _ in twins}):
        column_x = x + 60 * count + 40
        ends = [other["B"][1] for number, other in twins if number == count]
        sheet.wire("VSS", (column_x, min(ends)), (column_x, max(ends)))
        sheet.label("VSS", (column_x, max(ends) if not upwards else min(ends)), "right")
    for (previous, following), net in zip(zip(pins, pins[1:]), nets[1:-1]):
        sheet.wire(net, previous["M"], following["P"])
        sheet.label(net, (x, (previous["M"][1] + following["P"][1]) // 2), "right")
    sheet.wire("VSS", (x - 40, pins[0]["B"][1]), (x - 40, pins[-1]["B"][1]))
    return pins[0]["P"], pins[-1]["M"]


def bgr(sheet, sizing):
    rail, bus, row = 0, 60, 120
    pair, tail = 300, 440
    level1, level2, ground = 1010, 1150, 1240
    left, right = -200, 3020

    sheet.text("BANDGAP REFERENCE (bgr)", left, -200, 0.8)
    sheet.text(notes(sizing)["bgr"], left, -130, 0.4)
    for words, x in (("A1 WITH ITS LOAD, TAIL AND BIAS", 40), ("CORE: MIRROR COPIES, PNP LEVELS, R1", 760),
                     ("VREF: R2 AND Q3", 1560), ("BIAS OUTPUTS", 2260), ("START-UP", 2720)):
        sheet.text(words, x, -60, 0.5)
    sheet.text("A1OUT drives PG in the tile", left, bus + 20, 0.3)

    # RAILS, PG BUS AND PORTS
    sheet.port("iopin", "VIN", (left, rail), "left")
    sheet.port("iopin", "VSS", (left, ground), "left")
    sheet.wire("VIN", (left, rail), (right, rail))
    sheet.wire("VSS", (left, ground), (right, ground))
    sheet.wire("PG", (left, bus), (2760, bus))

    def mirror(name, x, drain):
        placed = sheet.device(name, x, row, nets={"D": drain, "G": "PG", "S": "VIN"}, body="VIN")
        sheet.wire("PG", placed["G"], (x - 40, row), (x - 40, bus))
        sheet.wire("VIN", placed["S"], (placed["S"][0], rail))
        return placed["D"]

    def grounded(*pins):
        for pin in pins:
            sheet.wire("VSS", pin, (pin[0], ground))

    sheet.device("CC", -80, 30, 2, 0, {"c0": "PG", "c1": "VIN"})

    # A1 BIAS, LOAD, PAIR AND TAIL
    nb = mirror("MPB", 60, "NB")
    mb = sheet.device("MB", 100, tail, 0, 1, {"D": "NB", "G": "NB", "S": "VSS"}, body="VSS")
    sheet.wire("NB", nb, mb["D"])
    sheet.label("NB", (80, 240), "left")
    ml1 = sheet.device("ML1", 380, row, 0, 1, {"D": "D1", "G": "D1", "S": "VIN"}, body="VIN")
    ml2 = sheet.device("ML2", 540, row, 0, 0, {"D": "A1OUT", "G": "D1", "S": "VIN"}, body="VIN")
    for placed in (ml1, ml2):
        sheet.wire("VIN", placed["S"], (placed["S"][0], rail))
    sheet.wire("D1", ml1["G"], ml2["G"])
    sheet.wire("D1", (420, row), (420, 190), (360, 190))
    ma1 = sheet.device("MA1", 340, pair, 0, 0, {"D": "D1", "G": "TOPB", "S": "TAIL"}, body="VSS")
    ma2 = sheet.device("MA2", 580, pair, 0, 1, {"D": "A1OUT", "G": "TOPA", "S": "TAIL"}, body="VSS")
    sheet.wire("D1", ml1["D"], ma1["D"])
    sheet.label("D1", (360, 230), "left")
    sheet.wire("A1OUT", ml2["D"], ma2["D"])
    sheet.wire("A1OUT", (560, 210), (680, 210))
    sheet.tag("TOPB", ma1["G"], "left")
    sheet.tag("TOPA", ma2["G"], "right")
    mt = sheet.device("MT", 440, tail, 0, 0, {"D": "TAIL", "G": "NB", "S": "VSS"}, body="VSS")
    sheet.wire("TAIL", ma1["S"], (360, 360), (560, 360), ma2["S"])
    sheet.wire("TAIL", (460, 360), mt["D"])
    sheet.label("TAIL", (460, 380), "right")
    sheet.wire("NB", mb["G"], mt["G"])
    sheet.wire("NB", (140, tail), (140, 390), (80, 390))
    grounded(mb["S"], mt["S"])

    # CORE: MIRROR COPIES, STACKED PNP LEVELS AND R1
    topa = mirror("MPQ1", 800, "TOPA")
    e4 = mirror("MPQ4", 1000, "E4")
    topb = mirror("MPR1", 1200, "TOPB")
    e5 = mirror("MPQ5", 1400, "E5")
    q1 = sheet.device("Q1", 840, level1, 0, 1, {"emitter": "TOPA", "base": "E4", "collector": "VSS"})
    q4 = sheet.device("Q4", 1000, level2, 0, 0, {"emitter": "E4", "base": "VSS", "collector": "VSS"})
    q2 = sheet.device("Q2", 1240, level1, 0, 1, {"emitter": "E2", "base": "E5", "collector": "VSS"})
    q5 = sheet.device("Q5", 1400, level2, 0, 0, {"emitter": "E5", "base": "VSS", "collector": "VSS"})
    sheet.wire("TOPA", topa, q1["emitter"])
    sheet.label("TOPA", (820, 240), "right")
    sheet.wire("E4", e4, q4["emitter"])
    sheet.wire("E4", q1["base"], (e4[0], level1))
    sheet.label("E4", (1020, 240), "right")
    sheet.wire("E5", e5, q5["emitter"])
    sheet.wire("E5", q2["base"], (e5[0], level1))
    sheet.label("E5", (1420, 240), "right")
    first, last = column(sheet, "R1", "A", 1220, 190, ["TOPB"] + [f"R1_{index}" for index in range(1, 8)] + ["E2"])
    sheet.wire("TOPB", topb, first)
    sheet.label("TOPB", (1220, 170), "left")
    sheet.label("VSS", (1180, 920), "left")
    sheet.wire("E2", last, q2["emitter"])
    sheet.label("E2", (1220, 960), "right")
    grounded(q1["collector"], q2["collector"], q4["collector"], q4["base"], q5["collector"], q5["base"])

    # VREF: MPR2, R2 FOLDED INTO THREE COLUMNS, Q3
    vref = mirror("MPR2", 1600, "VREF")
    r2 = [f"R2_{index}" for index in range(1, 19)]
    first, bottom = column(sheet, "R2", "A", 1620, 190, ["VREF"] + r2[:7])
    sheet.wire("VREF", vref, first)
    sheet.wire("VREF", (1620, 170), (2120, 170))
    middle_bottom, middle_top = column(sheet, "R2", "H", 1820, 850, r2[6:13], upwards=True)
    sheet.wire("R2_7", bottom, middle_bottom)
    sheet.name("R2_7", (1760, 850))
    third_top, third_bottom = column(sheet, "R2", "N", 2020, 290, r2[12:] + ["E3"])
    sheet.wire("R2_13", middle_top, third_top)
    sheet.name("R2_13", (1960, 290))
    sheet.wire("VSS", (1580, 820), (1580, 880), (1980, 880), (1980, 820))
    sheet.wire("VSS", (1780, 820), (1780, 880))
    sheet.label("VSS", (1580, 880), "left")
    q3 = sheet.device("Q3", 2000, level2, 0, 0, {"emitter": "E3", "base": "VSS", "collector": "VSS"})
    sheet.wire("E3", third_bottom, q3["emitter"])
    sheet.label("E3", (2020, 960), "right")
    grounded(q3["collector"], q3["base"])

    # BIAS OUTPUTS
    outputs = []
    for name, x, net in (("MPIB1", 2320, "IB1"), ("MPIB2", 2480, "IB2")):
        drain = mirror(name, x, net)
        sheet.wire(net, drain, (drain[0], 220))
        outputs.append((net, (drain[0], 220)))

    # START-UP
    first, x_node = column(sheet, "RSU", "A", 2940, 90, ["VIN"] + [f"RSU_{index}" for index in range(1, 4)] + ["X"])
    sheet.wire("VIN", (2940, rail), first)
    sheet.label("VSS", (2900, 420), "left")
    ms2 = sheet.device("MS2", 2780, 560, 0, 1, {"D": "PG", "G": "X", "S": "VSS"}, body="VSS")
    ms1 = sheet.device("MS1", 2960, 660, 0, 1, {"D": "X", "G": "NB", "S": "VSS"}, body="VSS")
    sheet.wire("PG", ms2["D"], (ms2["D"][0], bus))
    sheet.wire("X", x_node, ms1["D"])
    sheet.wire("X", ms2["G"], (2940, 560))
    sheet.label("X", (2940, 510), "right")
    sheet.tag("NB", ms1["G"], "right")
    grounded(ms1["S"], ms2["S"])

    # OUTPUT PORTS IN THE SYMBOL'S ORDER
    sheet.port("opin", "VREF", (2120, 170))
    for net, point in outputs:
        sheet.port("opin", net, point)
    sheet.port("opin", "A1OUT", (680, 210))
    sheet.port("ipin", "PG", (left, bus))


# ERROR AMPLIFIER
def error_amp(sheet, sizing):
    vin, vss = -480, 200
    left, right = 0, 360
    edge, end = -360, 820

    sheet.text("ERROR AMPLIFIER (error_amp)", edge, -680, 0.8)
    sheet.text(notes(sizing)["error_amp"], edge, -610, 0.4)
    sheet.port("iopin", "VIN", (edge, vin), "left")
    sheet.port("iopin", "VSS", (edge, vss), "left")
    sheet.port("ipin", "REF", (edge, -120))
    sheet.port("ipin", "FB", (right + 100, -120), "right")
    sheet.port("ipin", "IB1", (edge, 60))
    sheet.port("ipin", "IB2", (edge, -200))
    sheet.port("opin", "GATE", (end + 100, -200))
    sheet.wire("VIN", (edge, vin), (end, vin))
    sheet.wire("VSS", (edge, vss), (end, vss))

    # MIRROR LOAD
    mp1 = sheet.device("MP1", left + 20, -400, 0, 1, {"D": "D1", "G": "D1", "S": "VIN"}, body="VIN")
    mp2 = sheet.device("MP2", right - 20, -400, 0, 0, {"D": "N1", "G": "D1", "S": "VIN"}, body="VIN")
    sheet.wire("D1", mp1["G"], mp2["G"])
    sheet.wire("D1", mp1["G"], (left + 40, -340), (left, -340))
    sheet.label("D1", (left, -320), "left")

    # CASCODES, PAIR AND IB2 DIODE ON THE TAIL
    mn3 = sheet.device("MN3", left + 20, -260, 0, 1, {"D": "D1", "G": "IB2", "S": "S1"}, body="VSS")
    mn4 = sheet.device("MN4", right - 20, -260, 0, 0, {"D": "N1", "G": "IB2", "S": "S2"}, body="VSS")
    mn1 = sheet.device("MN1", left - 20, -120, 0, 0, {"D": "S1", "G": "REF", "S": "TAIL"}, body="VSS")
    mn2 = sheet.device("MN2", right + 20, -120, 0, 1, {"D": "S2", "G": "FB", "S": "TAIL"}, body="VSS")
    mn7 = sheet.device("MN7", 130, -150, 0, 0, {"D": "IB2", "G": "IB2", "S": "TAIL"}, body="VSS")
    sheet.wire("D1", mp1["D"], mn3["D"])
    sheet.wire("N1", mp2["D"], mn4["D"])
    sheet.wire("IB2", mn3["G"], mn4["G"])
    sheet.wire("S1", mn3["S"], mn1["D"])
    sheet.label("S1", (left, -170), "right")
    sheet.wire("S2", mn4["S"], mn2["D"])
    sheet.label("S2", (right, -170), "left")
    sheet.wire("IB2", mn7["D"], (mn7["D"][0], -260))
    sheet.wire("IB2", mn7["G"], (mn7["G"][0], -200))
    sheet.wire("IB2", (edge, -200), (mn7["D"][0], -200))
    sheet.wire("REF", (edge, -120), mn1["G"])
    sheet.wire("FB", mn2["G"], (right + 100, -120))
    sheet.wire("TAIL", mn1["S"], (left, -40), (right, -40), mn2["S"])
    sheet.wire("TAIL", mn7["S"], (mn7["S"][0], -40))

    # TAIL, IB1 DIODE AND SINK
    mn6 = sheet.device("MN6", -140, 120, 0, 1, {"D": "IB1", "G": "IB1", "S": "VSS"}, body="VSS")
    mn5 = sheet.device("MN5", 190, 120, 0, 0, {"D": "TAIL", "G": "IB1", "S": "VSS"}, body="VSS")
    mn8 = sheet.device("MN8", end - 20, 120, 0, 0, {"D": "GATE", "G": "IB1", "S": "VSS"}, body="VSS")
    sheet.wire("TAIL", mn5["D"], (mn5["D"][0], -40))
    sheet.label("TAIL", (mn5["D"][0], 0), "right")
    sheet.wire("IB1", (edge, 60), (mn8["G"][0], 60), mn8["G"])
    for point in (mn6["D"], mn6["G"], mn5["G"]):
        sheet.wire("IB1", point, (point[0], 60))
    for placed in (mn6, mn5, mn8):
        sheet.wire("VSS", placed["S"], (placed["S"][0], vss))

    # CLAMP, SECOND STAGE AND MILLER BRANCH
    mcl = sheet.device("MCL", 520, -400, 0, 0, {"D": "N1", "G": "N1", "S": "VIN"}, body="VIN")
    mp3 = sheet.device("MP3", end - 20, -330, 0, 0, {"D": "GATE", "G": "N1", "S": "VIN"}, body="VIN")
    for placed in (mp1, mp2, mcl, mp3):
        sheet.wire("VIN", placed["S"], (placed["S"][0], vin))
    sheet.wire("N1", (right, -330), mp3["G"])
    sheet.wire("N1", mcl["G"], (mcl["G"][0], -330))
    sheet.wire("N1", mcl["D"], (mcl["D"][0], -330))
    sheet.name("N1", (440, -330))
    rz = sheet.device("RZ", 660, -230, 0, 0, {"P": "N1", "M": "NZ", "B": "VSS"})
    cc = sheet.device("CC", 660, -120, 0, 0, {"c0": "NZ", "c1": "GATE"})
    sheet.wire("N1", rz["P"], (660, -330))
    sheet.tag("VSS", rz["B"], "left")
    sheet.wire("NZ", rz["M"], cc["c0"])
    sheet.label("NZ", (660, -180), "left")
    sheet.wire("GATE", mp3["D"], mn8["D"])
    sheet.wire("GATE", cc["c1"], (660, -40), (end, -40))
    sheet.wire("GATE", (end, -200), (end + 100, -200))


# TILE
def ldo_1v8(sheet, sizing):
    vin, vss = -200, 160
    edge = -260

    sheet.text("LDO 1.8 V TILE (ldo_1v8)", edge, -400, 0.8)
    sheet.text(notes(sizing)["ldo_1v8"], edge, -330, 0.4)
    sheet.port("iopin", "VIN", (edge, vin), "left")
    sheet.port("iopin", "VSS", (edge, vss), "left")
    sheet.wire("VIN", (edge, vin), (760, vin))
    sheet.wire("VSS", (edge, vss), (1060, vss))

    # REFERENCE AND AMPLIFIER
    bgr_pins = sheet.instance("XBGR", "bgr.sym", 0, 0, 0, 0, {
        "VIN": "VIN", "VSS": "VSS", "VREF": "VREF", "IB1": "IB1", "IB2": "IB2", "A1OUT": "PG", "PG": "PG"})
    amp = sheet.instance("XAMP", "error_amp.sym", 500, -50, 0, 0, {
        "VIN": "VIN", "VSS": "VSS", "REF": "VREF", "FB": "FB", "IB1": "IB1", "IB2": "IB2", "GATE": "GATE"})
    sheet.wire("VIN", bgr_pins["VIN"], (-140, -40), (-140, vin))
    sheet.wire("VSS", bgr_pins["VSS"], (-160, -20), (-160, vss))
    sheet.wire("PG", bgr_pins["A1OUT"], (140, 20), (140, 40), bgr_pins["PG"])
    sheet.label("PG", (140, 30), "right")
    sheet.wire("VREF", bgr_pins["VREF"], (200, -40), (200, -60), amp["REF"])
    sheet.name("VREF", (300, -60))
    sheet.wire("IB1", bgr_pins["IB1"], amp["IB1"])
    sheet.name("IB1", (340, -20))
    sheet.wire("IB2", bgr_pins["IB2"], amp["IB2"])
    sheet.name("IB2", (340, 0))
    sheet.wire("VIN", amp["VIN"], (380, -100), (380, vin))
    sheet.label("VSS", amp["VSS"], "left")
    sheet.label("FB", amp["FB"], "left")

    # PASS DEVICE
    mp = sheet.device("MP", 740, -100, 0, 0, {"D": "VOUT", "G": "GATE", "S": "VIN"}, body="VIN")
    sheet.wire("GATE", amp["GATE"], mp["G"])
    sheet.name("GATE", (680, -100))
    sheet.wire("VIN", mp["S"], (760, vin))
    sheet.wire("VOUT", mp["D"], (760, 0), (860, 0))
    sheet.port("opin", "VOUT", (860, 0))

    # DIVIDER
    r5 = sheet.device("R5", 1060, 0, 0, 0, {"P": "VSENSE", "M": "FB", "B": "VSS"})
    r4 = sheet.device("R4", 1060, 100, 0, 0, {"P": "FB", "M": "VSS", "B": "VSS"})
    sheet.wire("VSENSE", r5["P"], (1060, -80), (1140, -80))
    sheet.port("ipin", "VSENSE", (1140, -80), "right")
    sheet.wire("FB", r5["M"], r4["P"])
    sheet.tag("FB", (1060, 50), "right", 40)
    sheet.wire("VSS", r4["M"], (1060, vss))
    sheet.wire("VSS", r5["B"], (1020, 0), (1020, vss))
    sheet.wire("VSS", r4["B"], (1020, 100))


SHEETS = {"bgr": bgr, "error_amp": error_amp, "ldo_1v8": ldo_1v8}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(argv[0]) if argv else HERE
    chosen = argv[1:] or list(SHEETS)
    sizing = json.loads(draw.SIZING.read_text())
    for block in chosen:
        sheet = Sheet(block, sizing)
        SHEETS[block](sheet, sizing)
        path = folder / f"{block}.sch"
        sheet.write(path)
        renewed = draw.renew(path.read_text(), block, sheet.sizes)
        if renewed != path.read_text():
            raise ValueError(f"{block}: draw.py would change the sizes just placed")


if __name__ == "__main__":
    main()
