import klayout.db as db
import pytest

from medlane import tech
from medlane.blocks import mirrors as mirror_module
from medlane.cell import SizeError
from medlane.devices import mos_row

mirror = mirror_module.mirror

SIZES = [
    ("nfet", 1, 0.5, 1, 2),
    ("pfet", 2, 0.5, 4, 2),
    ("nfet", 4, 2, 2, 4),
    ("pfet", 1, 2, 3, 6),
    ("nfet", 1, 0.5, 1, 4),
]
RAIL = {"nfet": "VSS", "pfet": "VDD"}


@pytest.fixture(scope="module", params=SIZES, ids=lambda size: "_".join(map(str, size)))
def built(request):
    kind, w, l, ratio, unit = request.param
    return request.param, mirror(kind, w, l, ratio, unit)


def device_lines(cell):
    return [line.split() for line in cell.netlist().splitlines() if "sky130_fd_pr__" in line]


# GEOMETRY
def test_every_shape_is_on_the_grid(built):
    _, cell = built
    layout = cell.layout
    off = []
    for index in layout.layer_indexes():
        shapes = cell.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                points = [db.Point(text.x, text.y)]
            else:
                points = list(shape.polygon.transformed(shapes.trans()).each_point_hull())
            off += [(layout.get_info(index).to_s(), point.to_s()) for point in points if point.x % 5 or point.y % 5]
            shapes.next()
    assert off == []


def test_ports_are_labelled_on_metal_in_the_top_cell(built):
    (kind, *_), cell = built
    expected = {"IN", "OUT", RAIL[kind]}
    assert set(cell.nets()) == expected
    assert set(cell.pins) == expected
    metals = {tech.LAYERS[name][0] for name in tech.ROUTING}
    labels = set()
    for index in cell.layout.layer_indexes():
        info = cell.layout.get_info(index)
        for shape in cell.cell.shapes(index).each(db.Shapes.STexts):
            assert info.layer in metals and info.datatype == tech.PIN_PURPOSE
            labels.add(shape.text.string)
    assert labels == expected


# NETLIST
def test_one_line_for_every_finger_and_dummy(built):
    (kind, w, l, ratio, unit), cell = built
    lines = device_lines(cell)
    rail = RAIL[kind]
    assert len(lines) == (1 + ratio) * unit + 2
    assert all(len(line) == 8 and line[6] == f"W={w:g}" and line[7] == f"L={l:g}" for line in lines)
    assert not any(word.lower().startswith("m=") for line in lines for word in line)
    drains = [({line[1], line[3]} - {rail}).pop() if line[0].startswith("XM") else None for line in lines]
    assert drains.count("IN") == unit
    assert drains.count("OUT") == ratio * unit
    assert drains.count(None) == 2
    assert all(line[2] == "IN" and line[4] == rail for line in lines if line[0].startswith("XM"))
    assert all(line[2] == rail for line in lines if line[0].startswith("XD"))


def test_reference_and_output_share_a_centroid(built):
    (kind, *_), cell = built
    rail = RAIL[kind]
    gates = (cell.region("poly") & cell.region("diff")).merged()
    boxes = sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.left)
    lines = device_lines(cell)
    assert len(boxes) == len(lines)
    centres = {"IN": [], "OUT": []}
    for box, line in zip(boxes, lines):
        if line[0].startswith("XM"):
            centres[({line[1], line[3]} - {rail}).pop()].append(box.left + box.right)
    reference, output = (sum(values) // (2 * len(values)) for values in centres.values())
    assert abs(reference - output) <= 5


@pytest.mark.parametrize("order", [["IN", "OUT"], ["OUT", "IN"]])
def test_centroids_follow_the_drawn_order(order):
    regions = ["VSS", order[0], "VSS", order[1], "VSS"]
    row = mos_row("order", "nfet", 1000, 500, ["IN"] * 4, regions, body="VSS")
    row.info["rail"] = "VSS"
    found = mirror_module.centroids(row)
    assert found[order[0]] < found[order[1]]
    assert found[order[1]] - found[order[0]] == 2 * (500 + 290)


# BAD SIZES
@pytest.mark.parametrize("change, parameter", [
    ({"ratio": 0}, "ratio"),
    ({"ratio": -2}, "ratio"),
    ({"ratio": 2.0}, "ratio"),
    ({"ratio": True}, "ratio"),
    ({"unit": 0}, "unit"),
    ({"unit": 3}, "unit"),
    ({"l": 0.45}, "l"),
    ({"w": 1.002}, "w"),
    ({"w": 0.4}, "w"),
    ({"kind": "nmos"}, "kind"),
])
def test_bad_sizes_name_their_parameter(change, parameter):
    size = {"kind": "nfet", "w": 2, "l": 0.5, "ratio": 2, "unit": 2, **change}
    with pytest.raises(SizeError, match=rf"^{parameter}: "):
        mirror(**size)


def test_unknown_kit_names_the_kit():
    with pytest.raises(ValueError, match=r"^kit: 'nokit'"):
        mirror("pfet", 2, 0.5, 2, kit="nokit")
