import klayout.db as db
import pytest

from medlane import blocks, devices
from medlane.cell import SizeError
from shapes import device_lines, off_grid

# GUARD RINGS
RINGS = [("p", "solid"), ("n", "solid"), ("n", "annular")]
INNER = [db.Box(0, 0, 2000, 1500), db.Box(-1005, -35, 2340, 2705), db.Box(0, 0, 340, 340)]


@pytest.mark.parametrize("kind, well", RINGS)
@pytest.mark.parametrize("inner", INNER, ids=str)
def test_ring_on_grid(kind, well, inner):
    assert off_grid(blocks.guard_ring("ring", inner, kind, "VX", well=well)) == []


@pytest.mark.parametrize("kind, well", RINGS)
def test_ring_closed_and_contacted(kind, well):
    inner = db.Box(0, 0, 3000, 2000)
    ring = blocks.guard_ring("ring", inner, kind, "VX", well=well)
    tap = ring.region("tap")
    assert tap.count() == 1 and tap.holes().count() == 1
    assert (tap & db.Region(inner)).is_empty()
    for layer in ("li", "met1"):
        metal = ring.region(layer)
        assert metal.count() == 1 and metal.holes().count() == 1
    for cut, layers in (("licon", ("tap", "li")), ("mcon", ("li", "met1"))):
        cuts = ring.region(cut)
        assert cuts.count() > 8
        for layer in layers:
            assert (cuts - ring.region(layer)).is_empty()


@pytest.mark.parametrize("kind, well", RINGS)
def test_ring_port_and_pins(kind, well):
    ring = blocks.guard_ring("ring", db.Box(0, 0, 3000, 2000), kind, "VGUARD", well=well)
    assert ring.pins == ["VGUARD"]
    assert ring.nets() == ["VGUARD"]
    port = ring.port("VGUARD", "met1")
    assert (db.Region(port.box) - ring.region("met1")).is_empty()
    assert device_lines(ring) == []


@pytest.mark.parametrize("inner, parameter", [
    (db.Box(0, 0, 335, 1000), "inner"),
    (db.Box(0, 0, 1000, 335), "inner"),
    (db.Box(0, 0, 0, 0), "inner"),
])
def test_ring_rejects_small(inner, parameter):
    with pytest.raises(SizeError, match=rf"^{parameter}: "):
        blocks.guard_ring("ring", inner, "p", "VX")


@pytest.mark.parametrize("kind, well, parameter", [("q", "solid", "kind"), ("", "solid", "kind"),
                                                   ("n", "ring", "well")])
def test_ring_rejects_kind(kind, well, parameter):
    with pytest.raises(SizeError, match=rf"^{parameter}: "):
        blocks.guard_ring("ring", db.Box(0, 0, 1000, 1000), kind, "VX", well=well)


# RINGED DEVICES
RINGED = [
    ("nfet", 2, 0.5, 4, "p", "solid"),
    ("pfet", 2, 0.5, 4, "n", "solid"),
    ("nfet", 0.42, 1, 3, "n", "annular"),
    ("pfet", 10, 0.505, 3, "n", "solid"),     # an odd number of grid steps across
    ("nfet", 2.005, 0.505, 1, "p", "solid"),
]


@pytest.fixture(scope="module")
def ringed():
    return {case: blocks.ringed(devices.mos(*case[:4]), case[4], "VGUARD", well=case[5]) for case in RINGED}


@pytest.mark.parametrize("case", RINGED, ids=lambda case: "-".join(map(str, case)))
def test_ringed_on_grid(ringed, case):
    assert off_grid(ringed[case]) == []


@pytest.mark.parametrize("case", RINGED, ids=lambda case: "-".join(map(str, case)))
def test_ringed_ports_and_netlist(ringed, case):
    fingers, ring_kind = case[3], case[4]
    cell = ringed[case]
    device = next(name for name in cell.children if not name.startswith("ring_"))
    assert cell.pins == ["S", "D", "G", "VGUARD"]
    assert cell.nets() == ["D", "G", "S", "VGUARD"]
    assert cell.info["ring"]["net"] == "VGUARD"
    assert cell.info["ring"]["kind"] == ring_kind
    assert f"X1 S D G VGUARD {device}" in cell.netlist().splitlines()
    assert len(device_lines(cell)) == fingers + 2
    for port in cell.ports:
        assert (db.Region(port.box) - cell.region(port.layer)).is_empty()


@pytest.mark.parametrize("case", RINGED, ids=lambda case: "-".join(map(str, case)))
def test_ringed_clear_of_the_device(ringed, case):
    cell = ringed[case]
    inner = cell.info["ring"]["inner"]
    device = next(child for child in cell.children.values() if not child.name.startswith("ring_"))
    for layer in ("diff", "poly", "licon", "li", "met1"):
        extent = device.extent(layer)
        assert inner.contains(extent.p1) and inner.contains(extent.p2)


def test_ringed_twice():
    cell = blocks.ringed(blocks.ringed(devices.mos("pfet", 2, 0.5, 2), "n", "VDD"), "p", "VSS", name="twice")
    assert off_grid(cell) == []
    assert cell.pins == ["S", "D", "G", "VDD", "VSS"]
    assert cell.nets() == ["D", "G", "S", "VDD", "VSS"]
    assert len(device_lines(cell)) == 4


def test_ringed_rejects_kind():
    with pytest.raises(SizeError, match=r"^kind: "):
        blocks.ringed(devices.mos("nfet", 2, 0.5, 2), "q", "VSS")
