#!/usr/bin/env python3
import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))
from designs.ldo_1v8 import sizing  # noqa: E402

CELLS = ROOT / "build" / "xschem"
WORK = ROOT / "build" / "work" / "h3" / "noise_blocks"
LIMITS = ROOT / "signoff" / "ldo_1v8.limits.toml"
DEPENDS = ("designs/ldo_1v8/sizing", "designs/ldo_1v8/sizing.json", "designs/ldo_1v8/sizing_points.json",
           "designs/ldo_1v8/xschem/bgr.sch", "designs/ldo_1v8/xschem/error_amp.sch",
           "designs/ldo_1v8/xschem/ldo_1v8.sch", "designs/ldo_1v8/xschem/tb_reg.sch", "signoff/ldo_1v8.toml")

FREQUENCY = 1e3
VIN = 3.3
TEMP = 27
LOW, HIGH = 0.7, 1.3                   # simulated over sizing; a term outside needs a reason
CONSISTENCY = 0.01                     # device totals against onoise_spectrum, power
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
LOG_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|can't evaluate|failed!|no such vector|unknown subckt|"
                        r"simulation\(s\) aborted|timestep too small|out of range|too few parameters|"
                        r"singular matrix|iteration limit reached")
PRINTED = re.compile(r"^\s*([A-Za-z_][\w.()\[\]@]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
BODY_PREFIX = "body_"

# SIZING TERMS
# Instances are the schematic names without the leading X, lower case, so R1 covers R1A to R1H.
BGR_TERMS = {
    "A1 pair MA1 MA2": r"ma[12]",
    "A1 load ML1 ML2": r"ml[12]",
    "R1 thermal": r"r1[a-z]?",
    "R2 thermal": r"r2[a-z]?",
    "Q1 on Q4, branch A": r"q[14]",
    "Q2 on Q5, branch B": r"q[25]",
    "Q3": r"q3",
    "copy MPR1 into R1 and Q2": r"mpr1",
    "copy MPR2 into R2 and Q3": r"mpr2",
    "copies MPQ1 MPQ4 MPQ5": r"mpq[145]",
}
EA_TERMS = {
    "EA pair MN1 MN2": r"mn[12]",
    "EA load MP1 MP2": r"mp[12]",
}
OUTSIDE_BLOCKS = {"divider R4 R5 thermal"}

# TILE
REG_POINT = ("ff", -40.0, 5.0)          # reg's worst noise point on the schematic
REG_BODIES = {                         # res_xhigh_po of the tile, by instance
    "R1 and R2": r"r[12][a-z]",
    "start-up RSU": r"rsu[a-z]",
    "Rz": r"rz",
    "divider R4 R5": r"r[45]",
}
REG_ROWS = ("noise_1k", "noise_1k_stretch")
RES_FILES = {"typ": "nom", "high": "high", "low": "low"}   # kit's parameters_res_*.spice for each corner
REPRODUCED = 1e-3                      # copied reg deck against signoff's own run


class StudyError(RuntimeError):
    pass


# WINDOWS
def targets(design, folder):
    """Operating point, bias and gain figures of the sizing code at tt 27 C that the benches must reach."""
    found = design._measure(design._bias_points("tt", TEMP))
    typical = design.corners[("tt", TEMP)]
    vref = design.vref
    second = found["ea_second"]
    stage = second["gm"] / (second["gds"] + found["ea_sink"]["gds"])
    tail, ib2_node = pair_source(design, vref, folder)
    return {
        "vin": VIN, "gain": design.gain, "vref": vref,
        "top": found["stack_a"]["top"], "e4": found["stack_a"]["mid"], "e5": found["stack_b"]["mid"],
        "e2": found["stack_b"]["top"], "e3": found["q3"]["top"], "pg": VIN - found["copy"]["vgs"],
        "branch": design.bgr["current"], "r1": design.r1, "r2": design.r2,
        "ib1": design.amp["ib1"], "ib2": design.amp["ib2"],
        "ib1_node": found["ea_sink"]["vgs"],
        "ib2_node": ib2_node, "tail": tail, "d1": VIN - found["ea_load"]["vgs"], "n1": VIN - second["vgs"],
        "gate": VIN - 1.0, "c_gate": typical["c_gate"],
        "ea_supply": design.amp["tail"] + design.amp["second_stage"] + design.amp["ib1"] + design.amp["ib2"],
        "ea_gain": open_loop_gain(typical["gm1"], typical["rz"], typical["cc"], stage, FREQUENCY),
    }


def pair_source(design, vref, folder, steps=(0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)):
    """EA tail node and IB2 node with the pair's body effect, from the sizing code's own device deck.

    The sizing points hold the pair at VSB = 0, which puts the tail about 0.13 V too high at tt 27 C, so
    the pair and MN7 are run again over a VSB sweep and the source is found where VREF - VGS(VSB) = VSB.
    """
    links, amp = design.links, design.amp
    pairs = [sizing.mos_point("tt", TEMP, links["MN1"], sizing.NFET, amp["tail"] / 2, vds=0.4, vsb=step)
             for step in steps]
    biases = [sizing.mos_point("tt", TEMP, links["MN7"], sizing.NFET, amp["ib2"], vsb=step) for step in steps]
    found = sizing.simulate("tt", TEMP, pairs + biases, folder)
    if any(found[sizing._key(point)].get("unreachable") for point in pairs + biases):
        raise StudyError("a pair or MN7 point does not reach its current")
    return solve_source(vref, steps, [found[sizing._key(point)]["vgs"] for point in pairs],
                        [found[sizing._key(point)]["vgs"] for point in biases])


def solve_source(vref, steps, pair_vgs, bias_vgs):
    """Source voltage where VREF - VGS(VSB) = VSB, between the sweep steps, and the MN7 gate above it."""
    error = [vref - vgs - step for vgs, step in zip(pair_vgs, steps)]
    for index in range(len(steps) - 1):
        if error[index] >= 0 >= error[index + 1]:
            share = error[index] / (error[index] - error[index + 1])
            source = steps[index] + share * (steps[index + 1] - steps[index])
            bias = bias_vgs[index] + share * (bias_vgs[index + 1] - bias_vgs[index])
            return source, source + bias
    raise StudyError(f"no EA tail voltage between {steps[0]} and {steps[-1]} V solves VREF - VGS = VSB")


def open_loop_gain(gm1, rz, cc, stage, frequency):
    """FB to GATE of the Miller amplifier: gm1 into Rz in series with Cc, around a second stage of gain stage."""
    branch = rz + 1 / (2j * math.pi * frequency * cc)
    return gm1 * abs(branch) * stage / (1 + stage)


def windows(values):
    """(name, low, high) for every operating-point figure that each deck prints.

    Node voltages must lie within 25 to 30 mV and currents within 10 % of the sizing code's figures. The
    wrong roots that the res_xhigh_po body invites lie hundreds of millivolts away.
    """
    v = values

    def around(centre, width):
        return centre - width, centre + width

    bgr = [("vref", *around(v["vref"], 0.025)), ("topa", *around(v["top"], 0.025)), ("topb", *around(v["top"], 0.025)),
           ("top_difference", -0.005, 0.005), ("e2", *around(v["e2"], 0.025)), ("e3", *around(v["e3"], 0.025)),
           ("e4", *around(v["e4"], 0.025)), ("e5", *around(v["e5"], 0.025)), ("pg", *around(v["pg"], 0.03)),
           ("startup_x", -0.1, 0.2), ("branch_r1", 0.9 * v["branch"], 1.1 * v["branch"]),
           ("branch_r2", 0.9 * v["branch"], 1.1 * v["branch"]), ("ib1", 0.9 * v["ib1"], 1.1 * v["ib1"]),
           ("ib2", 0.9 * v["ib2"], 1.1 * v["ib2"])]
    ea = [("ea_offset", -0.005, 0.005), ("ea_gate", *around(v["gate"], 0.1)), ("ea_tail", *around(v["tail"], 0.025)),
          ("ea_d1", *around(v["d1"], 0.03)), ("ea_n1", *around(v["n1"], 0.03)),
          ("ib1_node", *around(v["ib1_node"], 0.03)), ("ib2_node", *around(v["ib2_node"], 0.03)),
          ("ea_supply", 0.9 * v["ea_supply"], 1.1 * v["ea_supply"]),
          ("ea_gain", 0.8 * v["ea_gain"], 1.2 * v["ea_gain"])]
    return {"bgr": bgr, "ea": ea}


def check_windows(figures, rows):
    """Every figure in rows must be present and inside its window; returns the failures as text."""
    failures = []
    for name, low, high in rows:
        if name not in figures:
            failures.append(f"{name} missing")
        elif not low <= figures[name] <= high:
            failures.append(f"{name} = {figures[name]:.6g} outside {low:.6g} to {high:.6g}")
    return failures


# DECKS
def ports(cell_text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", cell_text, re.M | re.I)
    if not match:
        raise StudyError(f"no .subckt {name} in the cell netlist")
    return match[1].split()


def connect(cell_text, name, nets):
    """Instance line of the cell with its ports tied by name; a port the bench does not know is an error."""
    pins = ports(cell_text, name)
    if unknown := [pin for pin in pins if pin.upper() not in nets]:
        raise StudyError(f"{name} has ports the bench does not know: {unknown}")
    return " ".join(nets[pin.upper()] for pin in pins)


def with_body_noise(cell_text, passives="typ", process="tt", only=None):
    """The cell with a noise generator across every res_xhigh_po, worth the thermal noise of its body.

    The kit writes the body as a voltage-dependent resistance, which ngspice evaluates as a behavioural
    source without noise. The generator is a plain resistor shorted by a 0 V source, whose current an F source
    copies across the whole kit resistor, so it carries no DC current. Across body and heads in series, a
    current of sqrt(4kT body)/total gives the body's own voltage noise, so the plain resistor is total^2/body.
    Body and heads are the kit's values at the resistor corner, as ngspice gives them (no temperature drift).
    With only, a pattern of instance names without the X, the other resistors keep no body noise.
    """
    lines, placed = [], 0
    for line in cell_text.splitlines():
        lines.append(line)
        if not re.match(r"^X\S+\s.*\bsky130_fd_pr__res_xhigh_po_", line, re.I):
            continue
        match = re.match(r"^X(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_(\d)p(\d+)\s.*\bL=([\d.]+)",
                         line, re.I)
        if not match:
            raise StudyError(f"unread res_xhigh_po line: {line}")
        if only and not re.fullmatch(only, match[1].lower()):
            continue
        if (count := re.search(r"\bmult=(\S+)", line, re.I)) and count[1] != "1":
            raise StudyError(f"X{match[1]}: body noise is written for mult=1 only, not {count[1]}")
        body, heads = sizing._resistor_parts(float(f"{match[4]}.{match[5]}"), float(match[6]), passives, process)
        tag = f"{BODY_PREFIX}{match[1].lower()}"
        lines += [f"R{tag} n{tag} 0 {(body + heads) ** 2 / body:.6g}", f"V{tag} n{tag} 0 dc 0",
                  f"F{tag} {match[2]} {match[3]} V{tag} 1"]
        placed += 1
    if not placed:
        raise StudyError(f"no res_xhigh_po {'matches ' + only if only else 'in the cell'}")
    return "\n".join(lines) + "\n"


def bgr_deck(values, cell, kit):
    v = values
    cell_text = pathlib.Path(cell).read_text()
    nets = {"VIN": "vin", "VSS": "0", "VREF": "vref", "IB1": "ib1", "IB2": "ib2", "A1OUT": "pg", "PG": "pg"}
    inside = {name: f"xbgr.{name}" for name in ("topa", "topb", "e2", "e3", "e4", "e5", "x")}
    kit_line = [f".lib {kit} tt"] if kit else []
    prints = {
        "vref": "v(vref)", "topa": f"v({inside['topa']})", "topb": f"v({inside['topb']})",
        "top_difference": f"v({inside['topa']}) - v({inside['topb']})",
        "e2": f"v({inside['e2']})", "e3": f"v({inside['e3']})", "e4": f"v({inside['e4']})", "e5": f"v({inside['e5']})",
        "pg": "v(pg)", "startup_x": f"v({inside['x']})",
        "branch_r1": f"(v({inside['topb']}) - v({inside['e2']})) / {v['r1']:.6g}",
        "branch_r2": f"(v(vref) - v({inside['e3']})) / {v['r2']:.6g}",
        "ib1": "i(vib1)", "ib2": "i(vib2)",
    }
    return "\n".join([
        f"* bgr noise at VREF, tt {TEMP} C, VIN {v['vin']} V",
        *kit_line,
        f".include {cell}",
        f".temp {TEMP}",
        ".options itl1=1000",
        f".nodeset v(vref)={v['vref']:.4f} v(pg)={v['pg']:.4f} v({inside['topa']})={v['top']:.4f} "
        f"v({inside['topb']})={v['top']:.4f} v({inside['e2']})={v['e2']:.4f} v({inside['e3']})={v['e3']:.4f} "
        f"v({inside['e4']})={v['e4']:.4f} v({inside['e5']})={v['e5']:.4f} v({inside['x']})=0",
        f"VVIN vin 0 dc {v['vin']} ac 1",
        f"XBGR {connect(cell_text, 'bgr', nets)} bgr",
        "* error-amplifier diodes that IB1 and IB2 feed in the tile",
        f"VIB1 ib1 0 dc {v['ib1_node']:.4f}",
        f"VIB2 ib2 0 dc {v['ib2_node']:.4f}",
        *control(prints, "v(vref) vvin"),
    ])


def ea_deck(values, cell, kit):
    v = values
    cell_text = pathlib.Path(cell).read_text()
    nets = {"VIN": "vin", "VSS": "0", "REF": "ref", "FB": "fb", "IB1": "ib1", "IB2": "ib2", "GATE": "gate"}
    kit_line = [f".lib {kit} tt"] if kit else []
    prints = {
        "ea_offset": "v(fb) - v(ref)", "ea_gate": "v(gate)", "ea_tail": "v(xea.tail)", "ea_d1": "v(xea.d1)",
        "ea_n1": "v(xea.n1)", "ib1_node": "v(ib1)", "ib2_node": "v(ib2)", "ea_supply": "-i(vvin)",
    }
    return "\n".join([
        f"* error_amp noise referred to FB, tt {TEMP} C, VIN {v['vin']} V",
        *kit_line,
        f".include {cell}",
        f".temp {TEMP}",
        ".options itl1=1000",
        f".nodeset v(fb)={v['vref']:.4f} v(gate)={v['gate']:.4f} v(xea.tail)={v['tail']:.4f} "
        f"v(xea.d1)={v['d1']:.4f} v(xea.n1)={v['n1']:.4f} v(xea.nz)={v['n1']:.4f} v(ib1)={v['ib1_node']:.4f} "
        f"v(ib2)={v['ib2_node']:.4f}",
        f"VVIN vin 0 dc {v['vin']}",
        f"VREF ref 0 dc {v['vref']:.6g}",
        f"IIB1 vin ib1 dc {v['ib1']:.6g}",
        f"IIB2 vin ib2 dc {v['ib2']:.6g}",
        f"XEA {connect(cell_text, 'error_amp', nets)} error_amp",
        f"CGATE gate 0 {v['c_gate']:.4g}",
        "* DC FEEDBACK",
        "* GATE above its target pulls FB down; the 1000 s low-pass leaves the loop open at 1 kHz.",
        f"BFB fbset 0 V = {v['vref']:.6g} + 0.1 * ({v['gate']:.4f} - v(gate))",
        "RFB fbset fbslow 1k",
        "CFB fbslow 0 1",
        "VFB fb fbslow dc 0 ac 1",
        *control(prints, "v(gate) vfb", gain=True),
    ])


def control(prints, analysis, gain=False):
    lines = [".control", "set num_threads=1", "op"]
    lines += [f"let op_{name} = {expression}" for name, expression in prints.items()]
    lines.append("print " + " ".join(f"op_{name}" for name in prints))
    # The trailing 1 (points per summary) makes ngspice keep one onoise vector for every noise generator.
    lines += [f"noise {analysis} lin 1 {FREQUENCY:g} {FREQUENCY:g} 1", "setplot noise1", "print all"]
    if gain:
        lines += ["let op_ea_gain = onoise_spectrum / inoise_spectrum", "print op_ea_gain"]
    lines += [".endc", ".end", ""]
    return lines


# RUNS
def run(folder, name, text, timeout=600):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise StudyError(f"ngspice is not on this machine: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise StudyError(f"{name}: ngspice did not finish in {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise StudyError(f"{name}: ngspice returned {done.returncode}, see {folder / (name + '.log')}")
    return log


# LOG PARSING
def printed(log, names=None):
    """Every 'name = value' line of the log, as {name: value}; errors, garbled or doubled figures are refused.

    Without names, the op_, onoise and inoise figures and the frequency are kept; with names, those only.
    """
    if errors := [line.strip() for line in log.splitlines() if LOG_ERRORS.search(line)]:
        raise StudyError(f"ngspice reported: {errors[:3]}")
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        name, value = match[1].lower(), match[2]
        if names is not None and name not in names:
            continue
        if names is None and not (name.startswith(("op_", "onoise", "inoise")) or name == "frequency"):
            continue
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise StudyError(f"garbled figure: {line.strip()}")
        if name in found:
            raise StudyError(f"printed twice: {name}")
        found[name] = float(value)
    return found


def operating_point(found):
    return {name[3:]: value for name, value in found.items() if name.startswith("op_")}


def device_totals(found):
    """Noise density of each generator's device, from the onoise vectors of the noise1 plot.

    ngspice writes a device's total as onoise_<device> (onoise.<device> for BSIM4) and each of its
    generators as that name with a suffix, so a vector whose name extends another one's is dropped.
    """
    names = [name for name in found if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name != other and name.startswith(other) and name[len(other)] in "._" for other in names):
            continue
        totals[name[len("onoise") + 1:]] = found[name]
    return totals


def instance(device, top):
    """Schematic instance of a device path such as m.xbgr.xma1.msky130_fd_pr__nfet_g5v0d10v5, without its X.

    A device of the bench itself has no dots in its name.
    """
    parts = device.split(".")
    if len(parts) == 1:
        return f"bench {device}"
    if len(parts) < 3 or parts[1] != top:
        raise StudyError(f"device {device} is not inside {top}")
    name = parts[2]
    if name[1:].startswith(BODY_PREFIX):
        return name[1 + len(BODY_PREFIX):]
    if not name.startswith("x"):
        raise StudyError(f"device {device} is not under a schematic instance")
    return name[1:]


def group(found, top, terms, scale=1.0):
    """Densities of the terms and of every other instance, each times scale, from one noise run.

    Device totals must add up, as powers, to onoise_spectrum, and every term must hold a device.
    """
    totals = device_totals(found)
    if "onoise_spectrum" not in found:
        raise StudyError("no onoise_spectrum in the log")
    if not totals:
        raise StudyError("no device noise in the log; the noise line needs its points-per-summary figure")
    power = sum(value ** 2 for value in totals.values())
    spectrum = found["onoise_spectrum"] ** 2
    if abs(power / spectrum - 1) > CONSISTENCY:
        raise StudyError(f"device noise adds to {math.sqrt(power):.4g}, onoise_spectrum is {math.sqrt(spectrum):.4g}")
    powers, others = {term: 0.0 for term in terms}, {}
    held = {term: 0 for term in terms}
    for device, value in totals.items():
        name = instance(device, top)
        matched = [term for term, pattern in terms.items() if re.fullmatch(pattern, name)]
        if len(matched) > 1:
            raise StudyError(f"{name} falls in more than one term: {matched}")
        if matched:
            powers[matched[0]] += value ** 2
            held[matched[0]] += 1
        else:
            others[name] = others.get(name, 0.0) + value ** 2
    if empty := [term for term, count in held.items() if not count]:
        raise StudyError(f"no device noise found for {empty}")
    return ({term: math.sqrt(value) * scale for term, value in powers.items()},
            {name: math.sqrt(value) * scale for name, value in others.items()})


# COMPARISON
def sizing_terms(design):
    """The sizing code's noise terms at VOUT, tt 27 C, in V/rtHz."""
    return {name: value * factor for name, value, _, factor in design.corners[("tt", TEMP)]["noise_sources"]}


def cover(terms):
    """Every sizing term must be simulated by exactly one block, or be named as outside both."""
    known = set(BGR_TERMS) | set(EA_TERMS) | OUTSIDE_BLOCKS
    missing = sorted(set(terms) - known)
    stale = sorted(known - set(terms))
    if missing or stale:
        raise StudyError(f"sizing terms without a block: {missing}; grouped terms the sizing code lacks: {stale}")


def outside(ratio, low=LOW, high=HIGH):
    return not low <= ratio <= high


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


def format_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(),
             "  ".join("-" * width for width in widths)]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines


def nano(value):
    return f"{value * 1e9:.1f}"


def comparison(terms, plain, body):
    """Rows of term, sizing, simulated, ratio, simulated with body noise, ratio, flag; all at VOUT."""
    rows = []
    for term, expected in terms.items():
        if term in OUTSIDE_BLOCKS:
            rows.append((term, nano(expected), "not in the blocks", "", "", "", ""))
            continue
        ratio, ratio_body = plain[term] / expected, body[term] / expected
        flag = "outside" if outside(ratio) else ""
        rows.append((term, nano(expected), nano(plain[term]), f"{ratio:.2f}", nano(body[term]), f"{ratio_body:.2f}",
                     flag))
    return rows


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout


def generators(found, device):
    """Densities of one device's own generators, {suffix: value}, such as 1overf, ic and ib of a BJT."""
    parts = {}
    for name, value in found.items():
        for stem in (f"onoise_{device}", f"onoise.{device}"):
            if name.startswith(stem) and len(name) > len(stem) and name[len(stem)] in "._":
                parts[name[len(stem) + 1:]] = value
    return parts


def measure(log, name, top, terms, rows, scale):
    """Operating point, printed figures and grouped noise of one run; scale takes the operating point."""
    found = printed(log)
    point = operating_point(found)
    if failures := check_windows(point, rows):
        raise StudyError(f"{name}: operating point outside its windows: {'; '.join(failures)}")
    return {"point": point, "found": found, "groups": group(found, top, terms, scale(point))}


def simulate(values, folder):
    """Both blocks as drawn and with the res_xhigh_po body noise, grouped; {variant: (bgr, ea)}."""
    limits = windows(values)
    cells = {"plain": (CELLS / "bgr.spice", CELLS / "error_amp.spice")}
    for cell in cells["plain"]:
        if not cell.exists():
            raise StudyError(f"{cell} is missing; run make first")
    noisy = folder / "cells"
    noisy.mkdir(parents=True, exist_ok=True)
    cells["body"] = (noisy / "bgr.spice", noisy / "error_amp.spice")
    for source, target in zip(cells["plain"], cells["body"]):
        target.write_text(with_body_noise(source.read_text()))
    gain = values["gain"]
    kit = sizing.pdk() / "sky130.lib.spice"
    runs = {}
    for variant, (bgr_cell, ea_cell) in cells.items():
        bgr_log = run(folder / f"bgr_{variant}", "bgr", bgr_deck(values, bgr_cell, kit))
        ea_log = run(folder / f"ea_{variant}", "ea", ea_deck(values, ea_cell, kit))
        runs[variant] = (measure(bgr_log, "bgr", "xbgr", BGR_TERMS, limits["bgr"], lambda point: gain),
                         measure(ea_log, "ea", "xea", EA_TERMS, limits["ea"], lambda point: gain / point["ea_gain"]))
    return limits, runs


# TILE
def point_of(name):
    """(corner, temp, vin) of a reg run folder such as ff_temp_-40_vdd_5.0, or None."""
    match = re.fullmatch(r"([a-z]+)_temp_(-?[\d.]+)_vdd_([\d.]+)", name)
    return (match[1], float(match[2]), float(match[3])) if match else None


def reg_points():
    return [(corner, float(temp), float(vin)) for corner in sizing.CORNERS for temp in sizing.TEMPERATURES
            for vin in sizing.VIN]


def signoff_reg(folder, timeout=3600):
    """signoff's own reg runs at every corner point, nominal sample only; {point: folder of its deck}."""
    out = folder / "reg_signoff"
    command = ["signoff", "sim", "signoff/ldo_1v8.toml", "reg", "--schematic", "--samples", "0", "-j", "2",
               "--out", str(out)]
    # A folder left by an earlier run would hold points under other names.
    shutil.rmtree(out, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise StudyError(f"signoff is not on this machine: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise StudyError(f"signoff sim reg did not finish in {timeout} s") from error
    (folder / "reg_signoff.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"signoff sim reg returned {done.returncode}, see {folder / 'reg_signoff.log'}")
    return point_decks(out / "spec" / "reg")


def point_decks(runs):
    """The deck folder of every corner point under runs; a point missing, doubled or unknown is refused."""
    expected = reg_points()
    decks = {}
    for path in sorted(pathlib.Path(runs).glob("*_temp_*_vdd_*")):
        if "_sample_" in path.name:
            continue
        point = point_of(path.name)
        if point not in expected:
            raise StudyError(f"reg ran at a point the study does not know: {path.name}")
        if point in decks:
            raise StudyError(f"reg ran twice at {path.name}")
        for file in ("run.sp", "cells.spice", "run.log"):
            if not (path / file).is_file():
                raise StudyError(f"signoff sim reg left no {file} in {path.name}")
        decks[point] = path
    if missing := [point for point in expected if point not in decks]:
        raise StudyError(f"reg left no run at {missing}")
    return {point: decks[point] for point in expected}


def reg_figures(log):
    """regulating and noise_1k_nv of one reg run; a run that is not regulating is refused."""
    found = printed(log, names=("regulating", "noise_1k_nv"))
    if missing := [name for name in ("regulating", "noise_1k_nv") if name not in found]:
        raise StudyError(f"reg printed no {', '.join(missing)}")
    if found["regulating"] != 1:
        raise StudyError(f"reg is not regulating (regulating = {found['regulating']:g}); a wrong root gives no figure")
    return found


def tile_variants(cells, passives, process, groups=False):
    """The tile as drawn and with every body generator; with groups, also each group's generators alone."""
    variants = {"as drawn": cells, "every body": with_body_noise(cells, passives, process)}
    if groups:
        for name, pattern in REG_BODIES.items():
            variants[f"{name} body only"] = with_body_noise(cells, passives, process, only=pattern)
    return variants


def tile(folder, decks, grouped=REG_POINT):
    """signoff's reg decks run again on the tile with the body generators; {point: {variant: noise_1k_nv}}.

    The copy as drawn must give signoff's own figure, so that the generators are the only change.
    """
    results = {}
    for point, deck_folder in decks.items():
        corner = point[0]
        process, passives, _ = sizing.CORNERS[corner]
        deck = (deck_folder / "run.sp").read_text()
        if f"parameters_res_{RES_FILES[passives]}.spice" not in deck:
            raise StudyError(f"{deck_folder.name}: the reg deck is not at res {passives}, the resistor corner of {corner}")
        expected = reg_figures((deck_folder / "run.log").read_text())["noise_1k_nv"]
        variants = tile_variants((deck_folder / "cells.spice").read_text(), passives, process, point == grouped)
        results[point] = {"signoff": expected}
        for index, (variant, cells) in enumerate(variants.items()):
            target = folder / "reg_runs" / deck_folder.name / str(index)
            target.mkdir(parents=True, exist_ok=True)
            (target / "cells.spice").write_text(cells)
            results[point][variant] = reg_figures(run(target, "run", deck))["noise_1k_nv"]
        if abs(results[point]["as drawn"] / expected - 1) > REPRODUCED:
            raise StudyError(f"{deck_folder.name}: the copied reg deck gives {results[point]['as drawn']:.4g} "
                             f"nV/rtHz, signoff gave {expected:.4g}")
    return results


def noise_limits(path=LIMITS):
    """The max of each noise row of the locked specification, {row: nV/rtHz}."""
    try:
        specs = tomllib.loads(pathlib.Path(path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read the noise rows of {path}: {error}") from error
    found = {spec.get("name"): spec.get("max") for spec in specs}
    if missing := [row for row in REG_ROWS if not isinstance(found.get(row), (int, float))]:
        raise StudyError(f"{path} has no max for {', '.join(missing)}")
    return {row: float(found[row]) for row in REG_ROWS}


def added(total, base):
    """Root-sum-square share of total that base leaves out; a total below its base is refused."""
    if total < base:
        raise StudyError(f"{total:.4g} with the body noise is below {base:.4g} without it")
    return math.sqrt(total ** 2 - base ** 2)


def verdict(value, limit):
    return "met" if value <= limit else "missed"


def worst_point(results, variant):
    """The point of greatest noise in one variant; equal figures keep the first point."""
    worst = None
    for point, figures in results.items():
        if worst is None or figures[variant] > results[worst][variant]:
            worst = point
    if worst is None:
        raise StudyError("no reg results")
    return worst


def tile_report(results, limits, predicted, grouped=REG_POINT):
    def name(point):
        return f"{point[0]} {point[1]:g} C {point[2]:.1f} V"

    out = ["", "TILE, reg ON THE SCHEMATIC, WORST LOAD, nV/rtHz AT VOUT, regulating = 1 in every run",
           "# signoff sim reg --schematic --samples 0 at every corner point, then its deck again as drawn and with "
           "the body generators at the point's resistor corner"]
    rows = [(name(point), f"{figures['signoff']:.1f}", f"{figures['every body']:.1f}",
             f"{added(figures['every body'], figures['as drawn']):.1f}") for point, figures in results.items()]
    out += format_table(("point", "as drawn", "every body", "added"), rows)

    figures = results[grouped]
    out += ["", f"BODY GENERATORS BY GROUP AT {name(grouped).upper()}"]
    rows = [(variant, f"{value:.1f}", f"{added(value, figures['as drawn']):.1f}" if variant != "as drawn" else "")
            for variant, value in figures.items() if variant != "signoff"]
    out += format_table(("variant", "noise_1k_nv", "added"), rows)
    out += [f"sizing code at {name(grouped)}, R1 and R2 with their bodies: {predicted * 1e9:.1f}"]

    out += ["", "NOISE ROWS AGAINST THE WORST POINT"]
    drawn, body = worst_point(results, "as drawn"), worst_point(results, "every body")
    rows = [(row, f"{limit:g}", f"{verdict(results[drawn]['as drawn'], limit)}, {results[drawn]['as drawn']:.1f} "
             f"at {name(drawn)}", f"{verdict(results[body]['every body'], limit)}, {results[body]['every body']:.1f} "
             f"at {name(body)}") for row, limit in limits.items()]
    out += format_table(("row", "max", "as drawn", "every body"), rows)
    return out


def report(terms, values, limits, runs, listed, head, changed, tile_lines=()):
    gain = values["gain"]
    bgr, ea = runs["plain"]
    bgr_body, ea_body = runs["body"]
    plain = {**bgr["groups"][0], **ea["groups"][0]}
    body = {**bgr_body["groups"][0], **ea_body["groups"][0]}
    out = [f"# made by designs/ldo_1v8/studies/noise_blocks.py on commit {head}, tt {TEMP} C, VIN {VIN} V, "
           f"{FREQUENCY / 1e3:g} kHz",
           "# files it depends on that differ from that commit: " + (", ".join(changed) if changed else "none"),
           f"# divider gain 1 + R5/R4 = {gain:.4f} from the sizing code; densities are at VOUT in nV/rtHz",
           "# 'with body' adds the res_xhigh_po body thermal noise, which ngspice leaves out, as bench generators"]

    out += ["", "OPERATING POINTS, proved = 1 in both decks (the script stops on any figure outside its window)"]
    out += format_table(("deck", "figure", "value", "window"), [
        (deck, name, f"{result['point'][name]:.5g}", f"{low:.5g} to {high:.5g}")
        for deck, result in (("bgr", bgr), ("ea", ea)) for name, low, high in limits[deck]])

    out += ["", f"SIZING TERMS AT VOUT, FLAGGED WHERE SIMULATED OVER SIZING IS OUTSIDE {LOW} TO {HIGH}"]
    out += format_table(("term", "sizing", "simulated", "ratio", "with body", "ratio", ""),
                        comparison(terms, plain, body))

    out += ["", "OTHER DEVICES AT VOUT, 1 nV/rtHz OR MORE"]
    rows = []
    for block, result, noisy in (("bgr", bgr, bgr_body), ("error_amp", ea, ea_body)):
        others, others_body = result["groups"][1], noisy["groups"][1]
        for name in sorted(set(others) | set(others_body), key=lambda item: -others_body.get(item, 0.0)):
            if max(others.get(name, 0.0), others_body.get(name, 0.0)) >= 1e-9:
                rows.append((f"{block} {name.upper()}", nano(others.get(name, 0.0)), nano(others_body.get(name, 0.0))))
    out += format_table(("instance", "simulated", "with body"), rows)

    out += ["", "PNP GENERATORS AT VOUT, bgr as drawn"]
    rows = []
    for name in ("q1", "q4", "q2", "q5", "q3"):
        parts = generators(bgr["found"], f"q.xbgr.x{name}.qsky130_fd_pr__pnp_05v5_w3p40l3p40")
        if not {"1overf", "ic", "ib", "rb"} <= set(parts):
            raise StudyError(f"{name}: generators missing from the noise run")
        rows.append((name.upper(), nano(gain * parts["1overf"]), nano(gain * rss([parts["ic"], parts["ib"]])),
                     nano(gain * parts["rb"])))
    out += format_table(("instance", "flicker", "shot, ic and ib", "rb thermal"), rows)

    divider = terms["divider R4 R5 thermal"]
    sizing_vref = rss([terms[term] for term in BGR_TERMS]) / gain
    sizing_input = rss([terms[term] for term in EA_TERMS]) / gain
    sizing_blocks = gain * rss([sizing_vref, sizing_input])
    rows = []
    for figure, expected, pick in (
            ("VREF", sizing_vref, lambda b, e: b["found"]["onoise_spectrum"]),
            ("error_amp input at FB", sizing_input, lambda b, e: e["found"]["inoise_spectrum"]),
            ("VOUT from both blocks", sizing_blocks,
             lambda b, e: gain * rss([b["found"]["onoise_spectrum"], e["found"]["inoise_spectrum"]])),
            ("VOUT with the divider term", rss(terms.values()),
             lambda b, e: rss([gain * rss([b["found"]["onoise_spectrum"], e["found"]["inoise_spectrum"]]), divider]))):
        simulated, simulated_body = pick(bgr, ea), pick(bgr_body, ea_body)
        rows.append((figure, nano(expected), nano(simulated), f"{simulated / expected:.2f}", nano(simulated_body),
                     f"{simulated_body / expected:.2f}"))
    rows.append(("sizing.json noise_tt_v", nano(listed), "", "", "", ""))
    out += ["", "TOTALS IN nV/rtHz, VREF AND FB AT THEIR OWN NODES"]
    out += format_table(("figure", "sizing", "simulated", "ratio", "with body", "ratio"), rows)

    out += ["", f"error_amp gain FB to GATE at 1 kHz: {ea['point']['ea_gain']:.1f} simulated, {values['ea_gain']:.1f} "
                "by hand from the sizing code's gm1, Rz, Cc and second-stage gain"]
    out += list(tile_lines)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise of bgr and error_amp at 1 kHz against the sizing code's terms.")
    parser.add_argument("--out", type=pathlib.Path, default=WORK, help="run folder")
    args = parser.parse_args(argv)
    try:
        head = git("rev-parse", "--short", "HEAD").strip()
        changed = [line[3:] for line in git("status", "--porcelain", "--", *DEPENDS).splitlines()]
        design = sizing.Design()
        terms = sizing_terms(design)
        cover(terms)
        values = targets(design, args.out / "pair_source")
        limits, runs = simulate(values, args.out)
        listed = json.loads((HERE.parent / "sizing.json").read_text())["figures"]["noise_tt_v"]
        results = tile(args.out, signoff_reg(args.out))
        tile_lines = tile_report(results, noise_limits(), design.corners[(REG_POINT[0], round(REG_POINT[1]))]["noise"])
        text = report(terms, values, limits, runs, listed, head, changed, tile_lines)
    except (StudyError, sizing.SizingError) as error:
        sys.exit(f"noise_blocks: {error}")
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
