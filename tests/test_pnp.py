import klayout.db as db
import pytest

from medlane import bipolar, devices, tech
from medlane.blocks import pnp_array
from medlane.cell import Cell, SizeError
from shapes import device_lines, off_grid

MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


@pytest.fixture(scope="module")
def unit():
    return devices.pnp()


@pytest.fixture(scope="module")
def dummy():
    return bipolar.pnp_dummy()


@pytest.fixture(scope="module")
def pair(unit):
    """Two units a pitch apart, sharing one collector band."""
    cell = Cell("pnp_pair")
    cell.place(unit, 0, 0)
    cell.place(unit, unit.info["pitch"], 0)
    return cell


def boxes(region):
    return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each()))


# GEOMETRY
@pytest.mark.parametrize("name", ["unit", "dummy", "pair"])
def test_every_shape_is_on_the_grid(request, name):
    assert off_grid(request.getfixturevalue(name)) == []


def test_emitter_is_exactly_the_modelled_square(unit):
    emitter = unit.region("diff")
    assert boxes(emitter) == [(-1700, -1700, 1700, 1700)]
    assert emitter.area() == 3400 * 3400
    assert (emitter - unit.region("psdm")).is_empty()
    assert (emitter - unit.region("nwell")).is_empty()


def test_base_and_collector_are_closed_rings(unit):
    taps = list(unit.region("tap").each())
    assert len(taps) == 2
    assert all(polygon.holes() == 1 for polygon in taps)
    base, collector = sorted(taps, key=lambda polygon: polygon.bbox().width())
    assert base.bbox() == db.Box(-2380, -2380, 2380, 2380)
    assert collector.bbox() == db.Box(-3400, -3400, 3400, 3400)
    assert (unit.region("tap") & unit.region("nwell")).area() == db.Region(base).area()
    assert (db.Region(base) - unit.region("nsdm")).is_empty()
    assert (db.Region(collector) - unit.region("psdm")).is_empty()
    assert (unit.region("nsdm") & unit.region("psdm")).is_empty()


def test_marker_covers_the_well_and_no_thick_oxide(unit):
    assert (unit.region("nwell") - unit.region("pnpid")).is_empty()
    assert unit.region("hvi").is_empty()


def test_nothing_above_met1(unit, dummy):
    for cell in (unit, dummy):
        assert all(cell.region(layer).is_empty() for layer in ("via", "met2", "met3", "met4"))


def test_shared_collector_band_draws_the_same_cuts(unit, pair):
    assert unit.info["pitch"] == 6390
    for layer in ("licon", "mcon"):
        own = unit.region(layer)
        shared = own & own.moved(6390, 0)
        cuts = boxes(pair.region(layer))
        assert all(right - left == 170 and top - bottom == 170 for left, bottom, right, top in cuts), layer
        band = [cut for cut in boxes(own) if cut[0] >= 2990]
        assert len(boxes(shared)) == len(band) > 0, layer
        assert len(cuts) == 2 * len(boxes(own)) - len(band), layer
    wells = boxes(pair.region("nwell"))
    assert len(wells) == 2
    assert wells[1][0] - wells[0][2] >= tech.RULES["nwell.2a"]


# PORTS AND NETLIST
def test_ports(unit):
    assert unit.pins == ["E", "B", "C"]
    assert {port.net: port.layer for port in unit.ports} == {"E": "met1", "B": "met1", "C": "met1"}
    assert unit.port("E").box == db.Box(-1670, -1670, 1670, 1670)
    metal = unit.region("met1")
    for port in unit.ports:
        assert (db.Region(port.box) - metal).is_empty()


def test_subcircuit(unit):
    assert unit.name == "pnp_05v5_e3p4"
    assert unit.subckt() == f".subckt pnp_05v5_e3p4 E B C\nXQ1 C B E {MODEL}\n.ends pnp_05v5_e3p4\n"
    assert "m=" not in unit.netlist().lower()


def test_dummy_ties_every_terminal(dummy):
    assert dummy.pins == ["C"]
    assert device_lines(dummy) == [f"XQ1 C C C {MODEL}"]
    assert len(list(dummy.region("met1").each())) == 1


def test_name_is_kept():
    assert devices.pnp(3.4, name="q3").name == "q3"


# BAD REQUESTS
@pytest.mark.parametrize("emitter", [0.68, 1.0, 3.395, 3.405, 6.8])
def test_emitter_without_a_model_fails(emitter):
    with pytest.raises(SizeError, match=r"^emitter: .*no model"):
        devices.pnp(emitter)
    with pytest.raises(SizeError, match=r"^emitter: "):
        bipolar.pnp_dummy(emitter)


@pytest.mark.parametrize("emitter", [3.4025, "3.4", None, True, -3.4])
def test_garbled_emitter_fails(emitter):
    with pytest.raises(SizeError, match=r"^emitter: "):
        devices.pnp(emitter)


def test_unknown_kit_fails():
    with pytest.raises(ValueError, match=r"^kit: 'nokit'"):
        devices.pnp(kit="nokit")
    with pytest.raises(ValueError, match=r"^kit: 'nokit'"):
        bipolar.pnp_dummy(kit="nokit")


def test_devices_has_no_other_bipolar_name():
    with pytest.raises(AttributeError):
        devices.npn


# Q3 AS THE BANDGAP PLACES IT
@pytest.fixture(scope="module")
def q3():
    return pnp_array(0, name="pnp_unit")


def test_q3_is_the_unit_in_eight_dummies(q3):
    assert off_grid(q3) == []
    assert q3.pins == ["E1", "B", "C"]
    assert {port.net for port in q3.ports} == {"E1", "B", "C"}
    lines = [line.split() for line in q3.lines]
    assert [line[1:] for line in lines if line[-1] == "pnp_05v5_e3p4"] == [["E1", "B", "C", "pnp_05v5_e3p4"]]
    assert [line[1:] for line in lines if line[-1] != "pnp_05v5_e3p4"] == [["C", "pnp_05v5_e3p4_dummy"]] * 8


def test_q3_emitters_are_modelled_squares_about_the_centre(q3):
    emitters = boxes(q3.region("diff"))
    assert len(emitters) == 9
    assert all(right - left == 3400 and top - bottom == 3400 for left, bottom, right, top in emitters)
    assert (-1700, -1700, 1700, 1700) in emitters
    assert sum(left + right for left, _, right, _ in emitters) == 0
    assert len(list(q3.region("nwell").each())) == 9
    assert q3.region("hvi").is_empty()
