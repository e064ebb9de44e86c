import klayout.db as db
import pytest

from medlane import blocks
from medlane.blocks.pass_device import LOAD, current_ratios, cuts_for, pass_array, width_for
from medlane.cell import SizeError

PORTS = {"GATE": "met3", "VIN": "met3", "VOUT": "met3", "VSS": "met1"}


@pytest.fixture(scope="module")
def small():
    return pass_array(fingers=8, rows=2, name="pass_array_nf8")


@pytest.fixture(scope="module")
def full():
    return pass_array()


def points(cell):
    for index in cell.layout.layer_indexes():
        shapes = cell.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape, trans = shapes.shape(), shapes.trans()
            if shape.is_text():
                yield shape.text.transformed(trans).trans.disp
            else:
                yield from shape.polygon.transformed(trans).each_point_hull()
            shapes.next()


def labels(cell):
    found = {}
    for index in cell.layout.layer_indexes():
        info = cell.layout.get_info(index)
        for shape in cell.cell.shapes(index).each(db.Shapes.STexts):
            found[shape.text.string] = (info.layer, info.datatype)
    return found


def device_lines(cell):
    return [line.split() for line in cell.netlist().splitlines() if "sky130_fd_pr__" in line]


# GEOMETRY
@pytest.mark.parametrize("array", ["small", "full"])
def test_on_grid(array, request):
    cell = request.getfixturevalue(array)
    off = [point for point in points(cell) if point.x % 5 or point.y % 5]
    assert off == []


def test_ports_labelled_in_top_cell(full):
    assert full.pins == ["GATE", "VIN", "VOUT", "VSS"]
    assert full.nets() == sorted(PORTS)
    found = labels(full)
    for net, layer in PORTS.items():
        assert full.port(net, layer)
        assert found[net] == (full.tech.layers[layer][0], 16)


def test_p_ring_clears_the_well(full):
    p_tap = full.region("tap") & full.region("psdm")
    assert not p_tap.is_empty()
    assert p_tap.separation_check(full.region("nwell"), 430).is_empty()
    assert (p_tap & full.region("nwell")).is_empty()


def test_tap_bar_between_rows(full):
    n_tap = (full.region("tap") & full.region("nsdm")).merged()
    assert n_tap.count() == 1
    assert n_tap.holes().count() == full.info["rows"]


def test_wide_fingers_break_latchup_reach():
    with pytest.raises(SizeError, match=r"^w: .*LU\.3"):
        pass_array(fingers=40, w=40, rows=1, name="pass_wide")


# NETLIST
@pytest.mark.parametrize("array", ["small", "full"])
def test_one_line_per_finger(array, request):
    cell = request.getfixturevalue(array)
    lines = device_lines(cell)
    fingers, rows = cell.info["fingers"], cell.info["rows"]
    assert len(lines) == fingers + 2 * rows
    assert sum(line[0].startswith("XD") for line in lines) == 2 * rows
    for line in lines:
        assert line[5:] == ["sky130_fd_pr__pfet_g5v0d10v5", "W=10", "L=0.5"]
        assert line[4] == "VIN"
        assert line[2] == ("VIN" if line[0].startswith("XD") else "GATE")
    assert not any(word.lower().startswith("m=") for line in lines for word in line)
    assert cell.netlist().count(".subckt") == 1


# CURRENT
def test_current_at_full_load(full):
    ratios = current_ratios(full.info, 20.0)
    assert ratios == full.info["current"]
    assert max(ratios.values()) <= 1
    assert full.info["current_worst"] <= 1
    assert {item.split()[1] for item in ratios} == {"met1", "mcon", "via", "met2", "via2", "met3"}


def test_strap_one_step_narrow_is_flagged(full):
    narrow = pass_array(load=LOAD - 0.01, name="pass_narrow")
    assert narrow.info["strap"] == full.info["strap"] - 5
    ratios = current_ratios(narrow.info, 20.0)
    assert ratios["VIN met2 strap"] > 1
    assert ratios["VOUT met2 strap"] > 1
    assert max(ratios.values()) > 1


# SIZES
@pytest.mark.parametrize("parameter, sizes", [
    ("fingers", {"fingers": 0}),
    ("fingers", {"fingers": -8}),
    ("fingers", {"fingers": 8.0}),
    ("fingers", {"fingers": "8"}),
    ("rows", {"fingers": 8, "rows": 3}),
    ("rows", {"fingers": 8, "rows": 0}),
    ("w", {"fingers": 8, "rows": 2, "w": 10.0025}),
    ("w", {"fingers": 8, "rows": 2, "w": 0.4}),
    ("l", {"fingers": 8, "rows": 2, "l": 0.45}),
    ("l", {"fingers": 8, "rows": 2, "l": 0.5025}),
    ("load", {"fingers": 8, "rows": 2, "load": 0}),
])
def test_bad_size(parameter, sizes):
    with pytest.raises(SizeError) as error:
        pass_array(**sizes)
    assert str(error.value).startswith(f"{parameter}:")


def test_unknown_kit():
    with pytest.raises(ValueError, match="^kit:"):
        pass_array(fingers=8, rows=2, kit="nokit")


def test_exported():
    assert blocks.pass_array is pass_array


def test_wire_sizes_against_hand_values():
    # 5 mA a row on met2 at 2.8 mA/um halved: 5 / 1.4 = 3.571 um, so 3.575 um on the grid
    assert width_for(5.0, "met2") == 3575
    # 20 mA on met3 at 6.8 mA/um halved: 20 / 3.4 = 5.882 um, so 5.885 um
    assert width_for(20.0, "met3") == 5885
    # a drain column feeds two fingers, 2 x 20 / 120 mA, over vias of 0.145 mA each: 3 vias
    assert cuts_for(2 * 20.0 / 120, "via") == 3
