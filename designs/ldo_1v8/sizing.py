import argparse
import concurrent.futures
import copy
import json
import math
import os
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
OUTPUT = HERE / "sizing.json"
CACHE = HERE / "sizing_points.json"
SCRATCH = ROOT / "build" / "scratch" / "sizing"

NFET, PFET, PNP, MIM = "nfet_g5v0d10v5", "pfet_g5v0d10v5", "pnp_05v5_W3p40L3p40", "cap_mim_m3_1"
COPIES = ("MPQ1", "MPQ4", "MPR1", "MPQ5", "MPR2")   # one full branch current each
BIASES = ("MPB", "MPIB1", "MPIB2")
COUNTS = ("m1", "m2", "q3_units", "copy_fingers", "r1_units")

# BANDGAP
BGR = {
    "m1": 48,                      # Q2 units over Q1
    "m2": 48,                      # Q5 units over Q4
    "q3_units": 1,
    "current": 10e-6,              # each emitter, tt 27 C
    "r1_units": 8,                 # series segments of R1
    "copy_fingers": 4,             # fingers of one full copy
    "a1_tail": 10e-6,
    "a1_bias": 2.5e-6,
    "a1_pole_margin": 3.0,         # branch-top pole over the A1 loop unity gain
    "startup_resistor": 10e6,
    "devices": {
        "Q1": {"model": PNP, "reason": "upper level, unit side"},
        "Q2": {"model": PNP, "reason": "upper level, M1 units, base on the Q5 emitter"},
        "Q4": {"model": PNP, "reason": "lower level, unit side, base and collector on VSS"},
        "Q5": {"model": PNP, "reason": "lower level, M2 units"},
        "Q3": {"model": PNP, "reason": "VEB3 below R2; one unit, whose flatter VEB3 needs the least R2/R1"},
        "R1": {"W": 5.73, "mult": 2, "reason": "I = VT ln(M1 M2)/R1, in unit segments; wide, two in parallel for matching"},
        "R2": {"W": 5.73, "reason": "R1's segment repeated, so R2/R1 is a count and holds over corners"},
        "MPQ1": {"model": PFET, "W": 16.0, "L": 20.0, "reason": "copy into Q1; long L for a low relative current noise"},
        "MPQ4": {"model": PFET, "W": 16.0, "L": 20.0, "reason": "copy into Q4"},
        "MPR1": {"model": PFET, "W": 16.0, "L": 20.0, "reason": "copy into R1 and Q2; its noise reaches VREF at full gain"},
        "MPQ5": {"model": PFET, "W": 16.0, "L": 20.0, "reason": "copy into Q5"},
        "MPR2": {"model": PFET, "W": 16.0, "L": 20.0, "reason": "copy into R2 and Q3; its noise reaches VREF at full gain"},
        "MPB": {"model": PFET, "W": 16.0, "L": 20.0, "reason": "A1 tail reference into MB"},
        "MPIB1": {"model": PFET, "W": 16.0, "L": 20.0, "reason": "IB1, error amplifier tail and sink reference"},
        "MPIB2": {"model": PFET, "W": 16.0, "L": 20.0, "reason": "IB2, error amplifier cascode bias"},
        "MA1": {"model": NFET, "W": 25.0, "L": 10.0, "mult": 8, "reason": "A1 pair, 2000 um2 a side for low flicker noise"},
        "MA2": {"model": NFET, "W": 25.0, "L": 10.0, "mult": 8, "reason": "A1 pair, matched to MA1"},
        "ML1": {"model": PFET, "W": 16.0, "L": 20.0, "mult": 2, "reason": "A1 load diode, the copies' finger"},
        "ML2": {"model": PFET, "W": 16.0, "L": 20.0, "mult": 2, "reason": "A1 load output, drives the mirror gate"},
        "MT": {"model": NFET, "reason": "A1 tail, MB repeated"},
        "MB": {"model": NFET, "W": 10.0, "L": 4.0, "mult": 1, "reason": "A1 tail bias diode; wide for headroom at 125 C"},
        "RSU": {"W": 0.35, "segments": 4, "reason": "start-up pull-up of node X; below 1 uA at 5 V"},
        "MS1": {"model": NFET, "mult": 1, "reason": "MB repeated, pulls X low once the core runs"},
        "MS2": {"model": NFET, "W": 2.0, "L": 1.0, "mult": 1, "reason": "pulls the mirror gate low while X is high, off in operation"},
        "CC": {"model": MIM, "W": 20.0, "L": 20.0, "reason": "A1 compensation, mirror gate to VIN"},
    },
}

# ERROR AMPLIFIER
ERROR_AMP = {
    "tail": 5e-6,                  # pair current, tt 27 C
    "ib1": 2.5e-6,
    "ib2": 2.5e-6,                 # into the tail node through MN7
    "second_stage": 15e-6,
    "rz": 1.3e6,
    "cc": 120e-12,
    "clamp_leak": 0.02,            # clamp current at the second-stage VSG over one pair side, at most
    "devices": {
        "MN1": {"model": NFET, "W": 12.5, "L": 5.0, "mult": 8, "reason": "pair, REF on the mirror diode side; weak inversion"},
        "MN2": {"model": NFET, "W": 12.5, "L": 5.0, "mult": 8, "reason": "pair, FB on the output side"},
        "MN3": {"model": NFET, "W": 5.0, "L": 1.0, "mult": 1, "reason": "cascode over MN1"},
        "MN4": {"model": NFET, "W": 5.0, "L": 1.0, "mult": 1, "reason": "cascode over MN2, keeps the pair's capacitance off node 1"},
        "MP1": {"model": PFET, "W": 4.0, "L": 5.0, "mult": 2, "reason": "load mirror diode; strong inversion for a small noise share"},
        "MP2": {"model": PFET, "W": 4.0, "L": 5.0, "mult": 2, "reason": "load mirror output, node 1; narrow for a low C1"},
        "MN5": {"model": NFET, "reason": "tail, MN6 repeated; carries the pair and IB2"},
        "MN6": {"model": NFET, "W": 10.0, "L": 4.0, "mult": 1, "reason": "IB1 diode, reference of the tail and the sink"},
        "MN7": {"model": NFET, "W": 1.0, "L": 2.0, "mult": 1, "reason": "cascode bias from the tail node, so the pair VDS follows VREF"},
        "MP3": {"model": PFET, "W": 2.5, "L": 0.5, "mult": 2, "reason": "second stage from VIN; small for a low C1"},
        "MN8": {"model": NFET, "reason": "second-stage sink, MN6 repeated"},
        "MCL": {"model": PFET, "W": 0.42, "L": 14.0, "mult": 1, "reason": "node-1 clamp to VIN, bounds the second-stage current"},
        "RZ": {"W": 0.35, "reason": "narrowest body for the least capacitance at node 1"},
        "CC": {"model": MIM, "W": 30.0, "L": 30.0, "reason": "Miller capacitor, zero below the lowest crossover"},
    },
}

# PASS DEVICE AND DIVIDER
LDO = {
    "vout": 1.8,
    "divider": 60e-6,              # tt 27 C
    "devices": {
        "MP": {"model": PFET, "W": 10.0, "L": 0.5, "mult": 120, "reason": "20 mA at ss 125 C with 0.7 V dropout, wiring margin"},
        "R5": {"W": 5.73, "reason": "divider top, VSENSE to FB; the widest body has the least voltage coefficient"},
        "R4": {"W": 5.73, "reason": "divider bottom, FB to VSS"},
    },
}

# OPERATING RANGE
LOADS = {"none": 0.0, "light": 0.1e-3, "full": 20e-3}
COUT = (0.47e-6, 2.2e-6)
VIN = (2.5, 5.0)
ZERO_MARGIN = 0.7                  # zero over the lowest crossover, at most
WINDOW_MARGIN = 0.04               # VREF window beyond its corners, V
VSG_MARGIN = 0.25                  # pass and second-stage VSG windows beyond their corners, V
FB_ERROR = 0.01                    # FB from VREF in regulation, at most, V
POLE_MARGIN = 3.0                  # Rz C1 pole over the highest crossover, at least

# PAIR OFFSETS
MISMATCH_LINE = 15e-3              # mismatch line of the VOUT budget, 3 sigma at VOUT
MISMATCH_TERMS = ("A1 pair MA1 MA2", "A1 load ML1 ML2", "bandgap copies", "R2/R1", "EA pair MN1 MN2",
                  "EA load MP1 MP2", "divider R5/R4")
PAIR_LOAD_GATE = 2.0               # load pair gates in the offset bench, so its sources sit near 3.3 V
PAIR_VGS_MARGIN = 0.1              # offset bench VGS windows beyond their corners, V
PAIR_CURRENT_WINDOW = 0.02         # each side within this fraction of half the tail

# KIT
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
ROOM = 27
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
SHEET = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}
HIGH_PO_SHEET = {"typ": 325.0, "high": 370.0, "low": 277.0}
HEAD = {"typ": 1.0, "high": 1.125, "low": 0.875}
POLY_CD = {"tt": 0.0, "ss": 5.5e-9, "ff": -5.5e-9}     # added to a width in um, as the kit does
FOX_POLY = {"typ": 1.0, "high": 1.19, "low": 0.81}
MIM_AREA = {"typ": 2e-15, "high": 2.23e-15, "low": 1.78e-15}
MIM_GROW = {"typ": 0.15, "high": 0.245, "low": 0.055}
MIM_SIDE = 30.0
OVERLAP = {NFET: 2.754679e-16, PFET: 1.94171e-16}   # cgdo, F/um
GRID = 0.005
CORNERS = {"tt": ("tt", "typ", 3.3), "ss": ("ss", "high", 2.5), "ff": ("ff", "low", 5.0)}
TEMPERATURES = (-40, 27, 125)
CONDITIONS = [(name, temp) for name in CORNERS for temp in TEMPERATURES]


