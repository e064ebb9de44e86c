import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

import benchdeck
from benchdeck import VALUE, once_each, printed, top_level

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "error_amp.spice"
CELL = ROOT / "build" / "xschem" / "error_amp.spice"
STANDIN = ROOT / "tests" / "cases" / "error_amp_standin.spice"
CONFIG = ROOT / "signoff" / "ldo_1v8.toml"
DESIGN = ROOT / "designs" / "ldo_1v8"

ONCE = ("gain_db", "zero_hz", "biased")
BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# HAND VALUES OF THE STAND-IN
# FB to GATE is A (1 + jf/z)/(1 + jf/p), A = 1e4, p = 1 Hz, z = 1 kHz, read at 1 mHz:
# 20 log10(1e4 sqrt((1 + 1e-12)/(1 + 1e-6)))
GAIN = 79.9999957
ZERO = 1000.0
# With the gain and the zero 10 % up or down at 20 mA only (standin_gain_step, standin_zero_step)
GAIN_DOWN = 79.0848458   # 20 log10(9e3), 20 mA the lesser
ZERO_UP = 1100.0         # 20 mA the greater
# The pass stand-in gives 1 mA at VSG = standin_pass_vsg and 100 mV an e-fold, so at the bench's targets
# of 20.06 mA and 60 uA the VSG is standin_pass_vsg + 0.1 ln(20.06) and + 0.1 ln(0.06).
PASS_FULL = 0.1 * math.log(20.06)
PASS_NONE = 0.1 * math.log(0.06)
# IB1 is a quarter of VT ln(2304)/8 over the stand-in's R1 position, two 5006.375 ohm devices in parallel
BIAS = {27: 2.50002, 125: 3.31631}
RELATIVE = 2e-3
STEP = 0.0005


def current_error(volts):
    """The pass current error that puts FB volts from REF, as the bench loop's 0.1 tanh(100 e) does."""
    return math.atanh(volts / 0.1) / 100


# DECK AND RUNS
@pytest.fixture(scope="module")
def deck():
    subprocess.run(["make", "-s", "build/benches/error_amp.spice", "build/xschem/error_amp.spice"], cwd=ROOT,
                   check=True, capture_output=True, text=True)
    return DECK.read_text()


def on_standin(text, params=(), standin=True, temp=27):
    """The deck as signoff runs it: no title, no kit models and no copy of the cell, with its temperature and
    parameters."""
    head = [f".include {STANDIN}"] * standin + [f".temp {temp}", ".param vdd=2.5"]
    tail = [f".param {name}={value}" for name, value in params]
    return "\n".join(["* error_amp bench on the stand-in", *head, *top_level(text), *tail, ".end"]) + "\n"


def run(folder, text):
    return benchdeck.run(folder, "error_amp", text, timeout=60)


def figures(log):
    """The bench's figures as {name: value}; anything garbled, missing or doubled is an error."""
    return once_each(printed(log, ONCE), ONCE)


def biased(log):
    """biased alone, for runs whose other figures are rightly left out."""
    values = [float(match[2]) for match in map(VALUE.fullmatch, log.splitlines()) if match and match[1] == "biased"]
    assert len(values) == 1, log
    return values[0]


def simulate(deck, folder, params=(), **options):
    code, log = run(folder, on_standin(deck, params, **options))
    assert code == 0, log
    return log


def bench_rows():
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    return {row["name"]: row for row in rows if row["figure"].startswith("error_amp.")}


def failed_rows(found):
    failed = set()
    for name, row in bench_rows().items():
        value = found[row["figure"].partition(".")[2]]
        if value < row.get("min", -math.inf) or value > row.get("max", math.inf):
            failed.add(name)
    return failed


@pytest.fixture(scope="module")
def nominal(deck, tmp_path_factory):
    return simulate(deck, tmp_path_factory.mktemp("nominal"))


# FIGURES AGAINST THE HAND VALUES
def test_nominal_figures(nominal):
    found = figures(nominal)
    assert found["gain_db"] == pytest.approx(GAIN, abs=1e-3)
    assert found["zero_hz"] == pytest.approx(ZERO, rel=RELATIVE)
    assert found["biased"] == 1
    assert failed_rows(found) == set()


@pytest.mark.parametrize("temp", [27, 125])
def test_bias_currents_are_ptat_over_r1(deck, tmp_path, temp):
    log = simulate(deck, tmp_path, temp=temp)
    currents = [float(value) for value in re.findall(r"IB1 (\S+) uA", log)]
    assert currents == pytest.approx([BIAS[temp]] * 2, rel=1e-4)


