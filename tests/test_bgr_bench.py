import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

import benchdeck
from benchdeck import printed, top_level

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "bgr.spice"
STANDIN = ROOT / "tests" / "cases" / "bgr_standin.spice"
CONFIG = ROOT / "signoff" / "ldo_1v8.toml"
SIZING = ROOT / "designs" / "ldo_1v8"

ONCE = ("vref", "ib1_ua", "mirror_vsg", "a1_tail_v", "a1_ugf_hz", "a1_pm_deg", "biased",
        "cold_level", "room_level", "hot_level", "vref_spread_mv")
WINDOW = re.compile(r"(\w+)_(low|high)=(\S+)")

# HAND VALUES OF THE STAND-IN
# T(f) = 1000/((1 + jf/1 kHz)(1 + jf/fp)). |T| = 1 where u = f^2 solves
# u^2/(a^2 b^2) + u (1/a^2 + 1/b^2) + 1 - 1000^2 = 0 with a = 1 kHz, b = fp, and
# PM = 180 - atan(f/a) - atan(f/b).
UGF = {1e6: 786150.9,      # u = 6.180333e11
       700e3: 704724.1,
       720e3: 711360.9}
PM = {1e6: 51.9002,        # 180 - 89.9271 - 38.1727
      700e3: 44.8886,      # 180 - 89.9187 - 45.1927
      720e3: 45.4264}      # 180 - 89.9195 - 44.6541
VREF_DEFAULT = 1.22
RELATIVE = 2e-3


# DECK AND RUNS
@pytest.fixture(scope="module")
def deck():
    subprocess.run(["make", "-s", "build/benches/bgr.spice"], cwd=ROOT, check=True, capture_output=True, text=True)
    return DECK.read_text()


def on_standin(text, params=(), standin=True, temp=27):
    """The deck as signoff runs it: no title, no kit models and no copy of the cell, with its temperature and
    parameters."""
    head = [f".include {STANDIN}"] * standin + [f".temp {temp}"]
    tail = [f".param {name}={value}" for name, value in params]
    return "\n".join(["* bgr bench on the stand-in", *head, *top_level(text), *tail, ".end"]) + "\n"


def run(folder, text):
    return benchdeck.run(folder, "bgr", text, timeout=60)


def figures(log, optional=()):
    """{name: [values]} of every figure; a garbled, missing or doubled one, or an ngspice complaint, is an error."""
    found = printed(log, (*ONCE, "op_temp", "crossing_phase"))
    if missing := [name for name in ONCE if name not in found and name not in optional]:
        raise ValueError(f"missing figures: {missing}")
    if doubled := [name for name in ONCE if len(found.get(name, [])) > 1]:
        raise ValueError(f"printed more than once: {doubled}")
    if len(found.get("op_temp", [])) != 3:
        raise ValueError("the temperature of the three steps was not read back")
    return {name: values[0] if name != "op_temp" else values for name, values in found.items()}


def simulate(deck, folder, params=(), **options):
    code, log = run(folder, on_standin(deck, params, **options))
    assert code == 0, log
    return figures(log, optional=("a1_pm_deg",))


def bench_rows():
    rows = tomllib.loads(CONFIG.read_text()).get("spec", [])
    return [row for row in rows if row["figure"].startswith("bgr.")]


def failed_rows(found):
    failed = set()
    for row in bench_rows():
        name = row["figure"].partition(".")[2]
        if name not in found:
            failed.add(row["name"])
        elif not row.get("min", -math.inf) <= found[name] <= row.get("max", math.inf):
            failed.add(row["name"])
    return failed


def windows(deck):
    """{quantity: (low, high)} from the bench's .csparam lines."""
    found = {}
    for line in deck.splitlines():
        if line.lower().startswith(".csparam"):
            for name, side, value in WINDOW.findall(line):
                found.setdefault(name, {})[side] = float(value)
    return {name: (sides["low"], sides["high"]) for name, sides in found.items()}


# FIGURES AGAINST THE HAND VALUES
@pytest.fixture(scope="module")
def nominal(deck, tmp_path_factory):
    return simulate(deck, tmp_path_factory.mktemp("nominal"), [("vdd", 2.5)])


