from .kit import MIM, NFET, PFET, on_grid

# ERROR AMPLIFIER
ERROR_AMP = {
    "tail": 5e-6,                  # pair current, tt 27 C
    "ib1": 2.5e-6,
    "ib2": 2.5e-6,                 # into the tail node through MN7
    "second_stage": 15e-6,
    "rz": 1.3e6,
    "cc": 120e-12,
    "clamp_leak": 0.02,            # clamp current at the second-stage VSG over one pair side, at most
    "devices": {
        "MN1": {"model": NFET, "W": 12.5, "L": 5.0, "mult": 8, "reason": "pair, REF on the mirror diode side; weak inversion"},
        "MN2": {"model": NFET, "W": 12.5, "L": 5.0, "mult": 8, "reason": "pair, FB on the output side"},
        "MN3": {"model": NFET, "W": 5.0, "L": 1.0, "mult": 1, "reason": "cascode over MN1"},
        "MN4": {"model": NFET, "W": 5.0, "L": 1.0, "mult": 1, "reason": "cascode over MN2, keeps the pair's capacitance off node 1"},
        "MP1": {"model": PFET, "W": 4.0, "L": 5.0, "mult": 2, "reason": "load mirror diode; strong inversion for a small noise share"},
        "MP2": {"model": PFET, "W": 4.0, "L": 5.0, "mult": 2, "reason": "load mirror output, node 1; narrow for a low C1"},
        "MN5": {"model": NFET, "reason": "tail, MN6 repeated; carries the pair and IB2"},
        "MN6": {"model": NFET, "W": 10.0, "L": 4.0, "mult": 1, "reason": "IB1 diode, reference of the tail and the sink"},
        "MN7": {"model": NFET, "W": 1.0, "L": 2.0, "mult": 1, "reason": "cascode bias from the tail node, so the pair VDS follows VREF"},
        "MP3": {"model": PFET, "W": 2.5, "L": 0.5, "mult": 2, "reason": "second stage from VIN; small for a low C1"},
        "MN8": {"model": NFET, "reason": "second-stage sink, MN6 repeated"},
        "MCL": {"model": PFET, "W": 0.42, "L": 14.0, "mult": 1, "reason": "node-1 clamp to VIN, bounds the second-stage current"},
        "RZ": {"W": 0.35, "reason": "narrowest body for the least capacitance at node 1"},
        "CC": {"model": MIM, "W": 30.0, "L": 30.0, "reason": "Miller capacitor, zero below the lowest crossover"},
    },
}


def fault_row(row):
    """The pair at 1/8 of its gate area: an eighth of its fingers, or of its width."""
    if row["mult"] % 8 == 0:
        return dict(row, mult=row["mult"] // 8)
    return dict(row, W=on_grid(max(row["W"] / 8, 0.42)))
