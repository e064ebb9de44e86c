"""Types out bgr.sch, error_amp.sch and ldo_1v8.sch from the connection tables below and the sizes in sizing.json."""

import json
import os
import sys
import pathlib
import re

HERE = pathlib.Path(__file__).resolve().parent
SIZING = HERE.parent / "sizing.json"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem"

NFET = "sky130_fd_pr/nfet_g5v0d10v5.sym"
PFET = "sky130_fd_pr/pfet_g5v0d10v5.sym"
PNP = "sky130_fd_pr/pnp_05v5.sym"
MIM = "sky130_fd_pr/cap_mim_m3_1.sym"
PITCH_X, PITCH_Y, PER_ROW = 220, 200, 8


def pmos(drain, gate, source="VIN"):
    return {"D": drain, "G": gate, "S": source, "B": "VIN"}


def nmos(drain, gate, source="VSS"):
    return {"D": drain, "G": gate, "S": source, "B": "VSS"}


def pnp(collector, base, emitter):
    return {"collector": collector, "base": base, "emitter": emitter}


def chain(name, top, bottom, count):
    """Series segments from top to bottom, named NAMEA, NAMEB, ..."""
    nodes = [top] + [f"{name}_{index}" for index in range(1, count)] + [bottom]
    names = [name] if count == 1 else [name + chr(ord("A") + index) for index in range(count)]
    return [(segment, {"P": nodes[index], "M": nodes[index + 1], "B": "VSS"}) for index, segment in enumerate(names)]


# BANDGAP
# A1OUT and PG are joined in the tile. The block bench opens the A1 loop between them for its probe.
BGR_PINS = [("VIN", "iopin"), ("VSS", "iopin"), ("VREF", "opin"), ("IB1", "opin"), ("IB2", "opin"), ("A1OUT", "opin"),
            ("PG", "ipin")]
BGR = [
    ("MIRROR COPIES", [
        ("MPQ1", pmos("TOPA", "PG")), ("MPQ4", pmos("E4", "PG")), ("MPR1", pmos("TOPB", "PG")),
        ("MPQ5", pmos("E5", "PG")), ("MPR2", pmos("VREF", "PG")), ("MPB", pmos("NB", "PG")),
        ("MPIB1", pmos("IB1", "PG")), ("MPIB2", pmos("IB2", "PG"))]),
    ("STACKED DIODES AND Q3", [
        ("Q1", pnp("VSS", "E4", "TOPA")), ("Q4", pnp("VSS", "VSS", "E4")),
        ("Q2", pnp("VSS", "E5", "E2")), ("Q5", pnp("VSS", "VSS", "E5")), ("Q3", pnp("VSS", "VSS", "E3"))]),
    ("A1, ITS TAIL AND COMPENSATION", [
        ("MA1", nmos("D1", "TOPB", "TAIL")), ("MA2", nmos("A1OUT", "TOPA", "TAIL")),
        ("ML1", pmos("D1", "D1")), ("ML2", pmos("A1OUT", "D1")),
        ("MT", nmos("TAIL", "NB")), ("MB", nmos("NB", "NB")),
        ("CC", {"c0": "PG", "c1": "VIN"})]),
    ("START-UP", [("MS1", nmos("X", "NB")), ("MS2", nmos("PG", "X"))]),
]
BGR_CHAINS = [("R1", "TOPB", "E2"), ("R2", "VREF", "E3"), ("RSU", "VIN", "X")]

# ERROR AMPLIFIER
AMP_PINS = [("VIN", "iopin"), ("VSS", "iopin"), ("REF", "ipin"), ("FB", "ipin"), ("IB1", "ipin"), ("IB2", "ipin"),
            ("GATE", "opin")]
AMP = [
    ("FIRST STAGE", [
        ("MN1", nmos("S1", "REF", "TAIL")), ("MN2", nmos("S2", "FB", "TAIL")),
        ("MN3", nmos("D1", "IB2", "S1")), ("MN4", nmos("N1", "IB2", "S2")),
        ("MP1", pmos("D1", "D1")), ("MP2", pmos("N1", "D1"))]),
    ("BIAS", [("MN6", nmos("IB1", "IB1")), ("MN5", nmos("TAIL", "IB1")), ("MN7", nmos("IB2", "IB2", "TAIL"))]),
    ("SECOND STAGE, CLAMP AND COMPENSATION", [
        ("MP3", pmos("GATE", "N1")), ("MN8", nmos("GATE", "IB1")), ("MCL", pmos("N1", "N1")),
        ("RZ", {"P": "N1", "M": "NZ", "B": "VSS"}), ("CC", {"c0": "NZ", "c1": "GATE"})]),
]