class SizingError(ValueError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def on_grid(value):
    return round(round(value / GRID) * GRID, 3)


def vth_matching(model, path=None):
    """The kit's threshold matching constant of one device in V um: sigma(delvto) = constant/sqrt(W L mult)."""
    path = path or PDK / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{model}: cannot read the matching constants in {path}: {error.strerror}") from None
    match = re.search(rf"^\+\s*sw_mm_vth0_sky130_fd_pr__{model}\s*=\s*([-+0-9.eE]+)\s*(?:;|$)", text, re.M)
    if not match:
        raise SizingError(f"{model}: no sw_mm_vth0 matching constant in {path}")
    return float(match[1])


def resistor_matching(path=None):
    """The kit's res_xhigh_po body and poly-head matching constants: sigma = constant/sqrt(W L) and constant/sqrt(W)."""
    path = path or PDK / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"res_xhigh_po: cannot read the matching constants in {path}: {error.strerror}") from None
    found = []
    for name in ("res_xhigh_po", "res_generic_po_head"):
        match = re.search(rf"^\+\s*sw_mm_sky130_fd_pr__{name}\s*=\s*([-+0-9.eE]+)\s*(?:;|$)", text, re.M)
        if not match:
            raise SizingError(f"res_xhigh_po: no sw_mm_sky130_fd_pr__{name} matching constant in {path}")
        found.append(float(match[1]))
    return tuple(found)


def pelgrom(constant, w, l, units):
    """Sigma of the threshold difference of two sides of units devices each, W and L in um."""
    return math.sqrt(2) * constant / math.sqrt(w * l * units)


# KIT PASSIVES
def resistor_model(width, name, family="xhigh_po"):
    if family not in ("xhigh_po", "high_po"):
        raise SizingError(f"{name}: no resistor family {family}")
    if width not in RES_WIDTHS:
        raise SizingError(f"{name}: res_{family} has no model {width} um wide (the kit has {', '.join(map(str, RES_WIDTHS))})")
    return f"res_{family}_" + f"{width:.2f}".replace(".", "p")


def _resistor_parts(width, length, passives, process, family="xhigh_po"):
    """Body and the two heads together, as the kit's combined models write them."""
    if family == "high_po":
        weff = width - 0.001 + 2 * POLY_CD[process] - 0.0672 * max(0.69 - width, 0.0)
        return HIGH_PO_SHEET[passives] * (length + 0.247) / weff, 345.8312 / (weff + 0.1558) * HEAD[passives]
    weff = width - 0.056 + 2 * POLY_CD[process] - 0.0672 * max(0.69 - width, 0.0)
    head = 188.2 / (weff + 1.41) * HEAD[passives]
    body = SHEET[passives] * (length - 0.0592) / weff
    return body, 2 * head


def _drift(tc1, tc2, temp):
    return 1 + tc1 * (temp - 25) + tc2 * (temp - 25) ** 2


def resistance(width, length, passives="typ", process="tt", temp=None, family="xhigh_po"):
    """As ngspice gives it, or with the kit's temperature coefficients when temp is given.

    ngspice keeps res_high_po's coefficients (a plain model resistor) and drops res_xhigh_po's (a
    behavioural body), so a high_po value at temp is both the simulated and the silicon one.
    """
    body, heads = _resistor_parts(width, length, passives, process, family)
    if temp is None:
        return body + heads
    if family == "high_po":
        return body * _drift(0.514e-3, 0.122e-5, temp + 5) / _drift(0.514e-3, 0.122e-5, ROOM + 5) + heads
    tc1 = -1.47e-3 - 5e-7 * SHEET[passives]
    return (body * _drift(tc1, 2.7e-6, temp) / _drift(tc1, 2.7e-6, ROOM)
            + heads * _drift(-4.3e-4, -1.3e-5, temp) / _drift(-4.3e-4, -1.3e-5, ROOM))


def body_factor(width, length, volts, substrate):
    """The res_xhigh_po body's voltage and substrate terms, with volts across the body and substrate = v(sub, r1)."""
    leff = length - 0.0592
    efac = (1 + -0.2874 / width + 0.5252 * min(0.2, leff - 0.5) * math.log(leff / width)) / leff
    voltage = 1.1228 - 0.1228 * math.sqrt(1 + (1.304 * abs(volts) * efac) ** 2)
    plate = (1.2 + 41.26e-3 * math.tanh(8.697e-3 * (min(2 * substrate, 24) + 39.86))) / (1.2 + 41.26e-3 * math.tanh(8.697e-3 * 39.86))
    return voltage * plate


def resistor_length(width, value, name, family="xhigh_po", volts=0.0, substrate=0.0):
    """Body length for value ohms at tt; volts and substrate as body_factor takes them, for res_xhigh_po."""
    if value <= 0:
        raise SizingError(f"{name}: resistance must be positive, not {value}")
    unit, heads = _resistor_parts(width, 1.0, "typ", "tt", family)
    empty, _ = _resistor_parts(width, 0.0, "typ", "tt", family)
    length = (value - heads - empty) / (unit - empty)
    if family == "xhigh_po" and (volts or substrate):
        for _ in range(4):
            body = (value - heads) / body_factor(width, length, volts, substrate)
            length = (body - empty) / (unit - empty)
    if length < 0.5:
        raise SizingError(f"{name}: {value:.4g} ohm needs a body shorter than 0.5 um at {width} um")
    return on_grid(length)


def resistor_capacitance(width, length, passives="typ"):
    weff = width - 0.056
    return weff * (length + 2.08) * 1.06e-16 * FOX_POLY[passives]


def mim_capacitance(width, length, count, passives="typ"):
    grow = MIM_GROW[passives]
    return MIM_AREA[passives] * (width + grow) * (length + grow) * count


# INPUT CHECKS
def _positive(value, name):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
        raise SizingError(f"{name} must be a positive number, not {value!r}")


def _count(value, name):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise SizingError(f"{name} must be a whole number of at least 1, not {value!r}")


def _ratio(numerator, denominator, name):
    units = numerator / denominator
    if abs(units - round(units)) > 1e-6 or round(units) < 1:
        raise SizingError(f"{name}: {numerator:.4g} over {denominator:.4g} is not a whole number of units")
    return round(units)


def _mos(row, name):
    for key, least, most in (("W", 0.42, 1000.0), ("L", 0.5, 20.0)):
        _positive(row.get(key), f"{name} {key}")
        if not least - 1e-9 < row[key] < most + 1e-9:
            raise SizingError(f"{name} {key} = {row[key]} um is outside the kit's binned {least} to {most} um")
        if abs(row[key] / GRID - round(row[key] / GRID)) > 1e-6:
            raise SizingError(f"{name} {key} = {row[key]} um is off the 5 nm grid")
    if "mult" in row:
        _count(row["mult"], f"{name} mult")


def check_inputs(bgr, amp, ldo):
    for table, label in ((bgr, "bgr"), (amp, "error_amp"), (ldo, "ldo_1v8")):
        for key, value in table.items():
            if key != "devices":
                (_count if key in COUNTS else _positive)(value, f"{label} {key}")
        for name, row in table["devices"].items():
            if row.get("model") in (NFET, PFET):
                _mos(row, f"{label} {name}")
            elif "model" not in row:
                resistor_model(row.get("W"), f"{label} {name} W", row.get("family", "xhigh_po"))
                _count(row.get("segments", 1), f"{label} {name} segments")
                _count(row.get("mult", 1), f"{label} {name} mult")
            elif row["model"] == MIM:
                for key in ("W", "L"):
                    _positive(row.get(key), f"{label} {name} {key}")
                    if row[key] > MIM_SIDE:
                        raise SizingError(f"{label} {name} {key} = {row[key]} um is above the {MIM_SIDE} um MIM unit")
    if bgr["m1"] * bgr["m2"] < 2:
        raise SizingError(f"bgr m1 and m2 give M1 M2 = {bgr['m1'] * bgr['m2']}, which puts no voltage across R1")


# NGSPICE OPERATING POINTS
def _key(point):
    return json.dumps(point, sort_keys=True)


def _rounded(value):
    return float(f"{value:.4g}")


def mos_point(corner, temp, row, model, current=None, vgs=None, vds=None, vsb=0.0, noise=False):
    point = {"kind": "mos", "corner": corner, "temp": temp, "model": model, "W": row["W"], "L": row["L"],
             "mult": row["mult"], "vsb": _rounded(vsb), "noise": noise}
    if current is not None:
        point["id"] = _rounded(current)
    else:
        point["vgs"] = _rounded(vgs)
    if vds is None:
        point["diode"] = True
    else:
        point["vds"] = _rounded(vds)
    return point


def stack_point(corner, temp, lower, upper, current):
    return {"kind": "stack", "corner": corner, "temp": temp, "lower": lower, "upper": upper,
            "id": _rounded(current), "noise": True}


def _section(path, name):
    text = path.read_text()
    for line in re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(corner):
    process, passives, _ = CORNERS[corner]
    text = "\n".join(_section(PDK / "sky130.lib.spice", process))
    if passives != "typ":
        # The kit pairs its passive corners with typical transistors only, so they are swapped in here.
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    return text