def test_operating_point_figures(nominal):
    assert nominal["vref"] == pytest.approx(VREF_DEFAULT, abs=1e-6)
    assert nominal["ib1_ua"] == pytest.approx(2.5, rel=RELATIVE)
    assert nominal["mirror_vsg"] == pytest.approx(1.45, abs=1e-5)
    assert nominal["a1_tail_v"] == pytest.approx(0.6, abs=1e-6)
    assert nominal["biased"] == 1


def test_loop_figures(nominal):
    assert nominal["a1_ugf_hz"] == pytest.approx(UGF[1e6], rel=RELATIVE)
    assert nominal["a1_pm_deg"] == pytest.approx(PM[1e6], abs=0.1)


def test_temperature_steps_are_read_back(nominal):
    assert nominal["op_temp"] == pytest.approx([-40, 27, 125], abs=1e-6)


def test_the_nominal_standin_meets_every_row(nominal):
    assert {row["name"] for row in bench_rows()} == {"block_vref", "block_vref_spread", "block_a1_pm", "block_bgr_biased"}
    assert failed_rows(nominal) == set()


@pytest.mark.parametrize("slope, curve, levels", [
    (40e-6, 0, (-2.68, 0, 3.92)),              # rising: least cold, greatest hot
    (-40e-6, 0, (2.68, 0, -3.92)),             # falling: greatest cold, least hot
    (0, 1e-6, (4.489, 0, 9.604)),              # bowl: least room, greatest hot
    (0, -1e-6, (-4.489, 0, -9.604)),           # dome: greatest room, least hot
    (-40e-6, 1e-6, (7.169, 0, 5.684)),         # greatest cold, least room
    (40e-6, -1e-6, (-7.169, 0, -5.684)),       # greatest room, least cold
], ids=["rising", "falling", "bowl", "dome", "cold_high", "cold_low"])
def test_spread_over_temperature(deck, tmp_path, slope, curve, levels):
    found = simulate(deck, tmp_path, [("vdd", 2.5), ("standin_slope", slope), ("standin_curve", curve)])
    # level = slope*(T - 27) + curve*(T - 27)^2 in mV above 1.22 V, at -40, 27 and 125 C
    assert [found["cold_level"], found["room_level"], found["hot_level"]] == pytest.approx(
        [VREF_DEFAULT + level / 1e3 for level in levels], abs=1e-7)
    assert found["vref_spread_mv"] == pytest.approx(max(levels) - min(levels), abs=1e-4)


def test_vref_is_taken_at_the_run_temperature(deck, tmp_path):
    found = simulate(deck, tmp_path, [("vdd", 5.0), ("standin_slope", 40e-6)], temp=125)
    assert found["vref"] == pytest.approx(VREF_DEFAULT + 3.92e-3, abs=1e-7)   # 1.22 + 40u*98
    assert found["vref_spread_mv"] == pytest.approx(6.6, abs=1e-4)           # 40u*165 in mV
    assert found["op_temp"] == pytest.approx([-40, 27, 125], abs=1e-6)


# OPERATING-POINT WINDOWS
STANDIN_PARAMETER = {"vref": "standin_vref", "copy": "standin_copy", "vsg": "standin_vsg", "tail": "standin_tail"}


TAIL_FLOOR = 0.25     # MT's saturation, from the plan's headroom table
COPY_WIDENING = 1.25


@pytest.fixture(scope="module")
def sizing_windows():
    """The bench's windows as derived from the sizing code's figures at its nine corners and temperatures."""
    sys.path.insert(0, str(ROOT))
    from designs.ldo_1v8 import sizing
    design = sizing.Design()
    copies, gates, tails = [], [], []
    for condition in sizing.CONDITIONS:
        found = design._measure(design._bias_points(*condition))
        copies.append(design.bgr["current"] / design.bgr["copy_fingers"] * design.scale(*condition))
        gates.append(found["copy"]["vgs"])
        tails.append(found["stack_a"]["top"] - found["a1_pair"]["vgs"])
    margin = sizing.VSG_MARGIN
    return {"vref": tuple(json.loads((SIZING / "sizing.json").read_text())["figures"]["window_vref_v"]),
            "copy": (min(copies) / COPY_WIDENING, max(copies) * COPY_WIDENING),
            "vsg": (min(gates) - margin, max(gates) + margin),
            "tail": (max(TAIL_FLOOR, min(tails) - margin), max(tails) + margin)}