# TILE
LDO_PINS = [("VIN", "iopin"), ("VSS", "iopin"), ("VOUT", "opin"), ("VSENSE", "ipin")]
LDO = [
    ("BLOCKS", [
        ("XBGR", {"VIN": "VIN", "VSS": "VSS", "VREF": "VREF", "IB1": "IB1", "IB2": "IB2", "A1OUT": "PG", "PG": "PG"}),
        ("XAMP", {"VIN": "VIN", "VSS": "VSS", "REF": "VREF", "FB": "FB", "IB1": "IB1", "IB2": "IB2",
                  "GATE": "GATE"})]),
    ("PASS DEVICE AND DIVIDER", [
        ("MP", pmos("VOUT", "GATE")),
        ("R5", {"P": "VSENSE", "M": "FB", "B": "VSS"}), ("R4", {"P": "FB", "M": "VSS", "B": "VSS"})]),
]
BLOCK_SYMBOLS = {"XBGR": "bgr.sym", "XAMP": "error_amp.sym"}


# SYMBOL PINS
def pins_of(symbol):
    path = HERE / symbol if (HERE / symbol).is_file() else KIT / symbol
    found = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", path.read_text(), re.MULTILINE):
        x1, y1, x2, y2 = map(float, match.group(1, 2, 3, 4))
        found[match.group(5)] = (round((x1 + x2) / 2), round((y1 + y2) / 2))
    if not found:
        raise ValueError(f"{path}: no pins")
    return found


def symbol_for(name, size):
    if name in BLOCK_SYMBOLS:
        return BLOCK_SYMBOLS[name]
    model = size["model"]
    if model.startswith("pnp_05v5"):
        return PNP
    if model.startswith(("res_xhigh_po", "res_high_po")):
        return f"sky130_fd_pr/{model}.sym"
    return {"nfet_g5v0d10v5": NFET, "pfet_g5v0d10v5": PFET, "cap_mim_m3_1": MIM}[model]


def attributes(name, size):
    if name in BLOCK_SYMBOLS:
        return f"name={name}"
    model = size["model"]
    if model.startswith("pnp_05v5"):
        return f"name={name} model={model} m={size['m']} spiceprefix=X"
    if model == "cap_mim_m3_1":
        return f"name={name} model={model} W={size['W']:g} L={size['L']:g} MF={size['MF']} spiceprefix=X"
    if model.startswith(("res_xhigh_po", "res_high_po")):
        return f"name={name} model={model} L={size['L']:g} mult={size['mult']} spiceprefix=X"
    return (f"name={name} model={model} W={size['W']:g} L={size['L']:g} nf={size['nf']} mult={size['mult']}"
            f" spiceprefix=X")


# DRAWING
class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def place(self, x, y, symbol, text, nets):
        for pin, (px, py) in pins_of(symbol).items():
            if pin not in nets:
                raise ValueError(f"{text.split()[0]}: pin {pin} of {symbol} is not connected")
            if abs(px) >= abs(py):
                end = (x + px + (20 if px > 0 else -20), y + py)
            else:
                end = (x + px, y + py + (20 if py > 0 else -20))
            self.lines.append(f"N {x + px} {y + py} {end[0]} {end[1]} {{lab={nets[pin]}}}")
            self.label(end[0], end[1], nets[pin], 0 if end[0] < x + px else 1)
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{text}}}")

    def text(self, x, y, words, size=0.4):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")


def draw(title, pins, sections, chains, sizes):
    sheet = Sheet()
    sheet.text(-400, -360, f"{title}: typed out by draw.py from sizing.json; edit draw.py, not this file", 0.3)
    for index, (pin, kind) in enumerate(pins):
        y = -300 + 40 * index
        sheet.lines.append(f"C {{devices/{kind}.sym}} -400 {y} 0 0 {{name=p{index + 1} lab={pin}}}")
        sheet.lines.append(f"N -400 {y} -340 {y} {{lab={pin}}}")
        sheet.label(-340, y, pin, 1)

    groups = list(sections)
    for name, top, bottom in chains:
        count = sizes.get(name + "A") and sum(1 for key in sizes if re.fullmatch(name + "[A-Z]", key)) or 1
        groups.append((f"{name}, {count} SEGMENTS" if count > 1 else name, chain(name, top, bottom, count)))

    row = 0
    placed = set()
    for heading, devices in groups:
        sheet.text(-40, row * PITCH_Y - 120, heading)
        for index, (name, nets) in enumerate(devices):
            if index and index % PER_ROW == 0:
                row += 1
            if name not in sizes and name not in BLOCK_SYMBOLS:
                raise ValueError(f"{title} {name}: not in sizing.json")
            size = sizes.get(name, {})
            symbol = symbol_for(name, size)
            sheet.place((index % PER_ROW) * PITCH_X, row * PITCH_Y, symbol, attributes(name, size), nets)
            placed.add(name)
        row += 1
    missing = set(sizes) - placed
    if missing:
        raise ValueError(f"{title}: sizing.json devices not drawn: {', '.join(sorted(missing))}")
    return "\n".join(sheet.lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(argv[0]) if argv else HERE
    devices = json.loads(SIZING.read_text())["devices"]
    for title, pins, sections, chains in (("bgr", BGR_PINS, BGR, BGR_CHAINS), ("error_amp", AMP_PINS, AMP, []),
                                          ("ldo_1v8", LDO_PINS, LDO, [])):
        (folder / f"{title}.sch").write_text(draw(title, pins, sections, chains, devices[title]))


if __name__ == "__main__":
    main()
