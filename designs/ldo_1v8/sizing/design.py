import math

from .bandgap import BGR, Bandgap, area_saving
from .error_amp import ERROR_AMP, fault_row
from .kit import CONDITIONS, CORNERS, KELVIN, NFET, PFET, ROOM, SizingError, _mim, _resistor, thermal_voltage
from .loop import LDO, POLE_MARGIN, VIN, Loop
from .mismatch import MISMATCH_LINE, MISMATCH_TERMS, PAIR_CURRENT_WINDOW, Mismatch
from .noise import Noise
from .points import Points, mos_point, stack_point
from .quiescent import Quiescent
from .sizes import _device, _segment_names, derive

# OPERATING-POINT WINDOWS
WINDOW_MARGIN = 0.04               # VREF window beyond its corners, V
VSG_MARGIN = 0.25                  # pass and second-stage VSG windows beyond their corners, V
FB_ERROR = 0.01                    # FB from VREF in regulation, at most, V


def worst(results, figure):
    """The (condition, figures) item of results with the greatest figure."""
    return max(results.items(), key=lambda item: item[1][figure])


class Design(Bandgap, Loop, Noise, Quiescent, Mismatch):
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

    def _measure(self, table):
        keys = list(table)
        found = dict(zip(keys, self.points.need([table[key] for key in keys])))
        for key, values in found.items():
            if values.get("unreachable"):
                point = table[key]
                raise SizingError(f"{key}: {point['model']} W={point['W']} L={point['L']} mult={point['mult']} does not reach "
                                  f"{point['id']:.3g} A with VGS up to 5 V at {point['corner']} {point['temp']} C")
        return found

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
