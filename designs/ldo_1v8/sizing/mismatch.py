import math

from .kit import (CONDITIONS, NFET, PFET, ROOM, _resistor_parts, resistor_matching, thermal_voltage,
                  vth_matching)
from .points import mos_point

# PAIR OFFSETS
MISMATCH_LINE = 15e-3              # mismatch line of the VOUT budget, 3 sigma at VOUT
MISMATCH_TERMS = ("A1 pair MA1 MA2", "A1 load ML1 ML2", "bandgap copies", "R2/R1", "EA pair MN1 MN2",
                  "EA load MP1 MP2", "divider R5/R4")
PAIR_LOAD_GATE = 2.0               # load pair gates in the offset bench, so its sources sit near 3.3 V
PAIR_VGS_MARGIN = 0.1              # offset bench VGS windows beyond their corners, V
PAIR_CURRENT_WINDOW = 0.02         # each side within this fraction of half the tail


def pelgrom(constant, w, l, units):
    """Sigma of the threshold difference of two sides of units devices each, W and L in um."""
    return math.sqrt(2) * constant / math.sqrt(w * l * units)


class Mismatch:
    """Pair offsets, the R2/R1 bound and the offset bench's bias; a part of Design."""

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
