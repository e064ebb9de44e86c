import fractions
import json

import klayout.db as db
import pytest

from medlane import build, tech
from medlane.blocks import pnp_array, pnp_arrays
from medlane.cell import Cell, SizeError
from shapes import off_grid

MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
REQUESTS = [(0, "shared"), (8, "shared"), (10, "split"), (6, "shared"), (48, "split"), (48, "shared")]


@pytest.fixture(scope="module", params=REQUESTS, ids=lambda request: f"r{request[0]}_{request[1]}")
def built(request):
    ratio, bases = request.param
    return ratio, bases, pnp_array(ratio, bases=bases)


def texts(cell, layer):
    """Label text and point of every pin label on layer in the top cell."""
    number, _ = tech.LAYERS[layer]
    index = cell.layout.find_layer(number, tech.PIN_PURPOSE)
    if index is None:
        return {}
    found = {}
    for shape in cell.cell.shapes(index).each():
        if shape.is_text():
            found[shape.text.string] = db.Point(shape.text.x, shape.text.y)
    return found


def roles_from_cuts(cell):
    """Emitter boxes sorted by what sits on them: via2 for the unit, via alone for the group, nothing for a dummy."""
    vias, vias2 = cell.region("via"), cell.region("via2")
    found = {"E1": [], "EM": [], None: []}
    for polygon in cell.region("diff").each():
        box = db.Region(polygon.bbox())
        if not (box & vias2).is_empty():
            found["E1"].append(polygon.bbox())
        elif not (box & vias).is_empty():
            found["EM"].append(polygon.bbox())
        else:
            found[None].append(polygon.bbox())
    return found


def centroid(boxes):
    areas = [box.width() * box.height() for box in boxes]
    x = sum(fractions.Fraction(area * (box.left + box.right), 2) for area, box in zip(areas, boxes))
    y = sum(fractions.Fraction(area * (box.bottom + box.top), 2) for area, box in zip(areas, boxes))
    return x / sum(areas), y / sum(areas)


def instance_lines(cell):
    return [line.split() for line in cell.subckt().splitlines()[1:-1]]


# ARRANGEMENT
@pytest.mark.parametrize("ratio, side", [(0, 1), (2, 3), (8, 3), (10, 5), (24, 5), (26, 7), (48, 7), (50, 9)])
def test_core_is_the_smallest_odd_square(ratio, side):
    assert pnp_arrays.core_size(ratio) == side


@pytest.mark.parametrize("ratio", [0, 2, 4, 6, 8, 10, 24, 48, 80])
def test_group_stands_in_opposite_pairs(ratio):
    slots = pnp_arrays.group_slots(ratio)
    assert len(slots) == len(set(slots)) == ratio
    assert (0, 0) not in slots
    assert sorted(slots) == sorted((-x, -y) for x, y in slots)


