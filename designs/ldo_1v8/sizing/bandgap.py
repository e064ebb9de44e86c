import math

from .kit import (CONDITIONS, CORNERS, MIM, NFET, PFET, PNP, ROOM, TEMPERATURES, SizingError, _mim, _resistor,
                  _resistor_capacitance, mim_capacitance, thermal_voltage)

COPIES = ("MPQ1", "MPQ4", "MPR1", "MPQ5", "MPR2")   # one full branch current each
BIASES = ("MPB", "MPIB1", "MPIB2")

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


def area_saving(m1, m2):
    """Unit devices of one level of M1 M2 units over two stacked levels of M1 and M2 units."""
    for value, name in ((m1, "M1"), (m2, "M2")):
        if not value >= 1:
            raise SizingError(f"{name} must be at least 1, not {value}")
    return m1 * m2 / (m1 + m2)


class Bandgap:
    """VREF, the A1 capacitor and the start-up of the bandgap; a part of Design."""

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