def _mos_deck(index, point):
    sign = 1 if point["model"] == NFET else -1
    w, l, mult = point["W"], point["L"], point["mult"]
    area, perimeter = 0.29 * w, 2 * (w + 0.29)
    common = ("cn" if sign > 0 else "cp") if "id" in point else "0"
    lines = [f"Vb{index} b{index} 0 dc {-sign * point['vsb']}", f"H{index} o{index} 0 Vs{index} 1",
             f"Vg{index} g{index} {common} dc {sign * point.get('vgs', 0)} ac 1"]
    if point.get("diode"):
        lines.append(f"Vs{index} g{index} d{index} dc 0" if sign > 0 else f"Vs{index} d{index} g{index} dc 0")
    else:
        lines.append(f"Vd{index} dd{index} 0 dc {sign * point['vds']} ac 0")
        lines.append(f"Vs{index} dd{index} d{index} dc 0" if sign > 0 else f"Vs{index} d{index} dd{index} dc 0")
    lines.append(f"X{index} d{index} g{index} 0 b{index} sky130_fd_pr__{point['model']} L={l} W={w} nf=1 "
                 f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g} nrd={0.29 / w:.6g} "
                 f"nrs={0.29 / w:.6g} sa=0 sb=0 sd=0 mult={mult} m={mult}")
    sweep = ([], [], [], [])
    if "id" in point:
        # Vectors stay in the plot of their sweep, so values cross sweeps as variables.
        sweep = ([f"meas dc coarse{index} when i(vs{index})={point['id']}",
                  f"let low{index} = coarse{index} - {sign * 0.012}", f"set low{index} = $&low{index}"],
                 [f"alter vg{index} dc = $low{index}"],
                 [f"meas dc fine{index} when i(vs{index})={point['id']}",
                  f"let gate{index} = $low{index} + fine{index}", f"set gate{index} = $&gate{index}"],
                 [f"alter vg{index} dc = $gate{index}"])
    device = f"@m.x{index}.msky130_fd_pr__{point['model']}"
    names = ("gm", "gds", "vdsat", "vth")
    report = [f"let p{index}_id = i(vs{index})", f"let p{index}_vgs = v(g{index})"]
    report += [f"let p{index}_{name} = {device}[{name}]" for name in names]
    report.append("print " + " ".join(f"p{index}_{name}" for name in ("id", "vgs", *names)))
    # Gate capacitance with the drain held, then drain capacitance with the gate held, both with overlaps.
    gate = [f"let p{index}_cgate = abs(imag(i(vg{index}))) / {2 * math.pi * 1e6}", f"print p{index}_cgate"]
    drain, swap, back = [], [], []
    if not point.get("diode"):
        drain = [f"let p{index}_cdrain = abs(imag(i(vs{index}))) / {2 * math.pi * 1e6}", f"print p{index}_cdrain"]
        swap = [f"alter @vg{index}[acmag] = 0", f"alter @vd{index}[acmag] = 1"]
        back = [f"alter @vg{index}[acmag] = 1", f"alter @vd{index}[acmag] = 0"]
    noise = [f"noise v(o{index}) vg{index} dec 1 1e3 1e7"] if point["noise"] else []
    return lines, sweep, report, (gate, swap, drain, back), noise


def _stack_deck(index, point):
    cell = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
    lines = [f"Il{index} 0 m{index} dc {point['id']}",
             f"Xl{index} 0 0 m{index} {cell} m={point['lower']} mult={point['lower']}"]
    top = f"m{index}"
    if point["upper"]:
        lines += [f"Iu{index} 0 t{index} dc {point['id']}",
                  f"Xu{index} 0 m{index} t{index} {cell} m={point['upper']} mult={point['upper']}"]
        top = f"t{index}"
    lower = f"@q.xl{index}.qsky130_fd_pr__pnp_05v5_w3p40l3p40"
    report = [f"let s{index}_top = v({top})", f"let s{index}_mid = v(m{index})", f"let s{index}_gm = {lower}[gm]",
              f"let s{index}_ic = {lower}[ic]", f"print s{index}_top s{index}_mid s{index}_gm s{index}_ic"]
    return lines, report, [f"noise v({top}) vac dec 1 1e3 1e7"]


def deck(corner, temp, points):
    lines = [f"* sizing operating points, {corner} {temp} C", models(corner), f".temp {temp}",
             "Vac ac 0 dc 0 ac 1", "Rac ac 0 1k", "Vcn cn 0 dc 0", "Vcp cp 0 dc 0"]
    sweeps, reports, noises = ([], [], [], [], [], [], [], []), [], []
    gates, swaps, drains, backs = [], [], [], []
    for index, point in enumerate(points):
        if point["kind"] == "mos":
            body, sweep, report, (gate, swap, drain, back), noise = _mos_deck(index, point)
            for step, group in enumerate(sweep):
                sweeps[2 * step + (point["model"] == PFET)].extend(group)
            gates, swaps, drains, backs = gates + gate, swaps + swap, drains + drain, backs + back
        else:
            body, report, noise = _stack_deck(index, point)
        lines += body
        reports += report
        for analysis in noise:
            noises += [analysis, "setplot previous", f"let n{index}_low = onoise_spectrum[0]",
                       f"let n{index}_high = onoise_spectrum[4]", f"print n{index}_low n{index}_high"]
    capacitance = ["ac lin 1 1e6 1e6", *gates, *swaps, "ac lin 1 1e6 1e6", *drains, *backs]
    # One shared gate sweep for each polarity finds every current, then a fine one from just below it.
    coarse_n, coarse_p, low_n, low_p, fine_n, fine_p, gate_n, gate_p = sweeps
    search = ["dc vcn 0 5 0.01", *coarse_n, "dc vcp 0 -5 -0.01", *coarse_p, *low_n, *low_p,
              "dc vcn 0 0.024 0.0002", *fine_n, "dc vcp 0 -0.024 -0.0002", *fine_p, *gate_n, *gate_p]
    control = ["set num_threads=1", *search, "op", *reports, *capacitance, *noises]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def _parse(text, points):
    found = {}
    for match in re.finditer(r"^(?:\w+\.)?([psn])(\d+)_(\w+)\s*=\s*(\S+)", text, re.M):
        kind, index, name, value = match.groups()
        field = {"n": f"noise_{name}"}.get(kind, name)
        found.setdefault(int(index), {})[field] = abs(float(value))
    results = {}
    for index, point in enumerate(points):
        values = found.get(index, {})
        wanted = ["noise_low", "noise_high"] if point["noise"] else []
        wanted += ["id", "gm", "vgs", "vdsat", "cgate"] if point["kind"] == "mos" else ["top", "gm", "ic"]
        if any(name not in values for name in wanted):
            raise SizingError(f"ngspice gave no result for {_key(point)}")
        if "id" in point and point["kind"] == "mos" and abs(values["id"] / point["id"] - 1) > 0.01:
            values["unreachable"] = True
        results[_key(point)] = {name: float(f"{value:.6g}") for name, value in sorted(values.items())}
    return results