@pytest.mark.parametrize("ratio", [0, 6, 48])
def test_dummies_close_the_core(ratio):
    grid = pnp_arrays.arrangement(ratio)
    side = len(grid)
    assert side == pnp_arrays.core_size(ratio) + 2
    edge = grid[0] + grid[-1] + [row[0] for row in grid] + [row[-1] for row in grid]
    assert set(edge) == {None}
    assert grid[side // 2][side // 2] == "E1"


# GEOMETRY
def test_every_shape_is_on_the_grid(built):
    _, _, cell = built
    assert off_grid(cell) == []


def test_unit_group_and_dummy_counts(built):
    ratio, _, cell = built
    side = pnp_arrays.core_size(ratio) + 2
    found = roles_from_cuts(cell)
    assert len(found["E1"]) == 1
    assert len(found["EM"]) == ratio
    assert len(found[None]) == side * side - 1 - ratio
    assert cell.info["counts"] == {"E1": 1, "EM": ratio, None: side * side - 1 - ratio}


def test_every_emitter_is_the_modelled_square(built):
    _, _, cell = built
    sizes = {(box.width(), box.height()) for boxes in roles_from_cuts(cell).values() for box in boxes}
    assert sizes == {(3400, 3400)}


def test_both_emitter_centroids_fall_on_the_centre(built):
    ratio, _, cell = built
    centre = cell.info["outer"].center()
    assert (centre.x, centre.y) == (0, 0)
    found = roles_from_cuts(cell)
    assert centroid(found["E1"]) == (0, 0)
    if ratio:
        assert centroid(found["EM"]) == (0, 0)
    assert cell.info["centroids"] == {role: (0, 0) for role in (["E1", "EM"] if ratio else ["E1"])}


@pytest.mark.parametrize("shift", [5, -5])
def test_a_moved_emitter_moves_the_centroid(shift):
    cell = Cell("moved")
    cell.info.update(grid=[[None, "EM", None], ["EM", "E1", "EM"], [None, "EM", None]], pitch=6390)
    for x, y in ((0, -1), (-1, 0), (0, 0), (1, 0), (0, 1)):
        moved = shift if (x, y) == (1, 0) else 0
        cell.box("diff", x * 6390 - 1700 + moved, y * 6390 - 1700, x * 6390 + 1700 + moved, y * 6390 + 1700)
    assert pnp_arrays.centroids(cell) == {"E1": (0, 0), "EM": (fractions.Fraction(shift, 4), 0)}


def test_an_emitter_outside_the_array_is_refused():
    cell = pnp_array(0)
    cell.box("diff", 4 * 6390 - 1700, -1700, 4 * 6390 + 1700, 1700)
    with pytest.raises(SizeError, match="grid"):
        pnp_arrays.centroids(cell)


# PORTS AND NETLIST
@pytest.mark.parametrize("ratio, bases, pins", [
    (48, "shared", ["E1", "EM", "B", "C"]),
    (48, "split", ["E1", "EM", "B1", "BM", "C"]),
    (0, "shared", ["E1", "B", "C"]),
])
def test_ports_are_labelled_in_the_top_cell(ratio, bases, pins):
    cell = pnp_array(ratio, bases=bases)
    assert cell.pins == pins
    labels = {}
    for layer in ("met1", "met2", "met3"):
        labels.update({name: layer for name in texts(cell, layer)})
    assert sorted(labels) == sorted(pins)
    assert labels["C"] == "met1"
    assert labels["E1"] == "met3"
    if "EM" in pins:
        assert labels["EM"] == "met2"


def test_subcircuit_of_a_level():
    cell = pnp_array(48, name="level", bases="split")
    lines = instance_lines(cell)
    assert cell.subckt().splitlines()[0] == ".subckt level E1 EM B1 BM C"
    assert [line for line in lines if line[-1] == cell.info["unit"] and line[1] == "E1"] == [
        ["XQ0", "E1", "B1", "C", "pnp_05v5_e3p4"]]
    group = [line for line in lines if line[1:] == ["EM", "BM", "C", "pnp_05v5_e3p4"]]
    dummies = [line for line in lines if line[1:] == ["C", "pnp_05v5_e3p4_dummy"]]
    assert len(group) == 48 and len(dummies) == 32 and len(lines) == 81
    assert len({line[0] for line in lines}) == 81
    assert not any("=" in word for line in lines for word in line)
    netlist = cell.netlist()
    assert f"XQ1 C B E {MODEL}" in netlist and f"XQ1 C C C {MODEL}" in netlist


# BAD REQUESTS
@pytest.mark.parametrize("ratio, message", [
    (1, "odd"),
    (47, "odd"),
    (-2, "negative"),
    (-1, "negative"),
    (48.0, "whole number"),
    ("48", "whole number"),
    (True, "whole number"),
    (None, "whole number"),
])
def test_bad_ratios_are_refused(ratio, message):
    with pytest.raises(SizeError, match=f"^ratio: .*{message}"):
        pnp_array(ratio)


def test_bad_bases_are_refused():
    with pytest.raises(SizeError, match="^bases: .*neither"):
        pnp_array(8, bases="both")
    with pytest.raises(SizeError, match="^bases: .*lone unit"):
        pnp_array(0, bases="split")


def test_an_emitter_without_a_model_is_refused():
    with pytest.raises(SizeError, match="^emitter: "):
        pnp_array(8, emitter=3.45)


def test_an_unknown_kit_is_refused():
    with pytest.raises(ValueError, match="^kit: 'nokit'"):
        pnp_array(8, kit="nokit")


# SIZED CELLS
@pytest.mark.parametrize("name, first, second, pins", [
    ("pnp_level_upper", "Q1", "Q2", ["E1", "EM", "B1", "BM", "C"]),
    ("pnp_level_lower", "Q4", "Q5", ["E1", "EM", "B", "C"]),
    ("pnp_unit", "Q3", None, ["E1", "B", "C"]),
])
def test_levels_take_their_ratio_from_the_sizing(name, first, second, pins):
    devices = json.loads(build.SIZING.read_text())["devices"]["bgr"]
    cell = build.sized_pnp(name)
    ratio = devices[second]["m"] if second else 0
    assert devices[first]["m"] == 1
    assert cell.name == name and cell.pins == pins
    assert cell.info["counts"]["E1"] == 1 and cell.info["counts"]["EM"] == ratio
    assert cell.info["model"].endswith("__" + devices[first]["model"])


@pytest.mark.parametrize("device, change, message", [
    ("Q4", {"m": 2}, "not the single unit"),
    ("Q5", {"model": "pnp_05v5_W0p68L0p68"}, "not one modelled pnp unit"),
    ("Q4", {"model": "pnp_05v5_W0p68L0p68"}, "not one modelled pnp unit"),
    ("Q5", {"m": 47}, "odd"),
])
def test_sizing_that_is_no_level_is_refused(tmp_path, device, change, message):
    sizing = json.loads(build.SIZING.read_text())
    sizing["devices"]["bgr"][device].update(change)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(ValueError, match=message):
        build.sized_pnp("pnp_level_lower", sizing=path)


def test_sizing_without_a_count_is_refused(tmp_path):
    sizing = json.loads(build.SIZING.read_text())
    del sizing["devices"]["bgr"]["Q2"]["m"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(ValueError, match="need model and m"):
        build.sized_pnp("pnp_level_upper", sizing=path)
