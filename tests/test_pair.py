import fractions
import json

import klayout.db as db
import pytest

from medlane import build, tech
from medlane.blocks import pair, pairs
from medlane.cell import SizeError
from shapes import off_grid

SIZES = [
    ("nfet", 1, 0.5, 4, 2),
    ("pfet", 1, 0.5, 2, 2),        # one unit a side in a row
    ("nfet", 0.42, 0.5, 6, 2),     # three a side in a row, balanced only across the rows
    ("pfet", 2, 1, 8, 4),
    ("nfet", 1.005, 0.505, 12, 3),  # an odd number of rows, each balanced on its own
]
RAIL = {"nfet": "VSS", "pfet": "VDD"}
PITCH = 500 + 290


@pytest.fixture(scope="module", params=SIZES, ids=lambda size: "_".join(map(str, size)))
def built(request):
    kind, w, l, units, rows = request.param
    return request.param, pair(kind, w, l, units, rows=rows)


def device_lines(cell):
    return [line.split() for line in cell.netlist().splitlines() if "sky130_fd_pr__" in line]


def drawn_gates(cell):
    """Gate boxes from poly over diffusion, in rows from the bottom and left to right."""
    boxes = [polygon.bbox() for polygon in (cell.region("poly") & cell.region("diff")).merged().each()]
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def centroid(boxes):
    """Gate-area centroid as exact fractions of a nanometre."""
    areas = [box.width() * box.height() for box in boxes]
    x = sum(fractions.Fraction(area * (box.left + box.right), 2) for area, box in zip(areas, boxes))
    y = sum(fractions.Fraction(area * (box.bottom + box.top), 2) for area, box in zip(areas, boxes))
    return x / sum(areas), y / sum(areas)


def sides(cell):
    """Gate boxes of each side and of the dummies, matched to the device lines, which run in the same order."""
    found = {"XA": [], "XB": [], "XD": []}
    gates, lines = drawn_gates(cell), device_lines(cell)
    assert len(gates) == len(lines)
    for box, line in zip(gates, lines):
        found[line[0][:2]].append(box)
    return found


# GEOMETRY
def test_every_shape_is_on_the_grid(built):
    _, cell = built
    assert off_grid(cell) == []


def test_units_and_dummies_in_every_row(built):
    (_, _, _, units, rows), cell = built
    gates = drawn_gates(cell)
    lines = device_lines(cell)
    per_row = 2 * units // rows + 2
    assert len(gates) == rows * per_row
    for row in range(rows):
        names = [line[0][:2] for line in lines[row * per_row:(row + 1) * per_row]]
        boxes = gates[row * per_row:(row + 1) * per_row]
        assert len({box.bottom for box in boxes}) == 1
        assert names[0] == names[-1] == "XD"
        assert names.count("XD") == 2
        assert names.count("XA") == names.count("XB") == units // rows


def test_both_sides_share_the_array_centre(built):
    _, cell = built
    found = sides(cell)
    first, second = centroid(found["XA"]), centroid(found["XB"])
    assert first == second
    active = db.Box()
    for box in found["XA"] + found["XB"]:
        active += box
    assert first == (fractions.Fraction(active.left + active.right, 2),
                     fractions.Fraction(active.bottom + active.top, 2))
    assert cell.info["centroids"]["A"] == cell.info["centroids"]["B"]


def test_rows_swap_sides():
    assert pairs.arrangement(8, 2) == ["AABBBBAA", "BBAAAABB"]
    assert pairs.arrangement(2, 2) == ["AB", "BA"]
    assert pairs.arrangement(6, 2) == ["ABBAAB", "BAABBA"]


def test_dummies_end_on_the_source_where_units_pair_up():
    nets = pairs.strip_nets([None, *"AABBBBAA", None], "VSS")
    assert nets == ["VSS", "S", "D1", "S", "D2", "S", "D2", "S", "D1", "S", "VSS"]
    assert pairs.strip_nets([None, "A", "B", None], "VDD") == ["VDD", "D1", "S", "D2", "VDD"]


def test_an_order_that_cannot_share_diffusion_is_refused():
    with pytest.raises(SizeError, match=r"^units: no source and drain order fits the run ABA"):
        pairs.strip_nets(["A", "B", "A"], "VSS")


def test_both_sides_see_the_same_wiring(built):
    (_, _, _, _, rows), cell = built
    verticals = {net: sorted((port.box.width(), port.box.height()) for port in cell.ports
                             if port.net == net and port.layer == "met1") for net in ("D1", "D2", "G1", "G2")}
    assert verticals["D1"] == verticals["D2"] and verticals["G1"] == verticals["G2"]
    distances = cell.info["strap_distances"]
    if rows % 2 == 0:
        assert sorted(distances["D1"]) == sorted(distances["D2"])
        assert sorted(distances["G1"]) == sorted(distances["G2"])
    assert len(distances["D1"]) == len(distances["D2"]) == rows


# A UNIT OUT OF PLACE
def test_one_unit_moved_one_pitch_moves_only_its_side(monkeypatch):
    clean = sides(pair("nfet", 1, 0.5, 8))
    original = pairs.slots

    def moved(units, rows):
        placed = original(units, rows)
        side, row, column = placed[0]
        placed[0] = (side, row, column - 1)
        return placed

    monkeypatch.setattr(pairs, "slots", moved)
    shifted = sides(pair("nfet", 1, 0.5, 8))
    assert centroid(shifted["XB"]) == centroid(clean["XB"])
    (x_moved, y_moved), (x_clean, y_clean) = centroid(shifted["XA"]), centroid(clean["XA"])
    assert y_moved == y_clean
    assert x_clean - x_moved == fractions.Fraction(PITCH, 8)


