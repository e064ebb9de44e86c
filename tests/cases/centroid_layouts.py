"""Small hand-placed MOS layouts for the centroid check's tests, written as GDS into the test's own folder."""

import dataclasses

import klayout.db as db

from medlane import tech

PLANES = ("li", "met1", "met2", "met3")
CUTS = {"li": "mcon", "met1": "via", "met2": "via2"}
SD = 500             # diffusion beyond each gate edge
CONTACT = 170
CLEARANCE = 150      # plane edge to a pad of another net


@dataclasses.dataclass(frozen=True)
class Unit:
    x: int           # gate's lower left corner, nm
    y: int
    drain: str
    w: int = 1000
    l: int = 500
    gate: str = "G"
    source: str = "S"
    kind: str = "nfet"

    def moved(self, dx=0, dy=0):
        return dataclasses.replace(self, x=self.x + dx, y=self.y + dy)


def draw(units, labels=None, nets=(), offset=None, name="case"):
    """A cell of units whose nets each fill one metal plane; with offset, the units sit in a placed subcell.

    Every contact climbs to its net's plane through holes in the planes below it. labels names the nets that
    get a text, all of them by default.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    cell = layout.create_cell(f"{name}_units") if offset else top

    def shape(layer, box, purpose=None):
        number, datatype = tech.LAYERS[layer]
        cell.shapes(layout.layer(number, datatype if purpose is None else purpose)).insert(box)

    order = list(dict.fromkeys([*nets, *(net for unit in units for net in (unit.gate, unit.source, unit.drain))]))
    if len(order) > len(PLANES):
        raise ValueError(f"{len(order)} nets for {len(PLANES)} planes")
    plane = dict(zip(order, PLANES))
    holes = {layer: db.Region() for layer in PLANES}

    def contact(x, y, net):
        spot = db.Box(x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
        shape("licon", spot)
        for lower in PLANES[:PLANES.index(plane[net])]:
            pad = spot.enlarged(50, 50)
            shape(lower, pad)
            holes[lower].insert(pad.enlarged(CLEARANCE, CLEARANCE))
            shape(CUTS[lower], spot)

    for unit in units:
        x, y, w, l = unit.x, unit.y, unit.w, unit.l
        diff = db.Box(x - SD, y, x + l + SD, y + w)
        shape("diff", diff)
        shape("poly", db.Box(x, y - 150, x + l, y + w + 500))
        shape("nsdm" if unit.kind == "nfet" else "psdm", diff.enlarged(130, 130))
        shape("hvi", diff.enlarged(200, 200))
        if unit.kind == "pfet":
            shape("nwell", diff.enlarged(400, 400))
        contact(x + l // 2, y + w + 335, unit.gate)
        contact(x - 315, y + w // 2, unit.source)
        contact(x + l + 315, y + w // 2, unit.drain)

    extent = cell.bbox().enlarged(1000, 1000)
    for net in order:
        layer = plane[net]
        shape(layer, db.Region(extent) - holes[layer].merged())
    if offset:
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(*offset)))
        extent = extent.moved(*offset)
    for net in order:
        if labels is None or net in labels:
            number, _ = tech.LAYERS[plane[net]]
            spot = db.Trans(extent.left + 200, extent.bottom + 200)
            top.shapes(layout.layer(number, tech.PIN_PURPOSE)).insert(db.Text(net, spot))
    return layout


def write(path, units, **options):
    draw(units, name=path.stem, **options).write(str(path))
    return path


def quad(pitch=3000, **unit):
    """Two units a side in a cross-quad, D1 at lower left and upper right: both centroids at the middle."""
    return [
        Unit(0, 0, "D1", **unit),
        Unit(pitch, 0, "D2", **unit),
        Unit(0, pitch, "D2", **unit),
        Unit(pitch, pitch, "D1", **unit),
    ]
