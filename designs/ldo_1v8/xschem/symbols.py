"""Writes the box symbols of the tile's blocks; the pin order here is the subcircuits' pin order."""

import pathlib

BLOCKS = {
    "bgr": ([("VIN", "inout"), ("VSS", "inout")],
            [("VREF", "out"), ("IB1", "out"), ("IB2", "out"), ("A1OUT", "out"), ("PG", "in")]),
    "error_amp": ([("VIN", "inout"), ("VSS", "inout"), ("REF", "in"), ("FB", "in"), ("IB1", "in"), ("IB2", "in")],
                  [("GATE", "out")]),
    "ldo_1v8": ([("VIN", "inout"), ("VSS", "inout")], [("VOUT", "out"), ("VSENSE", "in")]),
}


def symbol(left, right):
    rows = max(len(left), len(right))
    top = -(20 * rows + 20) // 2
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n'
             'description="written by symbols.py"\n}', "V {}", "S {}", "E {}",
             f"L 4 -80 {top} 80 {top} {{}}", f"L 4 -80 {-top} 80 {-top} {{}}",
             f"L 4 -80 {top} -80 {-top} {{}}", f"L 4 80 {top} 80 {-top} {{}}"]
    for pins, x, stub, text, flip in ((left, -100, -80, -75, 0), (right, 100, 80, 75, 1)):
        for index, (pin, direction) in enumerate(pins):
            y = top + 20 + 20 * index
            lines.append(f"L 7 {x} {y} {stub} {y} {{}}")
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction}}}")
            lines.append(f"T {{{pin}}} {text} {y - 6} 0 {flip} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -40 {-top + 5} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} -40 {top - 25} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n"


def main():
    folder = pathlib.Path(__file__).parent
    for name, (left, right) in BLOCKS.items():
        (folder / f"{name}.sym").write_text(symbol(left, right))


if __name__ == "__main__":
    main()
