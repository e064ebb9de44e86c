import json
import math
import pathlib
import re
import tomllib

import klayout.db as db
import pytest

import benchdeck
from benchdeck import once_each, printed
from medlane import blocks, build, devices, tech
from medlane.blocks import cap_arrays
from medlane.cell import SizeError
from shapes import device_lines, off_grid

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "caps.sp"
STANDIN = ROOT / "tests" / "cases" / "cap_standin.spice"
CONFIG = ROOT / "signoff" / "medlane.toml"
SIZING = ROOT / "designs" / "ldo_1v8" / "sizing.json"

ARRAYS = ("ea", "a1")
CELLS = {"ea": "cap_cc_ea", "a1": "cap_cc_a1"}
NAMES = [*(f"{kind}_{array}_pf" for kind in ("cap", "kit") for array in ARRAYS),
         *(f"phase_{which}{array}_deg" for array in ARRAYS for which in ("", "kit_")),
         *(f"density_kit_{array}" for array in ARRAYS), *(f"measured_{array}" for array in ARRAYS),
         *(f"ratio_{array}" for array in ARRAYS)]
# Stand-in kit devices at 2.0 fF/um2: 66 x 900 um2 and 19 x 400 um2
KIT_PF = {"ea": 118.8, "a1": 15.2}
EXACT = 1e-6

# (units, w, l, columns)
REQUESTS = [(1, 30, 30, None), (1, 1, 1.5, None), (66, 30, 30, None), (18, 20, 20, None), (6, 2, 3, 3)]


def generated(units, w, l, columns):
    if units == 1 and columns is None:
        return devices.mim(w, l)
    return blocks.cap_array(units, w, l, columns=columns)


@pytest.fixture(scope="module", params=REQUESTS, ids=lambda request: "u{}_w{}_l{}_c{}".format(*request))
def built(request):
    return request.param, generated(*request.param)


def boxes(cell, layer):
    return [polygon.bbox() for polygon in cell.region(layer).each()]


# GEOMETRY
def test_every_shape_is_on_the_grid(built):
    _, cell = built
    assert off_grid(cell) == []


def test_unit_count_and_size(built):
    (units, w, l, columns), cell = built
    capms = boxes(cell, "capm")
    assert len(capms) == units
    assert {(box.width(), box.height()) for box in capms} == {(round(w * 1000), round(l * 1000))}
    lines = device_lines(cell)
    assert len(lines) == units
    assert {" ".join(line.split()[1:]) for line in lines} == {f"TOP BOT sky130_fd_pr__cap_mim_m3_1 W={w:g} L={l:g}"}
    assert not any("m=" in line.lower() for line in lines)
    assert cell.info["units"] == units == cell.info["columns"] * cell.info["rows"]
    if columns:
        assert cell.info["columns"] == columns


def test_plates_keep_the_rules(built):
    _, cell = built
    rules = tech.load().rules
    capm, met3, met4, via3 = (cell.region(layer) for layer in ("capm", "met3", "met4", "via3"))
    assert capm.space_check(rules["capm.2a"]).is_empty()
    assert (capm.sized(rules["capm.3"]) - met3).is_empty()
    assert (via3.sized(rules["capm.4"]) - capm).is_empty()
    assert (via3.sized(rules["m4.3"]) - met4).is_empty()
    assert via3.width_check(rules["via3.1"]).is_empty() and via3.space_check(rules["via3.2"]).is_empty()
    assert met3.count() == 1 and met4.count() == 1
    # every capm has its own via3 column
    assert all(not (db.Region(box) & via3).is_empty() for box in boxes(cell, "capm"))


def test_ports_are_on_the_plates(built):
    _, cell = built
    assert cell.pins == ["TOP", "BOT"]
    top, bottom = cell.port("TOP"), cell.port("BOT")
    assert (top.layer, bottom.layer) == ("met4", "met3")
    assert (db.Region(top.box) - cell.region("met4")).is_empty()
    assert (db.Region(bottom.box) - cell.region("met3")).is_empty()
    assert (db.Region(bottom.box) & cell.region("capm")).is_empty()


def test_keepouts_cover_the_plates(built):
    _, cell = built
    keepouts = cell.info["keepouts"]
    rules = tech.load().rules
    for layer, rule in (("met3", "capm.2b"), ("capm", "capm.11")):
        around = cell.extent(layer).enlarged(rules[rule], rules[rule])
        assert keepouts["met3"] + around == keepouts["met3"]
    assert keepouts["met4"] == cell.extent("met4").enlarged(rules["m4.5ab"], rules["m4.5ab"])
    assert len(keepouts["via2"]) == cell.info["units"]
    assert keepouts["no_edges_under"]["layers"] == ("nwell", "diff", "tap", "poly", "li", "met1")