def test_two_units_in_one_slot_are_refused(monkeypatch):
    original = pairs.slots
    monkeypatch.setattr(pairs, "slots", lambda units, rows: [*original(units, rows)[:-1], original(units, rows)[0]])
    with pytest.raises(SizeError, match=r"^units: two units share slot \(0, 1\)"):
        pair("nfet", 1, 0.5, 4)


# PORTS AND NETLIST
def test_ports_are_labelled_on_metal_in_the_top_cell(built):
    (kind, *_), cell = built
    expected = {"G1", "G2", "D1", "D2", "S", RAIL[kind]}
    assert set(cell.nets()) == expected
    metals = {tech.LAYERS[name][0] for name in tech.ROUTING}
    labels = set()
    for index in cell.layout.layer_indexes():
        info = cell.layout.get_info(index)
        for shape in cell.cell.shapes(index).each(db.Shapes.STexts):
            assert info.layer in metals and info.datatype == tech.PIN_PURPOSE
            labels.add(shape.text.string)
    assert labels == expected


def test_subcircuit_ports_devices_and_sizes(built):
    (kind, w, l, units, rows), cell = built
    rail = RAIL[kind]
    assert cell.pins == ["G1", "G2", "D1", "D2", "S", rail]
    assert f".subckt {cell.name} G1 G2 D1 D2 S {rail}\n" in cell.netlist()
    lines = device_lines(cell)
    assert len(lines) == rows * (2 * units // rows + 2)
    model = f"sky130_fd_pr__{kind}_g5v0d10v5"
    assert all(line[5:] == [model, f"W={w:g}", f"L={l:g}"] for line in lines)
    assert not any(word.lower().startswith("m=") for line in lines for word in line)
    first = [line[1:5] for line in lines if line[0].startswith("XA")]
    second = [line[1:5] for line in lines if line[0].startswith("XB")]
    assert first == [["D1", "G1", "S", rail]] * units
    assert second == [["D2", "G2", "S", rail]] * units
    dummies = [line for line in lines if line[0].startswith("XD")]
    assert len(dummies) == 2 * rows
    assert all(line[2] == line[4] == rail and rail in (line[1], line[3]) for line in dummies)


# CELLS FROM THE SIZING
@pytest.mark.parametrize("name", list(build.PAIRS))
def test_cells_take_their_sizes_from_the_sizing(name):
    block, first, _ = build.PAIRS[name]
    size = json.loads(build.SIZING.read_text())["devices"][block][first]
    cell = build.sized_pair(name)
    lines = device_lines(cell)
    assert cell.name == name
    assert sum(line[0].startswith("XA") for line in lines) == size["mult"]
    assert all(line[5] == f"sky130_fd_pr__{size['model']}" and line[6] == f"W={size['W']:g}"
               and line[7] == f"L={size['L']:g}" for line in lines)


@pytest.mark.parametrize("change, message", [
    ({"W": 12.0}, "differ in size"),
    ({"model": "nfet_01v8"}, "is not a one-finger thick-oxide MOS"),
    ({"nf": 2}, "is not a one-finger thick-oxide MOS"),
])
def test_sizing_that_is_no_matched_pair_is_refused(tmp_path, change, message):
    sizing = json.loads(build.SIZING.read_text())
    sizing["devices"]["error_amp"]["MN2"].update(change)
    if "W" not in change:
        sizing["devices"]["error_amp"]["MN1"].update(change)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(ValueError, match=rf"^pair_ea: .*{message}"):
        build.sized_pair("pair_ea", sizing=path)


def test_sizing_without_a_size_is_refused(tmp_path):
    sizing = json.loads(build.SIZING.read_text())
    del sizing["devices"]["bgr"]["MA2"]["L"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(ValueError, match=r"^pair_a1: bgr MA1 and MA2 need model, W, L, nf, mult"):
        build.sized_pair("pair_a1", sizing=path)


# BAD SIZES
@pytest.mark.parametrize("change, parameter", [
    ({"units": 0}, "units"),
    ({"units": 3}, "units"),
    ({"units": -2}, "units"),
    ({"units": 4.0}, "units"),
    ({"units": True}, "units"),
    ({"rows": 1}, "rows"),
    ({"rows": 3}, "rows"),                   # 3 does not divide 4
    ({"units": 6, "rows": 3}, "rows"),       # two a side in a row balance only over an even number of rows
    ({"rows": 2.0}, "rows"),
    ({"l": 0.495}, "l"),
    ({"l": 0.3}, "l"),
    ({"w": 1.002}, "w"),
    ({"w": 0.415}, "w"),
    ({"kind": "nmos"}, "kind"),
])
def test_bad_sizes_name_their_parameter(change, parameter):
    size = {"kind": "nfet", "w": 1, "l": 0.5, "units": 4, "rows": 2, **change}
    with pytest.raises(SizeError, match=rf"^{parameter}: "):
        pair(**size)


def test_limits_themselves_pass():
    assert pair("nfet", 0.42, 0.5, 2).info["centroids"]
    assert pair("pfet", 0.42, 0.5, 12, rows=3).info["centroids"]


def test_unknown_kit_names_the_kit():
    with pytest.raises(ValueError, match=r"^kit: 'nokit'"):
        pair("pfet", 1, 0.5, 4, kit="nokit")
