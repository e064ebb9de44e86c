import itertools

import klayout.db as db
import pytest

from medlane import devices
from medlane.cell import Cell, SizeError, nm, um
from shapes import device_lines, off_grid

KINDS = ("nfet", "pfet")
WIDTHS = (0.42, 2, 10)
LENGTHS = (0.5, 1, 4)
FINGERS = (1, 2, 3)

# DRAWN ROWS
ROWS = list(itertools.product(KINDS, WIDTHS, LENGTHS, FINGERS, (True, False)))


@pytest.fixture(scope="module")
def rows():
    return {row: devices.mos(row[0], row[1], row[2], row[3], dummies=row[4]) for row in ROWS}


@pytest.mark.parametrize("row", ROWS, ids=lambda row: "-".join(map(str, row)))
def test_mos_on_grid(rows, row):
    assert off_grid(rows[row]) == []


@pytest.mark.parametrize("row", ROWS, ids=lambda row: "-".join(map(str, row)))
def test_mos_netlist(rows, row):
    kind, w, l, fingers, dummies = row
    lines = device_lines(rows[row])
    assert len(lines) == fingers + (2 if dummies else 0)
    for line in lines:
        words = line.split()
        assert words[5] == f"sky130_fd_pr__{kind}_g5v0d10v5"
        assert words[4] == "B"
        assert float(words[6].removeprefix("W=")) == w
        assert float(words[7].removeprefix("L=")) == l

    # Dummies sit off on the source, except the one beside a last drain
    active = [line.split()[1:4] for line in lines if line.startswith("XM")]
    assert all(gate == "G" for _, gate, _ in active)
    assert active[0][0] == "S"
    assert active[-1][2] == ("S" if fingers % 2 == 0 else "D")
    if dummies:
        first, last = lines[0].split()[1:4], lines[-1].split()[1:4]
        assert first == ["S", "S", "S"]
        assert last == (["S", "S", "S"] if fingers % 2 == 0 else ["D", "S", "S"])


@pytest.mark.parametrize("row", ROWS, ids=lambda row: "-".join(map(str, row)))
def test_mos_gates_drawn(rows, row):
    kind, w, l, fingers, dummies = row
    cell = rows[row]
    gates = [polygon.bbox() for polygon in (cell.region("poly") & cell.region("diff")).each()]
    assert len(gates) == fingers + (2 if dummies else 0)
    assert {(gate.width(), gate.height()) for gate in gates} == {(nm(l, "l"), nm(w, "w"))}


@pytest.mark.parametrize("row", ROWS, ids=lambda row: "-".join(map(str, row)))
def test_mos_pins_and_ports(rows, row):
    cell = rows[row]
    assert cell.pins == ["S", "D", "G", "B"]
    assert cell.nets() == ["D", "G", "S"]
    assert [port.layer for port in (cell.port("S"), cell.port("D"), cell.port("G"))] == ["met2", "met2", "met1"]
    for port in cell.ports:
        assert (db.Region(port.box) - cell.region(port.layer)).is_empty()


def test_mos_name():
    assert devices.mos("pfet", 10, 0.5, 3).name == "pfet_w10_l0p5_nf3_dummies"
    assert devices.mos("nfet", 0.42, 4, 2, dummies=False).name == "nfet_w0p42_l4_nf2"


def test_metal_columns_clear_the_gate_bar():
    # The column top is the lower of the contact stack and the gate bar's keep-out, and each wins for some W
    for kind, w in itertools.product(KINDS, (0.42, 0.5, 0.55, 0.6, 0.65, 2)):
        met1 = devices.mos(kind, w, 0.5, 2).region("met1")
        assert met1.space_check(140).is_empty(), (kind, w)


# BAD SIZES
GOOD = dict(kind="nfet", w=2, l=0.5, fingers=2)


@pytest.mark.parametrize("change, parameter", [
    (dict(l=0.495), "l"),
    (dict(l=0.4), "l"),
    (dict(w=2.003), "w"),
    (dict(w=0.415), "w"),
    (dict(w=0), "w"),
    (dict(w=-2), "w"),
    (dict(fingers=0), "fingers"),
    (dict(fingers=-1), "fingers"),
    (dict(fingers=2.5), "fingers"),
    (dict(fingers=True), "fingers"),
    (dict(fingers="2"), "fingers"),
    (dict(kind="xfet"), "kind"),
    (dict(kind="pfet", l=0.495), "l"),
])
def test_mos_rejects(change, parameter):
    with pytest.raises(SizeError, match=rf"^{parameter}: "):
        devices.mos(**{**GOOD, **change})


@pytest.mark.parametrize("change", [dict(l=0.5), dict(w=0.42), dict(w=2.005), dict(fingers=1)])
def test_mos_accepts_limits(change):
    devices.mos(**{**GOOD, **change})


ROW = dict(name="row", kind="nfet", w=2000, l=500, gates=["G", "G"], regions=["S", "D", "S"], body="B")


@pytest.mark.parametrize("change, parameter", [
    (dict(kind="xfet"), "kind"),
    (dict(w=2003), "w"),
    (dict(w=415), "w"),
    (dict(l=495), "l"),
    (dict(l=502), "l"),
    (dict(gates=[], regions=["S"]), "fingers"),
    (dict(regions=["S", "D"]), "regions"),
    (dict(strap_width=255), "strap_width"),
    (dict(strap_width=263), "strap_width"),
    (dict(gates=[None, None], regions=["S", "D", "S"], dummy_net="S"), "gates"),
    (dict(gates=["G", "H"]), "gates"),
    (dict(gates=[None, "G"]), "dummy_net"),
])
def test_mos_row_rejects(change, parameter):
    with pytest.raises(SizeError, match=rf"^{parameter}: "):
        devices.mos_row(**{**ROW, **change})


