"""SKY130 layers and the design-rule values that Medlane's generators use."""

import dataclasses

KITS = ("sky130",)

# GDS LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "capm": (89, 44),
    "pnpid": (82, 44),
    "polyres": (66, 13),
    "urpm": (79, 20),
    "boundary": (235, 4),
}

# Text and pin purposes of the routing layers
PIN_PURPOSE = 16
LABEL_PURPOSE = 5
ROUTING = ("li", "met1", "met2", "met3", "met4", "met5")

# DESIGN RULES, in nanometres
# Each key is the rule's name in the kit's periphery rules.
RULES = {
    "x.1b": 5,                 # manufacturing grid
    "nwell.1": 840,
    "nwell.2a": 1270,
    "hvnwell.8": 2000,         # HV n-well to any n-well on another net
    "difftap.1": 150,
    "difftap.2": 420,          # channel width
    "difftap.3": 270,
    "difftap.10": 180,         # n-well enclosure of n+ tap
    "difftap.11": 130,         # p+ tap to n-well
    "hvdifftap.14": 290,       # diff width inside HVI
    "hvdifftap.15a": 300,      # HV diff to HV diff
    "hvdifftap.15b": 370,      # n+ diff to non-abutting p+ tap inside HVI
    "hvdifftap.17": 330,       # HV n-well enclosure of p+ diff
    "hvdifftap.18": 430,       # n+ diff to HV n-well
    "hvdifftap.19": 330,       # HV n-well enclosure of n+ tap
    "hvdifftap.20": 430,       # p+ tap to HV n-well
    "hvdifftap.22": 180,       # HVI enclosure of diff and tap
    "hvpoly.13": 500,          # gate length inside HVI
    "poly.1a": 150,
    "poly.2": 210,
    "poly.4": 75,
    "poly.5": 55,
    "poly.7": 250,
    "poly.8": 130,
    "poly.9": 480,             # poly resistor to poly or diff
    "hvi.1": 600,
    "hvi.2a": 700,
    "hvntm.1": 700,
    "hvntm.2": 700,
    "hvntm.3": 185,            # HVNTM enclosure of n+ diff inside HVI
    "hvntm.6a": 185,           # HVNTM to p+ tap
    "rpm.3": 200,              # URPM enclosure of the poly resistor
    "rpm.4": 110,              # PSDM enclosure of the poly resistor
    "rpm.5": 95,               # NPC enclosure of the poly resistor
    "urpm.1a": 1270,
    "urpm.2": 840,
    "npc.1": 270,
    "npc.2": 270,
    "npc.4": 90,               # NPC to gate
    "nsd.1": 380,
    "nsd.2": 380,
    "nsd.5a": 125,             # implant enclosure of diff or tap
    "nsd.7": 130,
    "licon.1": 170,
    "licon.1b": 190,           # licon width on a poly resistor head
    "licon.1c": 2000,          # licon length on a poly resistor head
    "licon.2b": 350,           # licon to licon across a poly resistor head
    "licon.2": 170,
    "licon.5a": 40,
    "licon.5c": 60,
    "licon.7": 120,
    "licon.8": 50,
    "licon.8a": 80,
    "licon.9": 110,            # poly contact to PSDM
    "licon.11": 55,            # diff contact to gate
    "licon.13": 90,            # NPC to diff contact
    "licon.14": 190,           # poly contact to diff or tap
    "licon.15": 100,           # NPC enclosure of poly contact
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,
    "li.6": 56100,             # nm2
    "ct.1": 170,
    "ct.2": 190,
    "ct.4": 0,
    "m1.1": 140,
    "m1.2": 140,
    "m1.3b": 280,              # spacing to metal 1 wider than 3 um
    "m1.4": 30,
    "m1.5": 60,
    "m1.6": 83000,             # nm2
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,
    "via.5a": 85,
    "m2.1": 140,
    "m2.2": 140,
    "m2.3b": 280,
    "m2.4": 55,
    "m2.5": 85,
    "m2.6": 67600,             # nm2
    "via2.1a": 200,
    "via2.2": 200,
    "via2.4": 40,
    "via2.5": 85,
    "m3.1": 300,
    "m3.2": 300,
    "m3.3d": 400,
    "m3.4": 65,
    "m3.6": 240000,            # nm2
    "via3.1": 200,
    "via3.2": 200,
    "via3.4": 60,              # met3 enclosure of via3
    "m4.1": 300,
    "m4.2": 300,
    "m4.3": 65,                # met4 enclosure of via3
    "capm.1": 1000,
    "capm.2a": 840,
    "capm.2b": 1200,           # bottom plate to bottom plate, and to unrelated met3
    "capm.3": 140,             # met3 enclosure of capm
    "capm.4": 140,             # capm enclosure of via3
    "capm.5": 140,             # capm to via3 off it
    "capm.8": 140,             # capm to via2, and no via2 under it
    "capm.11": 1340,           # capm to unrelated met3 in Magic's full rules; the KLayout deck asks 500
    "m4.5ab": 400,             # spacing to met4 wider than 3 um
}

# ELECTRICAL LIMITS
# Average DC current at Tj = 90 C from the kit's technology LEF: mA per um of wire width, mA per cut.
CURRENT_DENSITY = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17}
CUT_CURRENT = {"mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}
# The tile runs to 125 C, so wires are sized at half of those figures.
CURRENT_DERATING = 0.5

# DEVICES
DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}


@dataclasses.dataclass(frozen=True)
class Tech:
    kit: str
    layers: dict
    rules: dict
    devices: dict

    def rule(self, name):
        return self.rules[name]

    @property
    def grid(self):
        return self.rules["x.1b"]


def load(kit="sky130"):
    """The technology of a kit; only sky130 is drawn."""
    if kit not in KITS:
        raise ValueError(f"kit: {kit!r} is not supported; Medlane draws for {', '.join(KITS)} only")
    return Tech(kit, dict(LAYERS), dict(RULES), dict(DEVICES))