def simulate(corner, temp, points, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "points.sp").write_text(deck(corner, temp, points))
    done = subprocess.run(["ngspice", "-b", "points.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / "points.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SizingError(f"ngspice failed at {corner} {temp} C, see {folder / 'points.log'}")
    return _parse(done.stdout, points)


def characterise(points, folder=SCRATCH / "points"):
    """Runs every point, one ngspice deck for each corner and temperature, side by side."""
    groups = {}
    for point in points:
        groups.setdefault((point["corner"], point["temp"]), []).append(point)
    results = {}
    workers = max(1, min(len(groups), os.cpu_count() or 1))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(simulate, corner, temp, group, folder / f"{corner}_{temp}".replace("-", "m"))
                for (corner, temp), group in sorted(groups.items())]
        for job in jobs:
            results.update(job.result())
    return results


class Points:
    """Operating points read from the committed cache; missing ones are simulated and the cache rewritten."""

    def __init__(self, path=CACHE, refresh=False):
        self.path = path
        self.known = {} if refresh or not path.exists() else json.loads(path.read_text())["points"]
        self.used = {}

    def need(self, points):
        missing = [point for point in points if _key(point) not in self.known]
        unique = list({_key(point): point for point in missing}.values())
        if unique:
            self.known.update(characterise(unique))
        for point in points:
            self.used[_key(point)] = self.known[_key(point)]
        return [self.known[_key(point)] for point in points]

    def get(self, point):
        return self.need([point])[0]

    def save(self):
        if not self.path.exists() or json.loads(self.path.read_text())["points"] != self.used:
            body = {"generated": "by designs/ldo_1v8/sizing.py from ngspice operating points on the kit's models; "
                                 "rerun it to renew", "points": dict(sorted(self.used.items()))}
            self.path.write_text(json.dumps(body, indent=1) + "\n")


# FORMULAS
def area_saving(m1, m2):
    """Unit devices of one level of M1 M2 units over two stacked levels of M1 and M2 units."""
    for value, name in ((m1, "M1"), (m2, "M2")):
        if not value >= 1:
            raise SizingError(f"{name} must be at least 1, not {value}")
    return m1 * m2 / (m1 + m2)


def equation_1(divider_gain, r2_over_r1, a1_noise, amp_noise):
    """Output noise density of the two amplifiers, equation (1) of "A Low-Noise Low Dropout Regulator in 0.18 um CMOS",
    section II."""
    return divider_gain * math.sqrt(r2_over_r1 ** 2 * a1_noise ** 2 + amp_noise ** 2)


def thermal_noise(resistance_ohm, temp=ROOM):
    return math.sqrt(4 * BOLTZMANN * (temp + KELVIN) * resistance_ohm)


def crossover(gm1, rz, beta, gm_pass, cout):
    return gm1 * rz * beta * gm_pass / (2 * math.pi * cout)


def zero_is_placed(zero, crossovers, margin=ZERO_MARGIN):
    return zero <= margin * lowest(crossovers)


def lowest(values):
    return min(values)


def greatest(values):
    return max(values)


def worst(results, figure):
    """The (condition, figures) item of results with the greatest figure."""
    return max(results.items(), key=lambda item: item[1][figure])


def fault_row(row):
    """The pair at 1/8 of its gate area: an eighth of its fingers, or of its width."""
    if row["mult"] % 8 == 0:
        return dict(row, mult=row["mult"] // 8)
    return dict(row, W=on_grid(max(row["W"] / 8, 0.42)))


# DERIVED SIZES
def derive(bgr, amp, ldo):
    """Device sizes that follow from the input tables without any simulation."""
    bgr, amp, ldo = copy.deepcopy(bgr), copy.deepcopy(amp), copy.deepcopy(ldo)
    parts, links = bgr["devices"], amp["devices"]
    for table, copies in ((parts, {"MT": "MB", "MS1": "MB"}), (links, {"MN5": "MN6", "MN8": "MN6"})):
        for name, reference in copies.items():
            table[name].update(W=table[reference]["W"], L=table[reference]["L"])
    check_inputs(bgr, amp, ldo)
    for name, units in (("Q1", 1), ("Q2", bgr["m1"]), ("Q4", 1), ("Q5", bgr["m2"]), ("Q3", bgr["q3_units"])):
        parts[name]["m"] = units

    finger = bgr["current"] / bgr["copy_fingers"]
    for name in COPIES:
        parts[name]["mult"] = bgr["copy_fingers"]
    parts["MPB"]["mult"] = _ratio(bgr["a1_bias"], finger, "bgr a1_bias over one copy finger")
    parts["MPIB1"]["mult"] = _ratio(amp["ib1"], finger, "error_amp ib1 over one bgr copy finger")
    parts["MPIB2"]["mult"] = _ratio(amp["ib2"], finger, "error_amp ib2 over one bgr copy finger")
    parts["MT"]["mult"] = _ratio(bgr["a1_tail"], bgr["a1_bias"], "bgr a1_tail over a1_bias") * parts["MB"]["mult"]
    links["MN5"]["mult"] = _ratio(amp["tail"] + amp["ib2"], amp["ib1"], "error_amp tail and ib2 over ib1") * links["MN6"]["mult"]
    links["MN8"]["mult"] = _ratio(amp["second_stage"], amp["ib1"], "error_amp second_stage over ib1") * links["MN6"]["mult"]

    r1 = thermal_voltage(ROOM) * math.log(bgr["m1"] * bgr["m2"]) / bgr["current"]
    parallel = parts["R1"].get("mult", 1)
    parts["R1"].update(L=resistor_length(parts["R1"]["W"], r1 * parallel / bgr["r1_units"], "bgr R1"), segments=bgr["r1_units"])
    parts["RSU"]["L"] = resistor_length(parts["RSU"]["W"], bgr["startup_resistor"] / parts["RSU"]["segments"], "bgr RSU")
    links["RZ"]["L"] = resistor_length(links["RZ"]["W"], amp["rz"], "error_amp RZ")
    unit = mim_capacitance(links["CC"]["W"], links["CC"]["L"], 1)
    links["CC"]["MF"] = max(1, round(amp["cc"] / unit))
    return bgr, amp, ldo


def _resistor(row, corner, temp=None):
    process, passives, _ = CORNERS[corner]
    value = resistance(row["W"], row["L"], passives, process, temp, row.get("family", "xhigh_po"))
    return row.get("segments", 1) * value / row.get("mult", 1)


def _resistor_capacitance(row, corner):
    return row.get("segments", 1) * row.get("mult", 1) * resistor_capacitance(row["W"], row["L"], CORNERS[corner][1])


def _mim(row, corner="tt"):
    return mim_capacitance(row["W"], row["L"], row["MF"], CORNERS[corner][1])


class Design:
    """Every figure of the tile at every corner and temperature, from the tables and the kit's operating points."""

    def __init__(self, bgr=BGR, amp=ERROR_AMP, ldo=LDO, points=None):
        self.bgr, self.amp, self.ldo = derive(bgr, amp, ldo)
        self.points = points or Points()
        self.parts, self.links, self.tile = self.bgr["devices"], self.amp["devices"], self.ldo["devices"]
        self.ln = math.log(self.bgr["m1"] * self.bgr["m2"])
        self.points.need([point for condition in CONDITIONS for silicon in (False, True)
                          for point in self._bias_points(*condition, silicon).values()])
        self._bandgap()
        self._divider()
        self.points.need([point for condition in CONDITIONS for silicon in (False, True)
                          for point in self._pass_points(*condition, silicon).values()])
        self._compensation()
        self.corners = {condition: self._corner(*condition) for condition in CONDITIONS}
        self.silicon = {condition: self._corner(*condition, silicon=True) for condition in CONDITIONS}

    # CURRENT SCALE
    def scale(self, corner, temp, silicon=False):
        """Bias current over its tt 27 C value: PTAT over R1, with R1's drift only in silicon."""
        nominal = _resistor(self.parts["R1"], "tt")
        return (temp + KELVIN) / (ROOM + KELVIN) * nominal / _resistor(self.parts["R1"], corner, temp if silicon else None)

    def _bias_points(self, corner, temp, silicon=False):
        s = self.scale(corner, temp, silicon)
        vdd = CORNERS[corner][2]
        bgr, amp, parts, links = self.bgr, self.amp, self.parts, self.links
        side = amp["tail"] / 2 * s
        point = {
            "copy": mos_point(corner, temp, parts["MPR1"], PFET, bgr["current"] * s, vds=max(vdd - 1.5, 0.8), noise=True),
            "a1_pair": mos_point(corner, temp, parts["MA1"], NFET, bgr["a1_tail"] / 2 * s, vds=0.5, noise=True),
            "a1_load": mos_point(corner, temp, parts["ML1"], PFET, bgr["a1_tail"] / 2 * s, noise=True),
            "a1_tail": mos_point(corner, temp, parts["MT"], NFET, bgr["a1_tail"] * s, vds=0.5),
            "a1_bias": mos_point(corner, temp, parts["MB"], NFET, bgr["a1_bias"] * s),
            "ea_pair": mos_point(corner, temp, links["MN1"], NFET, side, vds=0.4, noise=True),
            "ea_fault": mos_point(corner, temp, fault_row(links["MN1"]), NFET, side, vds=0.4, noise=True),
            "ea_cascode": mos_point(corner, temp, links["MN3"], NFET, side, vds=0.6, vsb=0.6),
            "ea_load": mos_point(corner, temp, links["MP1"], PFET, side, noise=True),
            "ea_load_out": mos_point(corner, temp, links["MP2"], PFET, side, vds=1.1),
            "ea_tail": mos_point(corner, temp, links["MN5"], NFET, (amp["tail"] + amp["ib2"]) * s, vds=0.4),
            "ea_bias": mos_point(corner, temp, links["MN7"], NFET, amp["ib2"] * s, vsb=0.45),
            "ea_second": mos_point(corner, temp, links["MP3"], PFET, amp["second_stage"] * s, vds=1.0),
            "ea_sink": mos_point(corner, temp, links["MN8"], NFET, amp["second_stage"] * s, vds=max(vdd - 1.0, 0.5)),
            "ea_clamp": mos_point(corner, temp, links["MCL"], PFET, amp["clamp_leak"] * side),
            "stack_a": stack_point(corner, temp, 1, 1, bgr["current"] * s),
            "stack_b": stack_point(corner, temp, bgr["m2"], bgr["m1"], bgr["current"] * s),
            "q3": stack_point(corner, temp, bgr["q3_units"], 0, bgr["current"] * s),
        }
        if silicon:
            point = {name: point[name] for name in ("ea_pair",)}
        return point

    def _pass_points(self, corner, temp, silicon=False):
        divider = self.ldo["vout"] / self.divider_resistance(corner, temp if silicon else None, temp)
        return {(load, vin): mos_point(corner, temp, self.tile["MP"], PFET, current + divider, vds=vin - self.ldo["vout"])
                for load, current in LOADS.items() for vin in VIN}

    def _measure(self, table):
        keys = list(table)
        found = dict(zip(keys, self.points.need([table[key] for key in keys])))
        for key, values in found.items():
            if values.get("unreachable"):
                point = table[key]
                raise SizingError(f"{key}: {point['model']} W={point['W']} L={point['L']} mult={point['mult']} does not reach "
                                  f"{point['id']:.3g} A with VGS up to 5 V at {point['corner']} {point['temp']} C")
        return found

    # BANDGAP
    def _bandgap(self):
        veb3, delta = {}, {}
        for temp in TEMPERATURES:
            found = self._measure(self._bias_points("tt", temp))
            veb3[temp] = found["q3"]["top"]
            delta[temp] = found["stack_a"]["top"] - found["stack_b"]["top"]
        self.veb3, self.delta_veb = veb3, delta
        span = TEMPERATURES[-1] - TEMPERATURES[0]
        self.veb3_slope = (veb3[TEMPERATURES[-1]] - veb3[TEMPERATURES[0]]) / span
        self.delta_slope = (delta[TEMPERATURES[-1]] - delta[TEMPERATURES[0]]) / span
        self.r2_over_r1 = -self.veb3_slope / self.delta_slope
        units = self.bgr["r1_units"]
        self.parts["R2"].update(L=self.parts["R1"]["L"], mult=self.parts["R1"].get("mult", 1),
                                segments=max(1, round(self.r2_over_r1 * units)))
        if self.parts["R2"]["W"] != self.parts["R1"]["W"]:
            raise SizingError("bgr R2 W must equal R1 W, because R2 repeats R1's segment")
        self.r1, self.r2 = _resistor(self.parts["R1"], "tt"), _resistor(self.parts["R2"], "tt")
        self.vref = veb3[ROOM] + self.r2 / self.r1 * delta[ROOM]

    def _divider(self):
        ldo, tile = self.ldo, self.tile
        if not self.vref < ldo["vout"]:
            raise SizingError(f"ldo_1v8 vout {ldo['vout']} V must be above VREF {self.vref:.3f} V")
        # The body terms take the drop across each resistor and its r1 end below VSS: R4 runs VSS to FB, R5 FB to VSENSE.
        for name, volts, end in (("R4", self.vref, self.vref), ("R5", ldo["vout"] - self.vref, ldo["vout"])):
            tile[name]["L"] = resistor_length(tile[name]["W"], volts / ldo["divider"], f"ldo_1v8 {name}",
                                              tile[name].get("family", "xhigh_po"), volts, -end)
        self.r4, self.r5 = _resistor(tile["R4"], "tt"), _resistor(tile["R5"], "tt")
        self.gain = 1 + self.r5 / self.r4
        self.beta = 1 / self.gain

    def divider_resistance(self, corner, temp=None, simulated=None):
        """simulated is the temperature of an as-simulated figure, where only high_po drifts."""
        total = 0.0
        for name in ("R4", "R5"):
            row = self.tile[name]
            drifts = temp if temp is not None else (simulated if row.get("family") == "high_po" else None)
            total += _resistor(row, corner, drifts)
        return total

    # A1 COMPENSATION
    def _compensation(self):
        needed = 0.0
        for corner, temp in CONDITIONS:
            found = self._measure(self._bias_points(corner, temp))
            r1 = _resistor(self.parts["R1"], corner)
            emitter = thermal_voltage(temp) / (self.bgr["current"] * self.scale(corner, temp))
            pole = 1 / (2 * math.pi * (r1 + 2 * emitter) * self._top_capacitance(corner, found))
            gate = self._gate_capacitance(found)
            loop = found["a1_pair"]["gm"] * found["copy"]["gm"] * r1
            needed = max(needed, loop * self.bgr["a1_pole_margin"] / (2 * math.pi * pole) - gate)
        unit = mim_capacitance(self.parts["CC"]["W"], self.parts["CC"]["L"], 1)
        self.parts["CC"]["MF"] = max(1, math.ceil(needed / unit))

    def _gate_capacitance(self, found):
        """Mirror gate to VIN: every copy's gate and the drain of ML2, which has the copies' finger."""
        fingers = sum(self.parts[name]["mult"] for name in COPIES + BIASES)
        return (found["copy"]["cgate"] * fingers + found["copy"]["cdrain"] * self.parts["ML2"]["mult"]) / self.bgr["copy_fingers"]

    def _top_capacitance(self, corner, found):
        """Top of branch B: the A1 input, the copy's drain and half of R1's own capacitance."""
        return found["a1_pair"]["cgate"] + found["copy"]["cdrain"] + _resistor_capacitance(self.parts["R1"], corner) / 2

    # ONE CORNER
    def _corner(self, corner, temp, silicon=False):
        found = self._measure(self._bias_points(corner, temp))
        own = self._measure(self._bias_points(corner, temp, silicon)) if silicon else found
        passes = self._measure(self._pass_points(corner, temp, silicon))
        passes_simulated = passes if not silicon else self._measure(self._pass_points(corner, temp))
        figures = {"scale": self.scale(corner, temp, silicon)}
        figures.update(self._loop(corner, temp, silicon, found, own["ea_pair"], passes, passes_simulated))
        figures["iq"] = self._quiescent(corner, temp, silicon)
        if not silicon:
            figures.update(self._noise(corner, temp, found))
            figures["headroom"] = self._headroom(corner, temp, found, passes)
            figures.update(self._others(corner, temp, found))
        return figures

    def _loop(self, corner, temp, silicon, found, pair, passes, passes_simulated):
        rz = _resistor(self.links["RZ"], corner, temp if silicon else None)
        cc = _mim(self.links["CC"], corner)
        gm1 = pair["gm"]
        cross = {}
        for (load, vin), device in passes.items():
            cout = COUT[0] if load == "full" else COUT[-1]
            cross[(load, vin)] = crossover(gm1, rz, self.beta, device["gm"], cout)
        low = {load: lowest(cross[(load, vin)] for vin in VIN) for load in ("none", "light")}
        high = greatest(cross[("full", vin)] for vin in VIN)
        high_vin = next(vin for vin in VIN if cross[("full", vin)] == high)
        second, sink = found["ea_second"], found["ea_sink"]
        gate = passes_simulated[("full", high_vin)]["cgate"] + second["cdrain"] + sink["cdrain"]
        # MP3's gate-drain overlap is seen again through the second-stage gain near the pole.
        overlap = OVERLAP[PFET] * self.links["MP3"]["W"] * self.links["MP3"]["mult"]
        miller = second["gm"] / (2 * math.pi * POLE_MARGIN * high * gate)
        node1 = (found["ea_load_out"]["cdrain"] + found["ea_cascode"]["cdrain"] + second["cgate"] + overlap * miller
                 + found["ea_clamp"]["cgate"]
                 + _resistor_capacitance(self.links["RZ"], corner) / 2)
        zero = 1 / (2 * math.pi * rz * cc)
        pole = 1 / (2 * math.pi * rz * node1)
        return {"rz": rz, "cc": cc, "gm1": gm1, "gm1_rz": gm1 * rz, "zero": zero, "pole": pole, "c1": node1,
                "crossover_noload": low["none"], "crossover_light": low["light"], "crossover_high": high,
                "zero_ratio": zero / lowest(low.values()), "zero_ratio_light": zero / low["light"],
                "zero_placed": zero_is_placed(zero, low.values()),
                "pole_ratio": pole / high, "gate_pole": second["gm"] / (2 * math.pi * gate), "c_gate": gate,
                "gm2": second["gm"], "gm_pass": {f"{load} {vin}": device["gm"] for (load, vin), device in passes.items()}}

    def _noise(self, corner, temp, found):
        vt = thermal_voltage(temp)
        current = self.bgr["current"] * self.scale(corner, temp)
        r1, r2 = _resistor(self.parts["R1"], corner), _resistor(self.parts["R2"], corner)
        r4, r5 = _resistor(self.tile["R4"], corner), _resistor(self.tile["R5"], corner)
        gain = 1 + r5 / r4
        emitter = vt / current
        k = (r2 + emitter) / r1

        def gate(point):
            return point["noise_low"] / point["gm"]

        a1 = math.sqrt(2) * gate(found["a1_pair"])
        a1_load = math.sqrt(2) * gate(found["a1_load"]) * found["a1_load"]["gm"] / found["a1_pair"]["gm"]
        ea = math.sqrt(2) * gate(found["ea_pair"])
        ea_load = math.sqrt(2) * gate(found["ea_load"]) * found["ea_load"]["gm"] / found["ea_pair"]["gm"]
        fault = math.sqrt(2) * gate(found["ea_fault"])
        fault_load = ea_load * found["ea_pair"]["gm"] / found["ea_fault"]["gm"]
        copy_noise = found["copy"]["noise_low"]
        sources = [
            ("A1 pair MA1 MA2", a1, "V", k * gain),
            ("A1 load ML1 ML2", a1_load, "V", k * gain),
            ("R1 thermal", thermal_noise(r1, temp), "V", k * gain),
            ("R2 thermal", thermal_noise(r2, temp), "V", gain),
            ("Q1 on Q4, branch A", found["stack_a"]["noise_low"], "V", k * gain),
            ("Q2 on Q5, branch B", found["stack_b"]["noise_low"], "V", k * gain),
            ("Q3", found["q3"]["noise_low"], "V", gain),
            ("copy MPR1 into R1 and Q2", copy_noise, "A", (r1 + emitter) * k * gain),
            ("copy MPR2 into R2 and Q3", copy_noise, "A", (r2 + emitter) * gain),
            ("copies MPQ1 MPQ4 MPQ5", math.sqrt(3) * copy_noise, "A", emitter * k * gain),
            ("EA pair MN1 MN2", ea, "V", gain),
            ("EA load MP1 MP2", ea_load, "V", gain),
            ("divider R4 R5 thermal", thermal_noise(r4 * r5 / (r4 + r5), temp), "V", gain),
        ]
        total = math.sqrt(sum((value * factor) ** 2 for _, value, _, factor in sources))
        faulted = math.sqrt(total ** 2 - (ea * gain) ** 2 - (ea_load * gain) ** 2
                            + (fault * gain) ** 2 + (fault_load * gain) ** 2)
        return {"noise_sources": sources, "noise": total, "noise_faulted": faulted,
                "noise_equation_1": equation_1(gain, r2 / r1, math.hypot(a1, a1_load), math.hypot(ea, ea_load)),
                "noise_amp_share": (ea * gain / total) ** 2}

    def _quiescent(self, corner, temp, silicon):
        s = self.scale(corner, temp, silicon)
        rtemp = temp if silicon else None
        vdd = CORNERS[corner][2]
        fingers = sum(self.parts[name]["mult"] for name in COPIES + BIASES)
        return {
            "bandgap copies": fingers * self.bgr["current"] / self.bgr["copy_fingers"] * s,
            "A1 tail": self.bgr["a1_tail"] * s,
            "start-up RSU": vdd / _resistor(self.parts["RSU"], corner, rtemp),
            "EA tail": self.amp["tail"] * s,
            "EA second stage": self.amp["second_stage"] * s,
            "EA clamp, at most": self.amp["clamp_leak"] * self.amp["tail"] / 2 * s,
            "divider R4 R5": self.ldo["vout"] / self.divider_resistance(corner, rtemp, temp),
        }

    def _headroom(self, corner, temp, found, passes):
        vin = VIN[0]
        floor = 4 * thermal_voltage(temp)

        def sat(point):
            return max(point["vdsat"], floor)

        top = found["stack_a"]["top"]
        source = top - found["a1_pair"]["vgs"]
        mirror_gate = vin - found["copy"]["vgs"]
        vref = self.vref_at(corner, temp)
        ea_source = vref - found["ea_pair"]["vgs"]
        drain = ea_source + found["ea_bias"]["vgs"] - found["ea_cascode"]["vgs"]
        return [
            ("bandgap branch, copy over two VEB", vin - top, sat(found["copy"])),
            ("A1 load diode over the pair", vin - found["a1_load"]["vgs"] - source, sat(found["a1_pair"])),
            ("A1 output, mirror gate over the pair", mirror_gate - source, sat(found["a1_pair"])),
            ("A1 tail under the pair", source, sat(found["a1_tail"])),
            ("VREF copy", vin - vref, sat(found["copy"])),
            ("EA tail under the pair", ea_source, sat(found["ea_tail"])),
            ("EA pair under the cascode", drain - ea_source, sat(found["ea_pair"])),
            ("EA cascode under the load diode", vin - found["ea_load"]["vgs"] - drain, sat(found["ea_cascode"])),
            ("EA cascode under node 1", vin - found["ea_second"]["vgs"] - drain, sat(found["ea_cascode"])),
            ("pass gate for 20 mA over the sink", vin - passes[("full", vin)]["vgs"], sat(found["ea_sink"])),
        ]

    def vref_at(self, corner, temp):
        found = self._measure(self._bias_points(corner, temp))
        ratio = _resistor(self.parts["R2"], corner) / _resistor(self.parts["R1"], corner)
        return found["q3"]["top"] + ratio * (found["stack_a"]["top"] - found["stack_b"]["top"])

    def _others(self, corner, temp, found):
        r1 = _resistor(self.parts["R1"], corner)
        emitter = thermal_voltage(temp) / (self.bgr["current"] * self.scale(corner, temp))
        gate = _mim(self.parts["CC"], corner) + self._gate_capacitance(found)
        unity = found["a1_pair"]["gm"] * found["copy"]["gm"] * r1 / (2 * math.pi * gate)
        pole = 1 / (2 * math.pi * (r1 + 2 * emitter) * self._top_capacitance(corner, found))
        vdd = CORNERS[corner][2]
        pull_up = vdd / _resistor(self.parts["RSU"], corner)
        sense = self.bgr["a1_bias"] * self.scale(corner, temp) * self.parts["MS1"]["mult"] / self.parts["MB"]["mult"]
        return {"vref": self.vref_at(corner, temp), "a1_unity": unity, "a1_pole": pole,
                "startup_margin": sense / pull_up,
                "startup_threshold": pull_up / sense * self.bgr["current"] * self.scale(corner, temp),
                "clamp_margin": found["ea_clamp"]["vgs"] - found["ea_second"]["vgs"]}

    # OPERATING-POINT WINDOWS
    def windows(self):
        """Where a bench's operating point must sit for the tile to be regulating, at any corner and sample.

        A wrong root rails the pass gate or node 1, or leaves VREF near 0.7 V, far outside these.
        """
        vrefs = [self.vref_at(*condition) for condition in CONDITIONS]
        vref = (min(vrefs) - WINDOW_MARGIN, max(vrefs) + WINDOW_MARGIN)
        passes, seconds = [], []
        for condition in CONDITIONS:
            passes += [point["vgs"] for point in self._measure(self._pass_points(*condition)).values()]
            seconds.append(self._measure(self._bias_points(*condition))["ea_second"]["vgs"])
        return {
            "window_vref_v": [round(value, 4) for value in vref],
            "window_vout_v": [round(value * self.gain, 4) for value in vref],
            "window_fb_error_v": FB_ERROR,
            "window_pass_vsg_v": [round(min(passes) - VSG_MARGIN, 4), round(max(passes) + VSG_MARGIN, 4)],
            "window_second_vsg_v": [round(min(seconds) - VSG_MARGIN, 4), round(max(seconds) + VSG_MARGIN, 4)],
        }

    # PAIR OFFSETS
    def _pairs(self):
        return {"a1": ("A1 pair MA1 MA2", self.parts["MA1"], NFET, self.bgr["a1_tail"]),
                "ea": ("EA pair MN1 MN2", self.links["MN1"], NFET, self.amp["tail"]),
                "ea_load": ("EA load MP1 MP2", self.links["MP1"], PFET, self.amp["tail"])}

    def offsets(self):
        """Each pair's gain from its input offset to VOUT, its 3-sigma limit at the input and its Pelgrom sigma."""
        found = self._measure(self._bias_points("tt", ROOM))
        emitter = thermal_voltage(ROOM) / self.bgr["current"]
        gains = {"a1": (self.r2 + emitter) / self.r1 * self.gain, "ea": self.gain,
                 "ea_load": self.gain * found["ea_load"]["gm"] / found["ea_pair"]["gm"]}
        share = MISMATCH_LINE / math.sqrt(len(MISMATCH_TERMS))
        results = {}
        for key, (label, row, model, _) in self._pairs().items():
            constant = vth_matching(model)
            results[key] = {"label": label, "model": model, "gain": gains[key], "share": share,
                            "limit": share / gains[key], "constant": constant,
                            "sigma": pelgrom(constant, row["W"], row["L"], row["mult"])}
        return results

    def ratio_mismatch(self):
        """3-sigma bound on R2/R1 from its share of the mismatch line, and the kit's 3-sigma estimate, as fractions.

        The heads of one segment share one random draw in the kit's model, so they add as one term. A segment of
        mult parallel devices averages mult independent draws."""
        across = self.r2 / self.r1 * self.delta_veb[ROOM]
        share = MISMATCH_LINE / math.sqrt(len(MISMATCH_TERMS))
        body_constant, head_constant = resistor_matching()
        row = self.parts["R1"]
        body, heads = _resistor_parts(row["W"], row["L"], "typ", "tt")
        parallel = row.get("mult", 1)
        segment = math.hypot(body * body_constant / math.sqrt(row["W"] * row["L"] * parallel),
                             heads * head_constant / math.sqrt(row["W"] * parallel)) / (body + heads)
        counts = (row["segments"], self.parts["R2"]["segments"])
        sigma = segment * math.sqrt(sum(1 / count for count in counts))
        return {"across": across, "share": share, "limit": share / (self.gain * across), "segment": segment,
                "kit": 3 * sigma}

    def pair_bench(self):
        """Bias of each pair in the offset bench: a fixed tail, drains held at the gates, the nfet body on VSS and
        the pfet well on the sources. The nfet source sits VCM - VGS above VSS, found by secant steps on VSB."""
        vcm = {"a1": round(self._measure(self._bias_points("tt", ROOM))["stack_a"]["top"], 4),
               "ea": round(self.vref, 4), "ea_load": PAIR_LOAD_GATE}
        bench = {}
        for key, (_, row, model, tail) in self._pairs().items():
            tried = {condition: [] for condition in CONDITIONS}
            vsb = dict.fromkeys(CONDITIONS, 0.0)
            for _ in range(4 if model == NFET else 1):
                found = self._measure({condition: mos_point(*condition, row, model, tail / 2, vsb=vsb[condition])
                                       for condition in CONDITIONS})
                for condition, point in found.items():
                    tried[condition].append((vsb[condition], point["vgs"]))
                    slope = 0.0
                    if len(tried[condition]) > 1:
                        (before, gate_before), (after, gate_after) = tried[condition][-2:]
                        slope = (gate_after - gate_before) / (after - before) if after != before else 0.0
                    last, gate = tried[condition][-1]
                    vsb[condition] = max((vcm[key] - gate + slope * last) / (1 + slope), 0.0)
            gates = [point["vgs"] for point in found.values()]
            saturation = max(max(point["vdsat"], 4 * thermal_voltage(temp)) for (_, temp), point in found.items())
            bench[key] = {"tail": tail, "vcm": vcm[key], "vds": round(saturation, 4),
                          "vgs": [round(min(gates) - PAIR_VGS_MARGIN, 4), round(max(gates) + PAIR_VGS_MARGIN, 4)]}
        return bench

    # SUMMARY
    def checks(self):
        both = list(self.corners.items()) + [((*condition, "silicon"), figures) for condition, figures in self.silicon.items()]
        zero = worst(dict(both), "zero_ratio")
        pole = min(both, key=lambda item: item[1]["pole_ratio"])
        noise = worst(self.corners, "noise")
        iq = max(both, key=lambda item: sum(item[1]["iq"].values()))
        room = min(((condition, name, has - needs) for condition, figures in self.corners.items()
                    for name, has, needs in figures["headroom"] if condition[0] == "ss"), key=lambda item: item[2])
        return [
            ("Rz Cc zero at most 0.7 of the lowest crossover", all(figures["zero_placed"] for _, figures in both),
             f"{zero[1]['zero_ratio']:.2f} at {_name(zero[0])}"),
            ("Rz C1 pole at least 3 times the highest crossover", pole[1]["pole_ratio"] >= POLE_MARGIN,
             f"{pole[1]['pole_ratio']:.2f} at {_name(pole[0])}"),
            ("output noise at 1 kHz at most 500 nV/rtHz", noise[1]["noise"] <= 500e-9,
             f"{noise[1]['noise'] * 1e9:.0f} nV/rtHz at {_name(noise[0])}"),
            ("quiescent current at most 300 uA", sum(iq[1]["iq"].values()) <= 300e-6,
             f"{sum(iq[1]['iq'].values()) * 1e6:.0f} uA at {_name(iq[0])}"),
            ("headroom at VIN 2.5 V, ss", room[2] >= 0, f"{room[2] * 1e3:.0f} mV least, {room[1]} at {_name(room[0])}"),
            ("clamp below 2 % of a pair side at the second-stage VSG", min(f["clamp_margin"] for f in self.corners.values()) >= 0,
             f"{min(f['clamp_margin'] for f in self.corners.values()) * 1e3:.0f} mV least margin"),
            ("start-up sense at least twice the pull-up", min(f["startup_margin"] for f in self.corners.values()) >= 2,
             f"{min(f['startup_margin'] for f in self.corners.values()):.1f} times least"),
        ]

    def devices(self):
        blocks = {}
        for block, table in (("bgr", self.parts), ("error_amp", self.links), ("ldo_1v8", self.tile)):
            blocks[block] = {}
            for name, row in table.items():
                for part in _segment_names(name, row):
                    blocks[block][part] = _device(name, row)
        return blocks

    def figures(self):
        typical = self.corners[("tt", ROOM)]
        noise = worst(self.corners, "noise")
        faulted = worst(self.corners, "noise_faulted")
        hot = self.silicon[("ff", 125)]
        zero = max(list(self.corners.values()) + list(self.silicon.values()), key=lambda item: item["zero_ratio"])
        pole = min(list(self.corners.values()) + list(self.silicon.values()), key=lambda item: item["pole_ratio"])
        values = {
            "m1": self.bgr["m1"], "m2": self.bgr["m2"], "branch_current_a": self.bgr["current"],
            "area_saving": area_saving(self.bgr["m1"], self.bgr["m2"]),
            "r1_ohm": self.r1, "r2_ohm": self.r2, "r2_over_r1": self.r2 / self.r1,
            "veb3_slope_v_per_k": self.veb3_slope, "delta_veb_slope_v_per_k": self.delta_slope,
            "vref_v": self.vref, "vout_v": self.ldo["vout"], "divider_gain": self.gain,
            "divider_current_a": self.ldo["divider"], "r4_ohm": self.r4, "r5_ohm": self.r5,
            "a1_cap_f": _mim(self.parts["CC"]), "rz_ohm": _resistor(self.links["RZ"], "tt"), "cc_f": _mim(self.links["CC"]),
            "gm1_s": typical["gm1"], "gm2_s": typical["gm2"], "c1_f": typical["c1"],
            "zero_hz": typical["zero"], "zero_ratio_worst": zero["zero_ratio"], "pole_ratio_worst": pole["pole_ratio"],
            "noise_tt_v": typical["noise"], "noise_worst_v": noise[1]["noise"], "noise_worst_corner": _name(noise[0]),
            "noise_faulted_worst_v": faulted[1]["noise_faulted"], "noise_amp_share_tt": typical["noise_amp_share"],
            "iq_tt_a": sum(typical["iq"].values()), "iq_ff_125_silicon_a": sum(hot["iq"].values()),
        }
        values.update(self.windows())
        values["offset_share_v"] = MISMATCH_LINE / math.sqrt(len(MISMATCH_TERMS))
        for key, offset in self.offsets().items():
            values.update({f"offset_gain_{key}": offset["gain"], f"offset_limit_{key}_mv": offset["limit"] * 1e3,
                           f"offset_sigma_{key}_mv": offset["sigma"] * 1e3})
        ratio = self.ratio_mismatch()
        values.update(ratio_limit_r2_r1_pct=ratio["limit"] * 100, ratio_kit_3sigma_r2_r1_pct=ratio["kit"] * 100)
        for key, bench in self.pair_bench().items():
            values.update({f"pair_{key}_tail_a": bench["tail"], f"pair_{key}_vcm_v": bench["vcm"],
                           f"window_pair_{key}_vgs_v": bench["vgs"], f"window_pair_{key}_vds_v": bench["vds"]})
        values["window_pair_current"] = PAIR_CURRENT_WINDOW
        return {name: _tidy(value) for name, value in values.items()}


def _name(condition):
    corner, temp, *view = condition
    return f"{corner} {temp} C" + (", silicon" if view else "")


def _tidy(value):
    return float(f"{value:.6g}") if isinstance(value, float) else value


def _segment_names(name, row):
    count = row.get("segments", 1)
    if count > 26:
        raise SizingError(f"{name}: {count} segments are more than the letters A to Z")
    return [name] if count == 1 else [name + chr(ord("A") + index) for index in range(count)]


def _device(name, row):
    if row.get("model") == PNP:
        return {"model": PNP, "m": row["m"]}
    if row.get("model") == MIM:
        return {"model": MIM, "W": row["W"], "L": row["L"], "MF": row["MF"]}
    if "model" not in row:
        return {"model": resistor_model(row["W"], name, row.get("family", "xhigh_po")), "W": row["W"], "L": row["L"],
                "mult": row.get("mult", 1)}
    return {"model": row["model"], "W": row["W"], "L": row["L"], "nf": 1, "mult": row["mult"]}


# REPORT
def _numeric(cell):
    try:
        float(cell)
    except ValueError:
        return False
    return True


def _table(title, header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    lines = ["", title]
    for index, row in enumerate([header] + rows):
        cells = [str(cell).rjust(width) if index and _numeric(cell) else str(cell).ljust(width)
                 for cell, width in zip(row, widths)]
        lines.append("  ".join(cells).rstrip())
        if index == 0:
            lines.append("  ".join("-" * width for width in widths))
    return lines


def _sizes(device):
    if device["model"] == PNP:
        return f"m={device['m']}"
    if device["model"] == MIM:
        return f"W={device['W']:g} L={device['L']:g} MF={device['MF']}"
    if "nf" not in device:
        return f"L={device['L']:g}" + (f" mult={device['mult']}" if device["mult"] > 1 else "")
    return f"W={device['W']:g} L={device['L']:g} mult={device['mult']}"


def _noise_rows(figures):
    rows = []
    for name, value, unit, factor in figures["noise_sources"]:
        own = f"{value * 1e9:.1f} nV" if unit == "V" else f"{value * 1e12:.2f} pA"
        gain = f"{factor:.2f}" if unit == "V" else f"{factor / 1e3:.1f} kohm"
        share = (value * factor / figures["noise"]) ** 2 * 100
        rows.append((name, own, gain, f"{value * factor * 1e9:.1f}", f"{share:.1f}"))
    rows.append(("total", "", "", f"{figures['noise'] * 1e9:.1f}", "100.0"))
    rows.append(("equation (1), A1 and EA inputs only", "", "", f"{figures['noise_equation_1'] * 1e9:.1f}", ""))
    rows.append(("EA pair at 1/8 of its area, total", "", "", f"{figures['noise_faulted'] * 1e9:.1f}", ""))
    return rows


def report(design):
    d, typical = design, design.corners[("tt", ROOM)]
    vt = thermal_voltage(ROOM)
    lines = ["ldo_1v8 sizing from the kit's ngspice operating points (sky130 combined models)"]

    lines += _table("STACKED LEVELS", ("case", "M1", "M2", "one-level M", "area saving"), [
        ("section II example", 100, 100, 10000, f"{area_saving(100, 100):g}"),
        ("this tile", d.bgr["m1"], d.bgr["m2"], d.bgr["m1"] * d.bgr["m2"], f"{area_saving(d.bgr['m1'], d.bgr['m2']):g}")])

    vrefs = [f["vref"] for f in d.corners.values()]
    lines += _table("BANDGAP CHOICES", ("quantity", "value", "from"), [
        ("M1, M2", f"{d.bgr['m1']}, {d.bgr['m2']}", "noise gain R2/R1 falls as 1/ln(M1 M2)"),
        ("branch current I", f"{d.bgr['current'] * 1e6:g} uA", "lower-level flicker and R1 noise fall with current"),
        ("R1 = VT ln(M1 M2)/I", f"{vt * d.ln / d.bgr['current'] / 1e3:.2f} kohm",
         f"drawn {d.r1 / 1e3:.2f} kohm, {d.parts['R1']['segments']} segments of L={d.parts['R1']['L']:g}"),
        ("VEB difference in ngspice / I", f"{d.delta_veb[ROOM] / d.bgr['current'] / 1e3:.2f} kohm", "stacks at tt 27 C"),
        ("VEB3 slope, -40 to 125 C", f"{d.veb3_slope * 1e3:.3f} mV/K", f"Q3 of {d.bgr['q3_units']} x unit at I, tt"),
        ("VEB difference slope", f"{d.delta_slope * 1e3:.3f} mV/K", f"k/q ln(M1 M2) = {BOLTZMANN / CHARGE * d.ln * 1e3:.3f} mV/K"),
        ("R2/R1 for a flat VREF", f"{d.r2_over_r1:.3f}",
         f"drawn {d.parts['R2']['segments']}/{d.parts['R1']['segments']} = {d.r2 / d.r1:.3f}, R2 {d.r2 / 1e3:.2f} kohm"),
        ("VREF, tt 27 C", f"{d.vref:.4f} V", f"{min(vrefs):.4f} to {max(vrefs):.4f} V over corners"),
        ("1 + R5/R4", f"{d.gain:.4f}", f"R4 {d.r4 / 1e3:.2f} kohm, R5 {d.r5 / 1e3:.2f} kohm"),
        ("A1 capacitor CC", f"{_mim(d.parts['CC']) * 1e12:.1f} pF",
         f"A1 loop pole over unity at least {min(f['a1_pole'] / f['a1_unity'] for f in d.corners.values()):.2f}"),
        ("start-up release", f"{typical['startup_threshold'] * 1e6:.2f} uA", "branch current where MS1 overrides RSU, tt 27 C")])

    for block, table in (("bgr", d.parts), ("error_amp", d.links), ("ldo_1v8", d.tile)):
        rows = []
        for name, row in table.items():
            parts, device = _segment_names(name, row), _device(name, row)
            label = parts[0] if len(parts) == 1 else f"{parts[0]} to {parts[-1]}"
            sizes = _sizes(device) if len(parts) == 1 else f"{len(parts)} in series, {_sizes(device)} each"
            rows.append((label, device["model"], sizes, row["reason"]))
        lines += _table(f"DEVICES OF {block.upper()}", ("instance", "model", "sizes", "reason"), rows)

    header = ("source", "density", "gain to VOUT", "at VOUT nV/rtHz", "power %")
    worst_corner, worst_figures = worst(d.corners, "noise")
    lines += _table("OUTPUT NOISE AT 1 kHz, tt 27 C", header, _noise_rows(typical))
    lines += _table(f"OUTPUT NOISE AT 1 kHz, WORST CORNER {_name(worst_corner)}", header, _noise_rows(worst_figures))
    lines += _table("NOISE AT EVERY CORNER (nV/rtHz)", ("corner", "total", "EA pair share %", "EA pair at 1/8 area"),
                    [(_name(condition), f"{f['noise'] * 1e9:.0f}", f"{f['noise_amp_share'] * 100:.1f}",
                      f"{f['noise_faulted'] * 1e9:.0f}") for condition, f in d.corners.items()])

    hot = d.silicon[("ff", 125)]
    lines += _table("QUIESCENT CURRENT, NO LOAD (uA)", ("branch", "tt 27 C 3.3 V", "ff 125 C 5.0 V, kit tc"),
                    [(name, f"{typical['iq'][name] * 1e6:.1f}", f"{hot['iq'][name] * 1e6:.1f}") for name in typical["iq"]]
                    + [("total", f"{sum(typical['iq'].values()) * 1e6:.1f}", f"{sum(hot['iq'].values()) * 1e6:.1f}")])

    cases = [("tt", ROOM, False), ("ff", 125, False), ("ff", 125, True), ("ss", -40, False), ("ss", -40, True)]
    rows = []
    for corner, temp, silicon in cases:
        f = (d.silicon if silicon else d.corners)[(corner, temp)]
        rows.append((_name((corner, temp, "silicon") if silicon else (corner, temp)), f"{f['rz'] / 1e6:.3f}",
                     f"{f['cc'] * 1e12:.1f}", f"{f['gm1'] * 1e6:.1f}", f"{f['zero'] / 1e3:.2f}",
                     f"{f['crossover_noload'] / 1e3:.2f}", f"{f['crossover_light'] / 1e3:.2f}",
                     f"{f['zero_ratio']:.2f}", f"{f['c1'] * 1e15:.1f}", f"{f['pole'] / 1e6:.2f}",
                     f"{f['crossover_high'] / 1e3:.0f}", f"{f['pole_ratio']:.2f}", f"{f['gate_pole'] / 1e6:.1f}"))
    lines += _table("LOOP WINDOW (lowest crossover at 2.2 uF, highest at 20 mA and 0.47 uF)",
                    ("case", "Rz Mohm", "Cc pF", "gm1 uS", "zero kHz", "fc none kHz", "fc 0.1 mA kHz", "zero/fc",
                     "C1 fF", "Rz C1 pole MHz", "fc 20 mA kHz", "pole/fc", "gate pole MHz"), rows)

    rooms = {temp: d.corners[("ss", temp)]["headroom"] for temp in (-40, 125)}
    lines += _table("HEADROOM AT VIN 2.5 V, ss (V)", ("path", "has, -40 C", "needs", "has, 125 C", "needs"),
                    [(name, f"{has:.3f}", f"{needs:.3f}", f"{rooms[125][index][1]:.3f}", f"{rooms[125][index][2]:.3f}")
                     for index, (name, has, needs) in enumerate(rooms[-40])])

    offsets = d.offsets()
    rows = []
    for key, offset in offsets.items():
        row = d._pairs()[key][1]
        rows.append((offset["label"], f"W={row['W']:g} L={row['L']:g} x{row['mult']}", f"{offset['gain']:.3f}",
                     f"{offset['limit'] * 1e3:.3f}", f"{offset['sigma'] * 1e3:.3f}", f"{3 * offset['sigma'] * 1e3:.3f}",
                     f"{3 * offset['sigma'] * offset['gain'] * 1e3:.2f}"))
    lines += _table("PAIR OFFSETS, tt 27 C (mV)", ("pair", "each side", "gain to VOUT", "3 sigma limit", "Pelgrom sigma",
                                                     "Pelgrom 3 sigma", "at VOUT"), rows)
    together = math.sqrt(sum((3 * offset["sigma"] * offset["gain"]) ** 2 for offset in offsets.values()))
    emitter = thermal_voltage(ROOM) / d.bgr["current"]
    constants = {offset["model"]: offset["constant"] for offset in offsets.values()}
    lines += [
        f"The {MISMATCH_LINE * 1e3:g} mV mismatch line at VOUT is shared in power by {len(MISMATCH_TERMS)} terms "
        f"({', '.join(MISMATCH_TERMS)}), {offsets['a1']['share'] * 1e3:.2f} mV each; a limit is that share over the gain.",
        f"Gains: A1 (R2 + VT/I)/R1 (1 + R5/R4) with VT/I = {emitter / 1e3:.2f} kohm of Q3, EA pair 1 + R5/R4, "
        f"EA load (1 + R5/R4) gm(MP1)/gm(MN1) = {d.gain:.4f} x {offsets['ea_load']['gain'] / d.gain:.4f}.",
        f"Pelgrom: sigma = sqrt(2) A/sqrt(W L units), with the kit's sw_mm_vth0 A = "
        f"{constants[NFET] * 1e3:g} mV um ({NFET}) and {constants[PFET] * 1e3:g} mV um ({PFET}).",
        f"The three pairs together give {together * 1e3:.2f} mV at VOUT, "
        f"{(together / MISMATCH_LINE) ** 2 * 100:.0f} % of the line's power."]

    ratio = d.ratio_mismatch()
    lines += _table("R2/R1 MISMATCH, tt 27 C (%)", ("quantity", "3 sigma", "from"), [
        ("bound from the budget", f"{ratio['limit'] * 100:.3f}",
         f"{ratio['share'] * 1e3:.2f} mV over (1 + R5/R4) R2/R1 dVEB = {d.gain * ratio['across'] * 1e3:.0f} mV"),
        ("kit estimate", f"{ratio['kit'] * 100:.3f}",
         f"one segment of mult={d.parts['R1'].get('mult', 1)} {ratio['segment'] * 100:.3f} % 1 sigma, "
         f"sqrt(1/{d.parts['R1']['segments']} + "
         f"1/{d.parts['R2']['segments']}) for the ratio")])
    if ratio["kit"] > ratio["limit"]:
        lines.append("The kit's estimate is above the bound, so the R2/R1 term misses its share of the mismatch line.")

    lines += _table("CHECKS", ("check", "result", "figure"),
                    [(name, "pass" if ok else "FAIL", figure) for name, ok, figure in d.checks()])
    return "\n".join(lines) + "\n"


def write(design, path=OUTPUT):
    body = {"generated": "by designs/ldo_1v8/sizing.py; rerun it to renew, do not edit",
            "devices": design.devices(), "figures": design.figures()}
    path.write_text(json.dumps(body, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size ldo_1v8 from kit operating points and write sizing.json.")
    parser.add_argument("--refresh", action="store_true", help="simulate every operating point again")
    args = parser.parse_args(argv)
    try:
        points = Points(refresh=args.refresh)
        design = Design(points=points)
    except SizingError as error:
        sys.exit(f"sizing: {error}")
    sys.stdout.write(report(design))
    write(design)
    points.save()


if __name__ == "__main__":
    main()
