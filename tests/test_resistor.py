import json
import pathlib
import tomllib

import pytest

import benchdeck
from benchdeck import once_each, printed
from medlane import build, devices, passives
from medlane.blocks import resistor_array
from medlane.cell import SizeError
from shapes import device_lines, off_grid

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "resistors.sp"
STANDIN = ROOT / "tests" / "cases" / "resistors_standin.spice"
CONFIG = ROOT / "signoff" / "medlane.toml"
SIZING = ROOT / "designs" / "ldo_1v8" / "sizing.json"
WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
NAMES = ["top_a", "foot_a", "fb_v", "biased", "ratio", "ratio_error", "r4_ohm", "r5_ohm", "rz_ohm", "startup_ohm"]


def boxes(region):
    return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each()))


# SEGMENT
@pytest.mark.parametrize("w", WIDTHS)
def test_segment_is_on_the_grid_with_the_drawn_body(w):
    cell = devices.resistor(w, 7.01)
    width = round(w * 1000)
    assert off_grid(cell) == []
    assert boxes(cell.region("polyres")) == [(0, 0, width, 7010)]
    assert boxes(cell.region("poly")) == [(0, -2080, width, 9090)]
    assert (cell.region("poly") - cell.region("urpm")).is_empty()
    assert (cell.region("poly") - cell.region("npc")).is_empty()
    assert cell.region("urpm").bbox().width() >= 1270
    assert device_lines(cell) == [f"XR0 P N B sky130_fd_pr__res_xhigh_po_{f'{w:.2f}'.replace('.', 'p')} L=7.01 W={w}"]
    assert [port.net for port in cell.ports] == ["P", "N"]


def test_each_head_has_its_contact_slots_against_the_body():
    cell = devices.resistor(1.41, 5)
    slots = boxes(cell.region("licon"))
    assert len(slots) == 4
    assert all(right - left == 190 and top - bottom == 2000 for left, bottom, right, top in slots)
    assert {bottom for _, bottom, _, _ in slots} == {-2000, 5000}


@pytest.mark.parametrize("w", [0.3, 0.5, 1.0, 5.74, 6])
def test_a_width_without_a_model_fails_naming_w(w):
    with pytest.raises(SizeError, match=r"^w: .*no res_xhigh_po model"):
        passives.resistor(w, 10)


@pytest.mark.parametrize("l, message", [(0.495, "below the least body"), (-1, "below the least body"),
                                        (10.002, "off the 5 nm grid"), ("10", "not a number")])
def test_a_bad_length_fails_naming_l(l, message):
    with pytest.raises(SizeError, match=rf"^l: .*{message}"):
        passives.resistor(0.35, l)


def test_the_least_body_is_drawn():
    assert passives.resistor(0.35, 0.5).info["l"] == 500


# FOLDED ARRAY
@pytest.mark.parametrize("count", [1, 2, 5, 16])
def test_segment_count_equals_the_parameter(count):
    cell = resistor_array(0.35, 2, [("R", count, "A", "B")])
    assert off_grid(cell) == []
    lines = [line for line in cell.netlist().splitlines() if line.startswith("XR_")]
    dummies = [line for line in cell.netlist().splitlines() if line.startswith("XD")]
    assert len(lines) == count
    assert dummies == ["XD0 VSS VSS VSS res_xhigh_po_w0p35_l2", "XD1 VSS VSS VSS res_xhigh_po_w0p35_l2"]
    assert len(list(cell.region("polyres").each())) == count + 2
    assert cell.pins == ["A", "B", "VSS"]


def test_a_folded_string_is_one_chain_from_end_to_end():
    cell = resistor_array(0.35, 2, [("R", 5, "A", "B", {2: "T"})])
    pairs = [line.split()[1:3] for line in cell.netlist().splitlines() if line.startswith("XR_")]
    chain = ["A"]
    for top, bottom in pairs:
        here = chain[-1]
        assert here in (top, bottom)
        chain.append(bottom if here == top else top)
    assert chain == ["A", "R_1", "T", "R_3", "R_4", "B"]
    assert sorted(port.net for port in cell.ports) == ["A", "B", "T", "VSS"]


@pytest.mark.parametrize("count", [0, -3])
def test_a_zero_or_negative_count_fails_naming_count(count):
    with pytest.raises(SizeError, match=r"count"):
        resistor_array(0.35, 2, [("R", count, "A", "B")])


@pytest.mark.parametrize("count", [2.0, True, "4"])
def test_a_count_that_is_no_whole_number_fails(count):
    with pytest.raises(SizeError, match=r"count"):
        resistor_array(0.35, 2, [("R", count, "A", "B")])


@pytest.mark.parametrize("taps", [{0: "T"}, {5: "T"}, {2: "A"}, {2: "R_3"}, [2]])
def test_a_tap_outside_the_string_fails(taps):
    with pytest.raises(SizeError, match=r"^taps: "):
        resistor_array(0.35, 2, [("R", 5, "A", "B", taps)])


