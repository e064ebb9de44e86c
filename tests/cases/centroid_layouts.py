"""Small hand-placed MOS and PNP layouts for the centroid check's tests, written as GDS into the test's own folder."""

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

    @property
    def nets(self):
        return (self.gate, self.source, self.drain)

    def draw(self, shape, contact):
        x, y, w, l = self.x, self.y, self.w, self.l
        diff = db.Box(x - SD, y, x + l + SD, y + w)
        shape("diff", diff)
        shape("poly", db.Box(x, y - 150, x + l, y + w + 500))
        shape("nsdm" if self.kind == "nfet" else "psdm", diff.enlarged(130, 130))
        shape("hvi", diff.enlarged(200, 200))
        if self.kind == "pfet":
            shape("nwell", diff.enlarged(400, 400))
        contact(x + l // 2, y + w + 335, self.gate)
        contact(x - 315, y + w // 2, self.source)
        contact(x + l + 315, y + w // 2, self.drain)


@dataclasses.dataclass(frozen=True)
class Pnp:
    x: int           # emitter's lower left corner, nm
    y: int
    emitter: str
    size: int = 1000
    base: str = "B"
    collector: str = "C"
    width: int = None    # emitter width where it differs from size

    def moved(self, dx=0, dy=0):
        return dataclasses.replace(self, x=self.x + dx, y=self.y + dy)

    @property
    def nets(self):
        return (self.emitter, self.base, self.collector)

    def draw(self, shape, contact):
        """p+ emitter in its own marked n-well, an n+ base tap beside it and a p+ collector tap outside the well."""
        x, y, size = self.x, self.y, self.size
        diff = db.Box(x, y, x + (self.width or size), y + size)
        well = db.Box(x - 600, y - 600, diff.right + 1300, y + size + 600)
        base = db.Box(diff.right + 400, y, diff.right + 800, y + size)
        collector = db.Box(well.right + 400, y, well.right + 800, y + size)
        shape("diff", diff)
        shape("psdm", diff.enlarged(130, 130))
        shape("nwell", well)
        shape("pnpid", well.enlarged(200, 200))
        shape("tap", base)
        shape("nsdm", base.enlarged(130, 130))
        shape("tap", collector)
        shape("psdm", collector.enlarged(130, 130))
        contact(diff.center().x, diff.center().y, self.emitter)
        contact(base.center().x, base.center().y, self.base)
        contact(collector.center().x, collector.center().y, self.collector)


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

    order = list(dict.fromkeys([*nets, *(net for unit in units for net in unit.nets)]))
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
        unit.draw(shape, contact)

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


def ring(pitch=5000, centre="E1", around="EM", **unit):
    """One unit in the middle of a 3 x 3 square and eight around it: both emitter centroids at the middle."""
    spots = [(column, row) for row in range(3) for column in range(3) if (column, row) != (1, 1)]
    return [Pnp(pitch, pitch, centre, **unit)] + [Pnp(pitch * column, pitch * row, around, **unit)
                                                   for column, row in spots]