def test_mos_row_accepts_limits():
    devices.mos_row(**{**ROW, "w": 420, "l": 500, "strap_width": 260})


# CONTACT FITTING
@pytest.mark.parametrize("low, high, size, space, enclosure", [
    (0, 290, 170, 190, 60),
    (0, 1000, 170, 190, 60),
    (-1000, 2005, 150, 170, 85),
    (35, 3340, 200, 200, 65),
    (0, 645, 170, 170, 120),
])
def test_fit(low, high, size, space, enclosure):
    cuts = devices.fit(low, high, size, space, enclosure)
    assert cuts
    assert cuts[0] >= low + enclosure and cuts[-1] + size <= high - enclosure
    assert all(later - earlier == size + space for earlier, later in zip(cuts, cuts[1:]))
    assert cuts[-1] + 2 * size + space > high - enclosure
    assert all(cut % 5 == 0 for cut in cuts)
    below, above = cuts[0] - low - enclosure, high - enclosure - cuts[-1] - size
    assert abs(above - below) < 2 * 5


def test_fit_too_small():
    assert devices.fit(0, 289, 170, 190, 60) == []
    assert devices.fit(0, 100, 170, 190, 60) == []
    assert devices.fit(100, 0, 170, 190, 60) == []


# VIA STACKS
def stack(lower, upper, width, height):
    cell = Cell("stack")
    devices.via_stack(cell, db.Box(0, 0, width, height), lower, upper)
    return cell


@pytest.mark.parametrize("lower, upper, limit", [
    ("li", "met1", 170 + 2 * 60),      # mcon enclosed more by met1 than by li
    ("met2", "met3", 200 + 2 * 85),    # via2 enclosed more by met2 than by met3
    ("met1", "met2", 150 + 2 * 85),
    ("li", "met4", 200 + 2 * 90),
])
def test_via_stack_limit(lower, upper, limit):
    cell = stack(lower, upper, limit, limit + 500)
    assert off_grid(cell) == []
    for width, height in ((limit - 5, limit + 500), (limit + 500, limit - 5)):
        with pytest.raises(SizeError, match=r"^via_stack: .* holds no "):
            stack(lower, upper, width, height)


def test_via_stack_cuts_enclosed():
    cell = stack("li", "met3", 1200, 700)
    for cut, metals in (("mcon", ("li", "met1")), ("via", ("met1", "met2")), ("via2", ("met2", "met3"))):
        cuts = cell.region(cut)
        assert not cuts.is_empty()
        for metal in metals:
            assert (cuts - cell.region(metal)).is_empty()


@pytest.mark.parametrize("lower, upper", [("met1", "li"), ("met2", "met2"), ("li", "met5"), ("poly", "met1")])
def test_via_stack_rejects_layers(lower, upper):
    with pytest.raises(SizeError, match=r"^via_stack: "):
        stack(lower, upper, 1000, 1000)


# CELLS AND UNITS
def test_box_corners_in_either_order():
    cell = Cell("corners")
    assert cell.box("met1", 0, 0, 500, 300) == cell.box("met1", 500, 300, 0, 0) == db.Box(0, 0, 500, 300)
    assert cell.box("met1", 0, 300, 500, 0) == db.Box(0, 0, 500, 300)


@pytest.mark.parametrize("corners", [(0, 0, 502, 300), (0, 0, 0, 300), (0, 0, 500.0, 300)])
def test_box_rejects(corners):
    with pytest.raises(SizeError, match=r"^corners\.met1: "):
        Cell("corners").box("met1", *corners)


def test_labels_on_grid():
    cell = Cell("labels")
    cell.add_port("A", "met1", db.Box(0, 0, 1005, 295))
    cell.add_port("B", "met2", db.Box(-1005, -295, 0, 0))
    assert off_grid(cell) == []


def test_sizes():
    assert nm(0.42, "w") == 420
    assert nm(10.5, "w") == 10500
    assert nm(2, "w") == 2000
    assert um(420) == "0.42"
    assert um(10500) == "10.5"
    assert um(2000) == "2"
    with pytest.raises(SizeError, match=r"^w: "):
        nm(0.4201, "w")
    with pytest.raises(SizeError, match=r"^w: "):
        nm(True, "w")


# TAPS
@pytest.mark.parametrize("kind, width, height", [("p", 0.41, 0.41), ("n", 3, 0.41), ("p", 2.005, 2), ("n", 2, 2)])
def test_tap_on_grid_with_its_port(kind, width, height):
    cell = devices.tap(kind, width, height, "VSUB")
    assert off_grid(cell) == []
    assert cell.pins == ["VSUB"]
    assert cell.port("VSUB", "met1")
    assert cell.region("licon").count() >= 1
    assert (cell.region("nwell").is_empty()) == (kind == "p")


@pytest.mark.parametrize("parameter, sizes", [
    ("width", ("p", 0.405, 1)),
    ("height", ("n", 1, 0.405)),
    ("width", ("p", 1.003, 1)),
    ("kind", ("x", 1, 1)),
])
def test_tap_bad_size(parameter, sizes):
    with pytest.raises(SizeError, match=rf"^{parameter}:"):
        devices.tap(*sizes, "VSUB")
