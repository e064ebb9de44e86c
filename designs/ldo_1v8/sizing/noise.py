import math

from .kit import BOLTZMANN, KELVIN, ROOM, _resistor, thermal_voltage


def equation_1(divider_gain, r2_over_r1, a1_noise, amp_noise):
    """Output noise density of the two amplifiers, equation (1) of "A Low-Noise Low Dropout Regulator in 0.18 um CMOS",
    section II."""
    return divider_gain * math.sqrt(r2_over_r1 ** 2 * a1_noise ** 2 + amp_noise ** 2)


def thermal_noise(resistance_ohm, temp=ROOM):
    return math.sqrt(4 * BOLTZMANN * (temp + KELVIN) * resistance_ohm)


class Noise:
    """Output noise at 1 kHz, source by source; a part of Design."""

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