def test_pass_gate_sits_where_the_pass_array_carries_its_target(nominal):
    values = [float(value) for value in re.findall(r"pass VSG (\S+)", nominal)]
    assert values == pytest.approx([1.0 + PASS_FULL, 1.0 + PASS_NONE], abs=1e-4)


@pytest.mark.parametrize("gain_step, zero_step, gain, zero", [
    (0.1, -0.1, GAIN, ZERO),            # 20 mA has the greater gain and the lesser zero
    (-0.1, 0.1, GAIN_DOWN, ZERO_UP),    # 20 mA has the lesser gain and the greater zero
], ids=["no_load_worst", "full_load_worst"])
def test_least_gain_and_greatest_zero(deck, tmp_path, gain_step, zero_step, gain, zero):
    found = figures(simulate(deck, tmp_path, [("standin_gain_step", gain_step), ("standin_zero_step", zero_step)]))
    assert found["gain_db"] == pytest.approx(gain, abs=1e-3)
    assert found["zero_hz"] == pytest.approx(zero, rel=RELATIVE)


# ROWS
def test_rows_of_the_bench():
    rows = bench_rows()
    assert set(rows) == {"block_ea_gain", "block_ea_zero", "block_ea_biased"}
    for row in rows.values():
        assert row["cell"] == "error_amp"
        assert row["at"] == {"temp": [-40, 27, 125], "vdd": [2.5, 5.0]}
    assert rows["block_ea_biased"]["min"] == rows["block_ea_biased"]["max"] == 1


def test_gain_row_follows_the_accuracy_budget():
    figures_ = json.loads((DESIGN / "sizing.json").read_text())["figures"]
    low, high = figures_["window_pass_vsg_v"]
    needed = 20 * math.log10(figures_["divider_gain"] * (high - low) / 0.005)
    assert needed <= bench_rows()["block_ea_gain"]["min"] < needed + 0.1


def test_zero_row_follows_the_lowest_crossover():
    sys.path.insert(0, str(ROOT))
    from designs.ldo_1v8 import sizing
    design = sizing.Design()
    cases = list(design.corners.values()) + list(design.silicon.values())
    lowest = min(min(case["crossover_noload"], case["crossover_light"]) for case in cases)
    limit = bench_rows()["block_ea_zero"]["max"]
    assert sizing.ZERO_MARGIN * lowest - 1 < limit <= sizing.ZERO_MARGIN * lowest


@pytest.mark.parametrize("past", [False, True])
def test_gain_either_side_of_its_row(deck, tmp_path, past):
    limit = bench_rows()["block_ea_gain"]["min"]
    gain = 10 ** ((limit + (-0.05 if past else 0.05)) / 20)
    found = figures(simulate(deck, tmp_path, [("standin_gain", gain)]))
    assert found["gain_db"] == pytest.approx(limit + (-0.05 if past else 0.05), abs=1e-3)
    assert ("block_ea_gain" in failed_rows(found)) is past


@pytest.mark.parametrize("past", [False, True])
def test_zero_either_side_of_its_row(deck, tmp_path, past):
    limit = bench_rows()["block_ea_zero"]["max"]
    zero = limit * (1.005 if past else 0.995)
    found = figures(simulate(deck, tmp_path, [("standin_zero", zero)]))
    assert found["zero_hz"] == pytest.approx(zero, rel=RELATIVE)
    assert ("block_ea_zero" in failed_rows(found)) is past


# OPERATING-POINT WINDOWS
def windows(text):
    control = text.split(".control", 1)[1]
    return {name: float(value) for name, value in re.findall(r"^let (\w+_(?:lo|hi)|fb_error) = (\S+)$", control, re.M)}


def sizing_windows():
    """The bench's fixed windows as the sizing code gives them."""
    sys.path.insert(0, str(ROOT))
    from designs.ldo_1v8 import sizing
    figures_ = json.loads((DESIGN / "sizing.json").read_text())["figures"]
    design = sizing.Design()
    rooms = [{name: (has, needs) for name, has, needs in design.corners[condition]["headroom"]}
             for condition in sizing.CONDITIONS]
    tail = [room["EA tail under the pair"] for room in rooms]
    pair = [room["EA pair under the cascode"] for room in rooms]
    return {
        "pass_lo": figures_["window_pass_vsg_v"][0], "pass_hi": figures_["window_pass_vsg_v"][1],
        "second_lo": figures_["window_second_vsg_v"][0], "second_hi": figures_["window_second_vsg_v"][1],
        "fb_error": figures_["window_fb_error_v"],
        "tail_lo": max(needs for _, needs in tail), "tail_hi": max(has for has, _ in tail) + sizing.VSG_MARGIN,
        "pair_hi": max(has for has, _ in pair) + sizing.VSG_MARGIN,
    }