@pytest.mark.parametrize("units, columns", [(66, 6), (18, 3), (7, 1), (16, 4), (12, 3), (1, 1)])
def test_columns_are_the_divisor_nearest_the_square_root(units, columns):
    assert cap_arrays.columns_for(units) == columns


# BAD SIZES
@pytest.mark.parametrize("call, parameter", [
    (lambda: blocks.cap_array(0, 30, 30), "units"),
    (lambda: blocks.cap_array(-3, 30, 30), "units"),
    (lambda: blocks.cap_array(2.0, 30, 30), "units"),
    (lambda: blocks.cap_array(True, 30, 30), "units"),
    (lambda: blocks.cap_array(4, 0.995, 30), "w"),
    (lambda: blocks.cap_array(4, 30, 0.5), "l"),
    (lambda: blocks.cap_array(4, -30, 30), "w"),
    (lambda: blocks.cap_array(4, 30.001, 30), "w"),
    (lambda: blocks.cap_array(4, 30, 29.9975), "l"),
    (lambda: blocks.cap_array(66, 30, 30, columns=4), "columns"),
    (lambda: blocks.cap_array(66, 30, 30, columns=0), "columns"),
    (lambda: devices.mim(0.995, 2), "w"),
    (lambda: devices.mim(2, 0), "l"),
    (lambda: devices.mim(2, 2.002), "l"),
], ids=["zero", "negative", "float", "bool", "narrow", "short", "negative_w", "off_grid_w", "off_grid_l",
        "columns_not_dividing", "no_columns", "unit_narrow", "unit_zero", "unit_off_grid"])
def test_bad_sizes_name_the_parameter(call, parameter):
    with pytest.raises(SizeError, match=rf"^{parameter}: "):
        call()


def test_least_side_is_drawn():
    cell = devices.mim(1, 1)
    assert boxes(cell, "capm") == [db.Box(0, 0, 1000, 1000)]


def test_unknown_kit_names_the_kit():
    with pytest.raises(ValueError, match=r"^kit: 'nokit'"):
        blocks.cap_array(4, 30, 30, kit="nokit")


# SIZED CELLS
@pytest.mark.parametrize("name, units, side", [("cap_cc_ea", 66, 30000), ("cap_cc_a1", 19, 20000)])
def test_sized_cells_follow_sizing(name, units, side):
    cell = build.sized_cap(name)
    assert cell.name == name and cell.info["units"] == units
    assert (cell.info["w"], cell.info["l"]) == (side, side)
    assert len(device_lines(cell)) == units
    assert name in tomllib.loads(CONFIG.read_text())["library"]["cells"]


def test_a_sized_cap_of_another_model_is_refused(tmp_path):
    sizing = json.loads(SIZING.read_text())
    sizing["devices"]["bgr"]["CC"]["model"] = "cap_mim_m3_2"
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(ValueError, match="cap_cc_a1: cap_mim_m3_2 is not a cap_mim_m3_1"):
        build.sized_cap("cap_cc_a1", path)
    del sizing["devices"]["bgr"]["CC"]["MF"]
    path.write_text(json.dumps(sizing))
    with pytest.raises(ValueError, match="needs model, W, L and MF"):
        build.sized_cap("cap_cc_a1", path)


# BENCH AGAINST SIZING AND THE ROWS
def bench_params():
    text = "\n".join(line for line in BENCH.read_text().splitlines() if line.startswith(".param"))
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", text)}


def bench_lets():
    control = BENCH.read_text().split(".control", 1)[1]
    return {name: float(value) for name, value in re.findall(r"^let (\w+) = ([-+\d.e]+)$", control, re.M)}


def rows():
    return {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}


def test_kit_devices_have_the_sizes_of_sizing():
    sizing = json.loads(SIZING.read_text())["devices"]
    params = bench_params()
    for array, block in (("ea", "error_amp"), ("a1", "bgr")):
        size = sizing[block]["CC"]
        assert (params[f"w_{array}"], params[f"l_{array}"], params[f"mf_{array}"]) == (size["W"], size["L"], size["MF"])


