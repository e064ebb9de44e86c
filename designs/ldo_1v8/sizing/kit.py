import math
import os
import pathlib
import re

# DEVICES
NFET, PFET, PNP, MIM = "nfet_g5v0d10v5", "pfet_g5v0d10v5", "pnp_05v5_W3p40L3p40", "cap_mim_m3_1"

# KIT
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
ROOM = 27
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
SHEET = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}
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


def pdk():
    """The kit's combined models, under $PDK_ROOT as everywhere else in the flow."""
    try:
        root = os.environ["PDK_ROOT"]
    except KeyError:
        raise SizingError("PDK_ROOT is not set; it must name the folder that holds sky130A") from None
    if not root:
        raise SizingError("PDK_ROOT is empty; it must name the folder that holds sky130A")
    return pathlib.Path(root) / "sky130A" / "libs.tech" / "combined"


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def on_grid(value):
    return round(round(value / GRID) * GRID, 3)


def vth_matching(model, path=None):
    """The kit's threshold matching constant of one device in V um: sigma(delvto) = constant/sqrt(W L mult)."""
    path = path or pdk() / "continuous" / "models_global.spice"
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
    path = path or pdk() / "continuous" / "models_global.spice"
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


# KIT PASSIVES
def resistor_model(width, name):
    if width not in RES_WIDTHS:
        raise SizingError(f"{name}: res_xhigh_po has no model {width} um wide (the kit has {', '.join(map(str, RES_WIDTHS))})")
    return "res_xhigh_po_" + f"{width:.2f}".replace(".", "p")


def _resistor_parts(width, length, passives, process):
    """Body and the two heads together, as the kit's combined models write them."""
    weff = width - 0.056 + 2 * POLY_CD[process] - 0.0672 * max(0.69 - width, 0.0)
    head = 188.2 / (weff + 1.41) * HEAD[passives]
    body = SHEET[passives] * (length - 0.0592) / weff
    return body, 2 * head


def _drift(tc1, tc2, temp):
    return 1 + tc1 * (temp - 25) + tc2 * (temp - 25) ** 2


def resistance(width, length, passives="typ", process="tt", temp=None):
    """As ngspice gives it (it drops the behavioural body's coefficients), or with the kit's temperature
    coefficients when temp is given."""
    body, heads = _resistor_parts(width, length, passives, process)
    if temp is None:
        return body + heads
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


def resistor_length(width, value, name, volts=0.0, substrate=0.0):
    """Body length for value ohms at tt; volts and substrate as body_factor takes them."""
    if value <= 0:
        raise SizingError(f"{name}: resistance must be positive, not {value}")
    unit, heads = _resistor_parts(width, 1.0, "typ", "tt")
    empty, _ = _resistor_parts(width, 0.0, "typ", "tt")
    length = (value - heads - empty) / (unit - empty)
    if volts or substrate:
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


# ROW VALUES
def _resistor(row, corner, temp=None):
    process, passives, _ = CORNERS[corner]
    value = resistance(row["W"], row["L"], passives, process, temp)
    return row.get("segments", 1) * value / row.get("mult", 1)


def _resistor_capacitance(row, corner):
    return row.get("segments", 1) * row.get("mult", 1) * resistor_capacitance(row["W"], row["L"], CORNERS[corner][1])


def _mim(row, corner="tt"):
    return mim_capacitance(row["W"], row["L"], row["MF"], CORNERS[corner][1])