def test_the_windows_are_those_of_the_sizing_code(deck, sizing_windows):
    found = windows(deck)
    assert set(found) == set(STANDIN_PARAMETER) == set(sizing_windows)
    for name, (low, high) in sizing_windows.items():
        assert found[name] == pytest.approx((low, high), rel=2e-4), name
    assert found["vref"][0] > 0.7   # the wrong root seen at the tile


@pytest.mark.parametrize("quantity", list(STANDIN_PARAMETER))
@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
def test_each_window_bound(deck, tmp_path, quantity, side, inside):
    low, high = windows(deck)[quantity]
    bound = low if side == "low" else high
    step = 2e-3 * bound * (1 if (side == "low") == inside else -1)
    found = simulate(deck, tmp_path, [("vdd", 2.5), (STANDIN_PARAMETER[quantity], bound + step)])
    assert found["biased"] == (1 if inside else 0)


@pytest.mark.parametrize("params", [
    [("standin_vref", 0.7)],
    [("standin_vref", 0), ("standin_copy", 0), ("standin_vsg", 0), ("standin_tail", 0)],
], ids=["vref_0p7", "zero_current"])
def test_wrong_roots_are_not_biased(deck, tmp_path, params):
    assert simulate(deck, tmp_path, [("vdd", 2.5), *params])["biased"] == 0


def test_temperature_steps_that_do_nothing_are_not_biased(deck, tmp_path):
    stuck = deck.replace("option temp = $temperature", "option temp = 27")
    assert stuck != deck
    found = simulate(stuck, tmp_path, [("vdd", 2.5)])
    assert found["op_temp"] == pytest.approx([27, 27, 27])
    assert found["biased"] == 0


# ROWS EITHER SIDE OF THEIR LIMITS
def row(name):
    return next(entry for entry in bench_rows() if entry["name"] == name)


@pytest.mark.parametrize("pole, failed", [(700e3, True), (720e3, False)], ids=["pm_44p9", "pm_45p4"])
def test_phase_margin_either_side_of_its_row(deck, tmp_path, pole, failed):
    found = simulate(deck, tmp_path, [("vdd", 2.5), ("standin_pole", pole)])
    assert found["a1_ugf_hz"] == pytest.approx(UGF[pole], rel=RELATIVE)
    assert found["a1_pm_deg"] == pytest.approx(PM[pole], abs=0.1)
    assert ("block_a1_pm" in failed_rows(found)) is failed


@pytest.mark.parametrize("side", ["min", "max"])
@pytest.mark.parametrize("past", [True, False], ids=["past", "within"])
def test_vref_either_side_of_its_row(deck, tmp_path, side, past):
    bound = row("block_vref")[side]
    offset = 1e-3 * (1 if (side == "max") == past else -1)
    found = simulate(deck, tmp_path, [("vdd", 2.5), ("standin_vref", bound + offset)])
    assert found["vref"] == pytest.approx(bound + offset, abs=1e-6)
    assert ("block_vref" in failed_rows(found)) is past


@pytest.mark.parametrize("past", [True, False], ids=["past", "within"])
def test_spread_either_side_of_its_row(deck, tmp_path, past):
    limit = row("block_vref_spread")["max"]
    spread = limit + (0.1 if past else -0.1)
    found = simulate(deck, tmp_path, [("vdd", 2.5), ("standin_slope", spread / 165e3)])   # mV over 165 K, in V/K
    assert found["vref_spread_mv"] == pytest.approx(spread, abs=1e-4)
    assert ("block_vref_spread" in failed_rows(found)) is past


def test_positive_feedback_prints_no_margin(deck, tmp_path):
    found = simulate(deck, tmp_path, [("vdd", 2.5), ("standin_gm", -1e-4)])
    assert "a1_pm_deg" not in found
    assert "block_a1_pm" in failed_rows(found)