def test_an_array_refuses_a_width_and_a_length_like_the_segment():
    with pytest.raises(SizeError, match=r"^w: "):
        resistor_array(0.5, 2, [("R", 2, "A", "B")])
    with pytest.raises(SizeError, match=r"^l: "):
        resistor_array(0.35, 0.45, [("R", 2, "A", "B")])


# SIZED CELLS
def sized():
    return json.loads(SIZING.read_text())


def test_divider_ratio_and_values_are_within_the_tolerance_of_sizing():
    plan = build.folded_plan("res_divider")
    gain = sized()["figures"]["divider_gain"]
    assert plan["counts"] == {"R4": 53, "R5": 25}
    assert abs(plan["drawn"][1] / plan["drawn"][0] / (gain - 1) - 1) < 0.002
    assert plan["taps"] == {53: "FB"}


@pytest.mark.parametrize("name, device", [("res_rz", "RZ"), ("res_startup", "RSUA")])
def test_folded_cells_give_the_sized_resistance(name, device):
    plan = build.folded_plan(name)
    for value, drawn in zip(plan["values"], plan["drawn"]):
        assert abs(drawn / value - 1) < 1e-3
    assert plan["w"] == sized()["devices"][build.FOLDED[name][0]][device]["W"]


def test_a_resistor_of_another_model_is_refused(tmp_path):
    table = sized()
    table["devices"]["error_amp"]["RZ"]["model"] = "res_high_po_0p35"
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(table))
    with pytest.raises(ValueError, match="not a res_xhigh_po"):
        build.folded_plan("res_rz", path)


def test_a_resistor_without_its_length_is_refused(tmp_path):
    table = sized()
    del table["devices"]["ldo_1v8"]["R5"]["L"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(table))
    with pytest.raises(ValueError, match="R5 needs model, W and L"):
        build.folded_plan("res_divider", path)


# BENCH ON THE STAND-IN
def on_standin(params=(), temp=27):
    body = [line for line in BENCH.read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    tail = [f".temp {temp}", *(f".param {name}={value}" for name, value in [("vdd", 3.3), *params])]
    return "\n".join(["* resistors bench on a stand-in", f".include {STANDIN}", *body, *tail, ".end"]) + "\n"


def bench_run(tmp_path, params=()):
    code, log = benchdeck.run(tmp_path, "resistors", on_standin(params))
    assert code == 0, log
    return once_each(printed(log, NAMES), NAMES), log


def test_standin_reads_its_hand_values(tmp_path):
    found, _ = bench_run(tmp_path)
    assert found["biased"] == 1.0
    assert found["ratio"] == pytest.approx(9619.3 / 20392.8, rel=1e-6)
    assert found["r4_ohm"] == pytest.approx(20392.8, rel=1e-6)
    assert found["rz_ohm"] == pytest.approx(1.30009e6, rel=1e-6)
    assert found["startup_ohm"] == pytest.approx(4 * 2.50016e6, rel=1e-6)


# 1.8 V over 30012 ohm is 59.98 uA; the window is 40 to 80 uA.
@pytest.mark.parametrize("scale, biased", [(0.76, 1.0), (0.74, 0.0), (1.48, 1.0), (1.52, 0.0)])
def test_current_window_either_side(tmp_path, scale, biased):
    found, _ = bench_run(tmp_path, [("standin_scale", scale)])
    assert found["biased"] == biased


# FB sits at 1.2234 V for the sized ratio; these put it 3.5 % and 5.9 % off, in both directions.
@pytest.mark.parametrize("r5, biased", [(8600, 1.0), (7950, 0.0), (10700, 1.0), (11500, 0.0)])
def test_fb_window_either_side(tmp_path, r5, biased):
    found, _ = bench_run(tmp_path, [("standin_r5", r5)])
    assert found["biased"] == biased


def test_an_open_divider_is_a_wrong_operating_point(tmp_path):
    found, log = bench_run(tmp_path, [("standin_r5", 1e12)])
    assert found["biased"] == 0.0
    assert "res_divider outside its windows" in log


def test_a_garbled_or_missing_figure_fails():
    with pytest.raises(ValueError, match="garbled"):
        printed("ratio = 0.47x\n", NAMES)
    with pytest.raises(ValueError, match="missing"):
        once_each(printed("ratio = 0.4715\n", NAMES), NAMES)


# ROWS
def test_ratio_row_is_the_sized_ratio_within_two_permille():
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    target = sized()["figures"]["divider_gain"] - 1
    row = rows["divider_ratio"]
    assert row["min"] == pytest.approx(target * 0.998, abs=1e-5)
    assert row["max"] == pytest.approx(target * 1.002, abs=1e-5)
    assert rows["divider_biased"]["min"] == 1
    assert {"res_rz", "res_startup", "res_divider"} <= set(tomllib.loads(CONFIG.read_text())["library"]["cells"])
