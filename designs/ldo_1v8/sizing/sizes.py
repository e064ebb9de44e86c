import copy
import math

from .bandgap import COPIES
from .kit import (GRID, MIM, MIM_SIDE, NFET, PFET, PNP, ROOM, SizingError, mim_capacitance, resistor_length,
                  resistor_model, thermal_voltage)

COUNTS = ("m1", "m2", "q3_units", "copy_fingers", "r1_units")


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
                resistor_model(row.get("W"), f"{label} {name} W")
                _count(row.get("segments", 1), f"{label} {name} segments")
                _count(row.get("mult", 1), f"{label} {name} mult")
            elif row["model"] == MIM:
                for key in ("W", "L"):
                    _positive(row.get(key), f"{label} {name} {key}")
                    if row[key] > MIM_SIDE:
                        raise SizingError(f"{label} {name} {key} = {row[key]} um is above the {MIM_SIDE} um MIM unit")
    if bgr["m1"] * bgr["m2"] < 2:
        raise SizingError(f"bgr m1 and m2 give M1 M2 = {bgr['m1'] * bgr['m2']}, which puts no voltage across R1")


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


# INSTANCES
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
        return {"model": resistor_model(row["W"], name), "W": row["W"], "L": row["L"],
                "mult": row.get("mult", 1)}
    return {"model": row["model"], "W": row["W"], "L": row["L"], "nf": 1, "mult": row["mult"]}