def test_rows_hold_each_array_at_every_corner():
    found = rows()
    for array in ARRAYS:
        ratio, measured = found[f"{CELLS[array]}_ratio"], found[f"{CELLS[array]}_measured"]
        assert ratio["figure"] == f"caps.ratio_{array}" and (ratio["min"], ratio["max"]) == (1.00, 1.05)
        assert measured["figure"] == f"caps.measured_{array}" and measured["min"] == 1 and "max" not in measured
        for row in (ratio, measured):
            assert row["cell"] == CELLS[array] and row["at"] == {"temp": [-40, 27, 125]}
            assert "corners" not in row and "samples" not in row


# RATIO ON THE STAND-IN
DECK = benchdeck.PlainBench(BENCH, "caps", NAMES, STANDIN, timeout=120)
on_standin, run, figures, bench_run = DECK.deck, DECK.run, DECK.figures, DECK.bench_run


def rows():
    return {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}


def test_kit_devices_have_the_sizes_of_sizing():
    sizing = json.loads(SIZING.read_text())["devices"]
    params = bench_params()
    for array, block in (("ea", "error_amp"), ("a1", "bgr")):
        size = sizing[block]["CC"]
        assert (params[f"w_{array}"], params[f"l_{array}"], params[f"mf_{array}"]) == (size["W"], size["L"], size["MF"])


def test_rows_hold_each_array_at_every_corner():
    found = rows()
    for array in ARRAYS:
        ratio, measured = found[f"{CELLS[array]}_ratio"], found[f"{CELLS[array]}_measured"]
        assert ratio["figure"] == f"caps.ratio_{array}" and (ratio["min"], ratio["max"]) == (1.00, 1.05)
        assert measured["figure"] == f"caps.measured_{array}" and measured["min"] == 1 and "max" not in measured
        for row in (ratio, measured):
            assert row["cell"] == CELLS[array] and row["at"] == {"temp": [-40, 27, 125]}
            assert "corners" not in row and "samples" not in row


# RATIO ON THE STAND-IN
def on_standin(params=(), standin=STANDIN, temp=27):
    return benchdeck.plain_deck(BENCH, "caps bench on a stand-in", params, standin, temp)


def run(folder, text):
    return benchdeck.run(folder, "caps", text, timeout=120)


def figures(log):
    return once_each(printed(log, NAMES), NAMES)


def bench_run(tmp_path, params=(), **options):
    code, log = run(tmp_path, on_standin(params, **options))
    assert code == 0, log
    return figures(log), log


@pytest.mark.parametrize("temp", [-40, 125])
def test_known_values(tmp_path, temp):
    found, _ = bench_run(tmp_path, temp=temp)
    for array, ratio in (("ea", 1.003), ("a1", 1.006)):
        assert found[f"kit_{array}_pf"] == pytest.approx(KIT_PF[array], rel=EXACT)
        assert found[f"cap_{array}_pf"] == pytest.approx(ratio * KIT_PF[array], rel=EXACT)
        assert found[f"ratio_{array}"] == pytest.approx(ratio, rel=EXACT)
        assert found[f"density_kit_{array}"] == pytest.approx(2.0, rel=EXACT)
        assert found[f"phase_{array}_deg"] == pytest.approx(90, abs=1e-3)
        assert found[f"measured_{array}"] == 1.0


@pytest.mark.parametrize("array", ARRAYS)
@pytest.mark.parametrize("ratio, inside", [(0.9995, False), (1.0005, True), (1.0495, True), (1.0505, False)],
                         ids=["below_min", "above_min", "below_max", "above_max"])
def test_each_limit_either_side(tmp_path, array, ratio, inside):
    found, _ = bench_run(tmp_path, [(f"standin_{array}_ratio", ratio)])
    value = found[f"ratio_{array}"]
    assert value == pytest.approx(ratio, rel=EXACT)
    row = rows()[f"{CELLS[array]}_ratio"]
    assert (row["min"] <= value <= row["max"]) is inside
    other = ARRAYS[1 - ARRAYS.index(array)]
    assert found[f"ratio_{other}"] == pytest.approx(1.003 if other == "ea" else 1.006, rel=EXACT)