# DECK STRUCTURE
def test_probe_and_loads(deck):
    netlist = deck.split(".control")[0]
    elements = {words[0].lower(): words[1:] for words in map(str.split, netlist.splitlines()) if words and words[0][:1].isalpha()}
    assert elements["xdut"] == ["vin", "0", "vref", "ib1", "ib2", "a1out", "pg", "bgr"]
    assert elements["vprobe"][:2] == ["pg", "a1out"]
    assert elements["iprobe"][:2] == ["0", "pg"]
    assert elements["vvin"][:3] == ["vin", "0", "dc"] and elements["vvin"][3] == "{vdd}"
    assert elements["vmib1"][:2] == ["ib1", "nib1"] and elements["xmn6"][:4] == ["nib1", "nib1", "0", "0"]
    assert elements["vmib2"][:2] == ["ib2", "nib2"] and elements["xmn7"][:4] == ["nib2", "nib2", "eatail", "0"]


def test_nodesets_name_nodes_of_the_cell(deck):
    """The stand-in lacks most inner nodes, so a nodeset on a renamed node of bgr is caught here."""
    cell = re.search(r"(?ms)^\.subckt bgr (.*?)^\.ends", deck)[1].replace("\n+", " ")
    nets = {word.lower() for line in cell.splitlines()[1:] for word in line.split()[1:] if "=" not in word}
    named = re.findall(r"v\(xdut\.(\w+)\)", deck.split(".control")[0])
    assert len(named) > 30
    assert [name for name in named if name not in nets] == []


# FAILED RUNS AND THE PARSER
def test_run_without_the_cell_fails(deck, tmp_path):
    _, log = run(tmp_path, on_standin(deck, [("vdd", 2.5)], standin=False))
    with pytest.raises(ValueError):
        figures(log)


def test_garbled_deck_fails(deck, tmp_path):
    garbled = deck.replace("let loop_gain = abs(loop)", "let loop_gain = abs(loop")
    assert garbled != deck
    _, log = run(tmp_path, on_standin(garbled, [("vdd", 2.5)]))
    with pytest.raises(ValueError):
        figures(log)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        on_standin((tmp_path / "bgr.spice").read_text())


GOOD_LOG = """vref = 1.2200000000e+00
ib1_ua = 2.5000000000e+00
mirror_vsg = 1.4500000000e+00
a1_tail_v = 6.0000000000e-01
a1_ugf_hz           =  7.869752e+05
crossing_phase      =  -1.281188e+02
a1_pm_deg = 5.1881200000e+01
op_temp = -4.000000000e+01
op_temp = 2.7000000000e+01
op_temp = 1.2500000000e+02
biased = 1.0000000000e+00
cold_level = 1.2200000000e+00
room_level = 1.2200000000e+00
hot_level = 1.2200000000e+00
vref_spread_mv = 0.0000000000e+00
"""


def test_parser_reads_a_good_log():
    found = figures(GOOD_LOG)
    assert found["a1_pm_deg"] == 51.8812 and found["op_temp"] == [-40, 27, 125]


@pytest.mark.parametrize("old, new", [
    ("biased = 1.0000000000e+00", "biased = 1.00000000g0e+00"),
    ("vref = 1.2200000000e+00", "vref = 1.2200000000e+00,-0.0000000000e+00"),
    ("a1_pm_deg = 5.1881200000e+01", "a1_pm_deg = nan"),
    ("vref_spread_mv = 0.0000000000e+00", "vref_spread_mv ="),
    ("biased = 1.0000000000e+00\n", ""),
    ("a1_pm_deg = 5.1881200000e+01\n", ""),
    ("op_temp = 1.2500000000e+02\n", ""),
    ("vref = 1.2200000000e+00\n", "vref = 1.2200000000e+00\nvref = 1.2200000000e+00\n"),
    ("biased = 1.0000000000e+00", "Error: no such vector inside\nbiased = 1.0000000000e+00"),
    ("a1_ugf_hz           =  7.869752e+05", " meas ac a1_ugf_hz when loop_gain=1 fall=last failed!"),
], ids=["garbled", "complex", "nan", "empty", "missing", "no_margin", "two_steps", "doubled", "error", "failed_measure"])
def test_parser_rejects(old, new):
    assert old in GOOD_LOG
    with pytest.raises(ValueError):
        figures(GOOD_LOG.replace(old, new))