def test_windows_are_those_of_the_sizing_code(deck):
    found = windows(deck)
    expected = sizing_windows()
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-4), name


def test_pair_floor_is_the_sizing_codes_saturation_floor():
    sys.path.insert(0, str(ROOT))
    from designs.ldo_1v8 import sizing
    for condition in sizing.CONDITIONS:
        rooms = {name: needs for name, _, needs in sizing.Design().corners[condition]["headroom"]}
        assert rooms["EA pair under the cascode"] == pytest.approx(4 * sizing.thermal_voltage(condition[1]))


def pair_floor(temp):
    return 4 * BOLTZMANN_OVER_CHARGE * (temp + 273.15)


# Each case puts one quantity STEP inside or outside one bound: (bound, parameter, value of the parameter at the
# bound, direction into the window, temperature)
WINDOW_CASES = [
    ("pass_lo", "standin_pass_vsg", lambda w: w["pass_lo"] - PASS_NONE, 1, 27),
    ("pass_hi", "standin_pass_vsg", lambda w: w["pass_hi"] - PASS_FULL, -1, 27),
    ("second_lo", "standin_second_vsg", lambda w: w["second_lo"], 1, 27),
    ("second_hi", "standin_second_vsg", lambda w: w["second_hi"], -1, 27),
    ("fb_error_high", "standin_current_error", lambda w: w["fb_error"], -1, 27),
    ("fb_error_low", "standin_current_error", lambda w: -w["fb_error"], 1, 27),
    ("tail_lo", "standin_tail", lambda w: w["tail_lo"], 1, 27),
    ("tail_hi", "standin_tail", lambda w: w["tail_hi"], -1, 27),
    ("pair_lo", "standin_pair_vds", lambda w: pair_floor(27), 1, 27),
    ("pair_lo_hot", "standin_pair_vds", lambda w: pair_floor(125), 1, 125),
    ("pair_hi", "standin_pair_vds", lambda w: w["pair_hi"], -1, 27),
]


@pytest.mark.parametrize("side", ["inside", "outside"])
@pytest.mark.parametrize("case", WINDOW_CASES, ids=[case[0] for case in WINDOW_CASES])
def test_each_window_bound(deck, tmp_path, case, side):
    _, parameter, bound, inward, temp = case
    value = bound(windows(deck)) + inward * (STEP if side == "inside" else -STEP)
    if parameter == "standin_current_error":
        value = current_error(value)
    log = simulate(deck, tmp_path, [(parameter, value)], temp=temp)
    assert biased(log) == (1 if side == "inside" else 0)


def test_second_pair_side_is_checked(deck, tmp_path):
    step = pair_floor(27) - STEP - 0.2
    log = simulate(deck, tmp_path, [("standin_pair_vds", 0.2), ("standin_pair2_step", step)])
    assert biased(log) == 0


def test_a_railed_amplifier_is_not_biased(deck, tmp_path):
    # Node 1 at VIN, GATE at VSS and FB at the bench loop's 100 mV limit, a root that a wandering Newton can reach
    log = simulate(deck, tmp_path, [("standin_second_vsg", 0), ("standin_pass_vsg", 2.5 - PASS_FULL),
                                    ("standin_current_error", 10)])
    assert biased(log) == 0
    assert "outside its windows" in log
    assert figures(log)["biased"] == 0


def test_inverted_sense_is_not_biased(deck, tmp_path):
    # FB and REF swapped: the bench loop still finds the balanced root, but GATE moves against FB.
    log = simulate(deck, tmp_path, [("standin_gain", -1e4)])
    assert biased(log) == 0
    assert "does not drive GATE in phase" in log


# DECK STRUCTURE
def elements(deck):
    netlist = deck.split(".control")[0].replace("\n+", " ")
    lines = [line.split() for line in netlist.splitlines() if line[:1].isalpha()]
    return {words[0].lower(): words[1:] for words in lines}


