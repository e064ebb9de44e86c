"""Cells: a klayout.db layout, its ports and its SPICE subcircuit."""

import dataclasses
import fractions
import pathlib

import klayout.db as db

from medlane import tech as techfile


class SizeError(ValueError):
    """A size that the rules or the models do not allow."""


def require(condition, parameter, message):
    if not condition:
        raise SizeError(f"{parameter}: {message}")


def on_grid(value, grid, parameter):
    require(isinstance(value, int), parameter, f"{value!r} is not a whole number of nanometres")
    require(value % grid == 0, parameter, f"{value} nm is off the {grid} nm grid (x.1b)")
    return value


def nm(value_um, parameter, grid=5):
    """A size in um as whole nanometres on the grid; raises if it is off the grid."""
    require(isinstance(value_um, (int, float)) and not isinstance(value_um, bool), parameter,
            f"{value_um!r} is not a number")
    scaled = value_um * 1000
    rounded = round(scaled)
    require(abs(scaled - rounded) < 1e-6, parameter, f"{value_um} um is not a whole number of nanometres")
    return on_grid(rounded, grid, parameter)


def um(value_nm):
    """Nanometres as a SPICE size in um, without trailing zeros."""
    return f"{value_nm / 1000:.4f}".rstrip("0").rstrip(".")


def tag(value_nm):
    """Nanometres as a name part: 10500 -> 10p5."""
    return um(value_nm).replace(".", "p")


def area_centroids(shapes):
    """Area-weighted centre (x, y) of the boxes of each key, as exact fractions of a nanometre.

    shapes holds (key, box) pairs; boxes whose key is None (dummies) are left out.
    """
    sums = {}
    for key, box in shapes:
        if key is None:
            continue
        area = box.width() * box.height()
        x, y, total = sums.get(key, (0, 0, 0))
        sums[key] = (x + area * (box.left + box.right), y + area * (box.bottom + box.top), total + area)
    return {key: (fractions.Fraction(x, 2 * total), fractions.Fraction(y, 2 * total)) for key, (x, y, total) in sums.items()}


@dataclasses.dataclass(frozen=True)
class Port:
    net: str
    layer: str
    box: db.Box

    def moved(self, dx, dy):
        return Port(self.net, self.layer, self.box.moved(dx, dy))


class Cell:
    def __init__(self, name, tech=None, pins=()):
        self.tech = tech or techfile.load()
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.pins = list(pins)
        self.ports = []
        self.lines = []
        self.children = {}
        self.info = {}
        self._imported = {}

    # LAYERS AND SHAPES
    def layer(self, name, purpose=None):
        number, datatype = self.tech.layers[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def box(self, layer, x1, y1, x2, y2):
        grid = self.tech.grid
        for value in (x1, y1, x2, y2):
            on_grid(value, grid, f"{self.name}.{layer}")
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if box.empty() or box.width() == 0 or box.height() == 0:
            raise SizeError(f"{self.name}.{layer}: empty box {box}")
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def insert(self, layer, region):
        for polygon in region.each():
            for point in polygon.each_point_hull():
                on_grid(point.x, self.tech.grid, f"{self.name}.{layer}")
                on_grid(point.y, self.tech.grid, f"{self.name}.{layer}")
        self.cell.shapes(self.layer(layer)).insert(region)

    def region(self, layer):
        """Every shape of a layer, this cell's and its subcells', merged."""
        return db.Region(self.cell.begin_shapes_rec(self.layer(layer))).merged()

    def extent(self, *layers):
        region = db.Region()
        for layer in layers:
            region += self.region(layer)
        return region.bbox()

    def bbox(self):
        return self.cell.bbox()

    # PORTS
    def add_port(self, net, layer, box, label=True):
        port = Port(net, layer, box)
        self.ports.append(port)
        if label:
            self.cell.shapes(self.layer(layer)).insert(box)
            self.cell.shapes(self.layer(layer, techfile.PIN_PURPOSE)).insert(box)
            # Snap the label down to the grid, because a box an odd number of grid steps wide has its centre off it
            grid = self.tech.grid
            spot = db.Point((box.left + box.right) // 2 // grid * grid, (box.bottom + box.top) // 2 // grid * grid)
            self.cell.shapes(self.layer(layer, techfile.PIN_PURPOSE)).insert(db.Text(net, db.Trans(spot)))
        return port

    def port(self, net, layer=None):
        found = [port for port in self.ports if port.net == net and (layer is None or port.layer == layer)]
        if not found:
            raise KeyError(f"{self.name} has no port {net}" + (f" on {layer}" if layer else ""))
        return found[0]

    def nets(self):
        return sorted({port.net for port in self.ports})

    # HIERARCHY
    def place(self, child, x=0, y=0, mirror_x=False):
        """Places child with its origin at (x, y); returns its ports in this cell's coordinates."""
        on_grid(x, self.tech.grid, f"{self.name}.place.x")
        on_grid(y, self.tech.grid, f"{self.name}.place.y")
        if child.name not in self._imported:
            if self.layout.cell(child.name) is not None:
                raise SizeError(f"{self.name}: two different cells are named {child.name}")
            target = self.layout.create_cell(child.name)
            target.copy_tree(child.cell)
            self._imported[child.name] = target.cell_index()
            self.children[child.name] = child
        transform = db.Trans(db.Trans.M0 if mirror_x else db.Trans.R0, x, y)
        self.cell.insert(db.CellInstArray(self._imported[child.name], transform))
        return [Port(port.net, port.layer, port.box.transformed(transform)) for port in child.ports]

    # NETLIST
    def subckt(self):
        body = "\n".join(self.lines)
        return f".subckt {self.name} {' '.join(self.pins)}\n{body}\n.ends {self.name}\n"

    def netlist(self):
        """This cell's subcircuit after those of every cell it uses."""
        seen, parts = set(), []

        def walk(cell):
            used = {word for line in cell.lines for word in line.split()}
            for child in cell.children.values():
                if child.name in used:
                    walk(child)
            if cell.name not in seen:
                seen.add(cell.name)
                parts.append(cell.subckt())

        walk(self)
        return "\n".join(parts)

    # FILES
    def write(self, folder):
        folder = pathlib.Path(folder)
        (folder / "gds").mkdir(parents=True, exist_ok=True)
        (folder / "spice").mkdir(parents=True, exist_ok=True)
        self.layout.write(str(folder / "gds" / f"{self.name}.gds"))
        (folder / "spice" / f"{self.name}.spice").write_text(f"* {self.name}, written by Medlane\n" + self.netlist())
