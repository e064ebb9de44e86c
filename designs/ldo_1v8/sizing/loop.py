import math

from .kit import OVERLAP, PFET, SizingError, _mim, _resistor, _resistor_capacitance, resistor_length
from .points import mos_point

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
POLE_MARGIN = 3.0                  # Rz C1 pole over the highest crossover, at least


def crossover(gm1, rz, beta, gm_pass, cout):
    return gm1 * rz * beta * gm_pass / (2 * math.pi * cout)


def zero_is_placed(zero, crossovers, margin=ZERO_MARGIN):
    return zero <= margin * lowest(crossovers)


def lowest(values):
    return min(values)


def greatest(values):
    return max(values)


class Loop:
    """The divider, the pass device and the Rz Cc loop window; a part of Design."""

    def _divider(self):
        ldo, tile = self.ldo, self.tile
        if not self.vref < ldo["vout"]:
            raise SizingError(f"ldo_1v8 vout {ldo['vout']} V must be above VREF {self.vref:.3f} V")
        # The body terms take the drop across each resistor and its r1 end below VSS: R4 runs VSS to FB, R5 FB to VSENSE.
        for name, volts, end in (("R4", self.vref, self.vref), ("R5", ldo["vout"] - self.vref, ldo["vout"])):
            tile[name]["L"] = resistor_length(tile[name]["W"], volts / ldo["divider"], f"ldo_1v8 {name}", volts, -end)
        self.r4, self.r5 = _resistor(tile["R4"], "tt"), _resistor(tile["R5"], "tt")
        self.gain = 1 + self.r5 / self.r4
        self.beta = 1 / self.gain

    def divider_resistance(self, corner, temp=None):
        """As simulated, or with the kit's coefficients at temp."""
        return sum(_resistor(self.tile[name], corner, temp) for name in ("R4", "R5"))

    def _pass_points(self, corner, temp, silicon=False):
        divider = self.ldo["vout"] / self.divider_resistance(corner, temp if silicon else None)
        return {(load, vin): mos_point(corner, temp, self.tile["MP"], PFET, current + divider, vds=vin - self.ldo["vout"])
                for load, current in LOADS.items() for vin in VIN}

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
