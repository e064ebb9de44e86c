from .bandgap import BIASES, COPIES
from .kit import CORNERS, _resistor


class Quiescent:
    """Quiescent current with no load, branch by branch; a part of Design."""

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
            "divider R4 R5": self.ldo["vout"] / self.divider_resistance(corner, rtemp),
        }