def test_sources_and_loads_follow_sizing(deck):
    sys.path.insert(0, str(ROOT))
    from designs.ldo_1v8 import sizing
    body = json.loads((DESIGN / "sizing.json").read_text())
    found = elements(deck)
    assert found["xdut"] == ["vin", "0", "ref", "fb", "ib1", "ib2", "gate", "error_amp"]
    assert found["vref"] == ["ref", "0", "dc", str(body["figures"]["vref_v"])]
    share = sizing.ERROR_AMP["ib1"] / sizing.BGR["current"]
    assert sizing.ERROR_AMP["ib2"] == sizing.ERROR_AMP["ib1"]
    for name, node in (("bib1", "ib1"), ("bib2", "ib2")):
        assert found[name][:5] == ["vin", node, "I", "=", f"{share:g}*i(VR1)"]
    ratio = f"ln({sizing.BGR['m1'] * sizing.BGR['m2']})/{sizing.BGR['r1_units']}"
    assert found["bptat"][:4] == ["ptat", "0", "V", "="] and found["bptat"][4].endswith(ratio)
    segment = body["devices"]["bgr"]["R1A"]
    parallel = [name for name in found if name in ("xr1", "xr1b")]
    assert len(parallel) == segment["mult"]
    for name in parallel:
        assert found[name][3] == f"sky130_fd_pr__{segment['model']}" and f"L={segment['L']:g}" in found[name]
        assert "mult=1" in found[name]
    passes = body["devices"]["ldo_1v8"]["MP"]
    mpass = found["xmpass"]
    assert mpass[:4] == ["drain", "gate", "vin", "vin"] and mpass[4] == f"sky130_fd_pr__{passes['model']}"
    for key in ("L", "W", "mult"):
        assert f"{key}={passes[key]:g}" in mpass, key
    assert found["vvout"] == ["vout", "0", "dc", str(body["figures"]["vout_v"])]
    assert ".param vdd=3.3 tns=27 iload=20m idiv=60u" in deck
    assert body["figures"]["divider_current_a"] == pytest.approx(60e-6)


def test_nodesets_name_nodes_of_the_cell(deck):
    cell = CELL.read_text()
    nets = {word.lower() for line in cell.splitlines() if line[:1].isalpha() for word in line.split()[1:]}
    named = re.findall(r"v\(xdut\.(\w+)\)", deck.split(".control")[0])
    assert named and set(named) <= nets


# PARSER AND FAILED RUNS
GOOD_LOG = """operating point at 20m A: pass VSG 1.05997 second VSG 1.1 fb error 5.9975E-06 tail 0.32 pair VDS 0.2 0.2 IB1 2.50002 uA
fall_here           =  1.002129e+00
rise_here           =  9.981026e+02
gain_db = 7.9999995657e+01
zero_hz = 1.0001048517e+03
biased = 1.0000000000e+00
"""


def test_parser_reads_a_good_log():
    assert figures(GOOD_LOG) == {"gain_db": pytest.approx(79.999995657), "zero_hz": pytest.approx(1000.1048517),
                                 "biased": 1.0}


@pytest.mark.parametrize("old, new", [
    ("zero_hz = 1.0001048517e+03", "zero_hz = 1.00010485l7e+03"),
    ("gain_db = 7.9999995657e+01", "gain_db = 7.9999995657e+01,-0.0000000000e+00"),
    ("gain_db = 7.9999995657e+01", "gain_db = nan"),
    ("zero_hz = 1.0001048517e+03", "zero_hz ="),
    ("zero_hz = 1.0001048517e+03\n", ""),
    ("biased = 1.0000000000e+00\n", "biased = 1.0000000000e+00\nbiased = 1.0000000000e+00\n"),
    ("gain_db = 7.9999995657e+01", " meas ac rise_here when phase=-4.500000e+01 rise=1 failed!\ngain_db = 7.9999995657e+01"),
], ids=["garbled", "complex", "nan", "empty", "missing", "doubled", "failed_measure"])
def test_parser_rejects(old, new):
    assert old in GOOD_LOG
    with pytest.raises(ValueError):
        figures(GOOD_LOG.replace(old, new))


def test_run_without_the_cell_fails(deck, tmp_path):
    _, log = run(tmp_path, on_standin(deck, standin=False))
    with pytest.raises(ValueError):
        figures(log)


def test_garbled_deck_fails(deck, tmp_path):
    garbled = deck.replace("meas ac rise_here when phase=-45 rise=1", "meas ac rise_here when phse=-45 rise=1")
    assert garbled != deck
    _, log = run(tmp_path, on_standin(garbled))
    with pytest.raises(ValueError):
        figures(log)