# MEASUREMENT
# A conductance G across the plates turns the admittance by atan(G / wC): 0.1 degree is G = 1.7453e-3 wC, which at
# 10 kHz is 76.5 Mohm across the ea stand-in's 119.16 pF and 630 Mohm across the a1 one's 14.49 pF. A series
# resistor turns it by atan(wRC): 0.1 degree is 233 ohm for ea and 1.92 kohm for a1.
@pytest.mark.parametrize("array, name, value, measured", [
    ("ea", "leak", 90e6, 1.0), ("ea", "leak", 65e6, 0.0),
    ("a1", "leak", 700e6, 1.0), ("a1", "leak", 520e6, 0.0),
    ("ea", "series", 200, 1.0), ("ea", "series", 270, 0.0),
    ("a1", "series", 1.65e3, 1.0), ("a1", "series", 2.2e3, 0.0),
    ("ea", "leak", 1, 0.0), ("a1", "series", 1e9, 0.0),
], ids=["ea_leak_inside", "ea_leak_outside", "a1_leak_inside", "a1_leak_outside", "ea_series_inside",
        "ea_series_outside", "a1_series_inside", "a1_series_outside", "ea_shorted", "a1_open"])
def test_phase_window(tmp_path, array, name, value, measured):
    assert bench_lets()["phase_window"] == 0.1
    found, log = bench_run(tmp_path, [(f"standin_{array}_{name}", value)])
    assert found[f"measured_{array}"] == measured
    assert (f"{CELLS[array]} not measured" in log) is (measured == 0)
    other = ARRAYS[1 - ARRAYS.index(array)]
    assert found[f"measured_{other}"] == 1.0


@pytest.mark.parametrize("density, measured", [(1.74, 0.0), (1.76, 1.0), (2.34, 1.0), (2.36, 0.0)],
                         ids=["below_min", "above_min", "below_max", "above_max"])
def test_kit_density_window(tmp_path, density, measured):
    lets = bench_lets()
    assert (lets["density_lo"], lets["density_hi"]) == (1.75, 2.35)
    found, _ = bench_run(tmp_path, [("standin_density", density)])
    for array in ARRAYS:
        assert found[f"density_kit_{array}"] == pytest.approx(density, rel=EXACT)
        assert found[f"measured_{array}"] == measured
        assert found[f"ratio_{array}"] == pytest.approx(1.003 if array == "ea" else 1.006, rel=EXACT)


# PARSER AND FAILED RUNS
GOOD_LOG = """cap_ea_pf = 1.2042147320e+02
kit_ea_pf = 1.1999097000e+02
cap_a1_pf = 1.4700287600e+01
kit_a1_pf = 1.4616810000e+01
phase_ea_deg = 9.0000000000e+01
phase_kit_ea_deg = 9.0000000000e+01
phase_a1_deg = 9.0000000000e+01
phase_kit_a1_deg = 9.0000000000e+01
density_kit_ea = 2.0200500000e+00
density_kit_a1 = 2.0301125000e+00
measured_ea = 1.0000000000e+00
measured_a1 = 1.0000000000e+00
ratio_ea = 1.0035877966e+00
ratio_a1 = 1.0057110683e+00
"""


def test_parser_reads_a_good_log():
    found = figures(GOOD_LOG)
    assert found["ratio_ea"] == 1.0035877966 and found["ratio_a1"] == 1.0057110683
    assert math.isclose(found["cap_ea_pf"] / found["kit_ea_pf"], found["ratio_ea"], rel_tol=1e-9)


@pytest.mark.parametrize("old, new", [
    ("ratio_ea = 1.0035877966e+00", "ratio_ea = 1.00358g7966e+00"),
    ("ratio_a1 = 1.0057110683e+00", "ratio_a1 = nan"),
    ("measured_ea = 1.0000000000e+00", "measured_ea ="),
    ("measured_a1 = 1.0000000000e+00\n", ""),
    ("ratio_ea = 1.0035877966e+00\n", ""),
    ("ratio_a1 = 1.0057110683e+00\n", "ratio_a1 = 1.0057110683e+00\nratio_a1 = 1.2\n"),
    ("kit_a1_pf = 1.4616810000e+01", "Error: no such vector ka1\nkit_a1_pf = 1.4616810000e+01"),
], ids=["garbled", "nan", "empty", "missing_measured", "missing_ratio", "doubled", "error"])
def test_parser_rejects(old, new):
    assert old in GOOD_LOG
    with pytest.raises(ValueError):
        figures(GOOD_LOG.replace(old, new))


def test_run_without_the_cells_is_rejected(tmp_path):
    _, log = run(tmp_path, on_standin(standin=None))
    with pytest.raises(ValueError):
        figures(log)
