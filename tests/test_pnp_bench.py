import json
import math
import pathlib
import re
import sys
import tomllib

import pytest

import benchdeck

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pnp.sp"
STANDIN = ROOT / "tests" / "cases" / "pnp_standin.spice"
KIT_STANDIN = ROOT / "tests" / "cases" / "pnp_kit_standin.spice"
CONFIG = ROOT / "signoff" / "medlane.toml"
SIZING = ROOT / "designs" / "ldo_1v8" / "sizing.json"
STUDY = ROOT / "designs" / "ldo_1v8" / "studies" / "pnp_check.txt"

LEVELS = ("upper", "lower")
CELLS = {"upper": "pnp_level_upper", "lower": "pnp_level_lower"}
NAMES = ["bench_temp", *(f"veb_{level}_{side}" for level in LEVELS for side in "1m"),
         *(f"biased_{level}" for level in LEVELS), *(f"dveb_ratio_{level}" for level in LEVELS)]

# HAND VALUES OF THE STAND-IN
# Ideal devices with IS = 3.5e-18 A and a beta of 1e6: at 27 C the unit carries 10 uA at
# VT ln(1e-5 / 3.5e-18) = 25.8649 mV x 28.6809 = 741.83 mV, and the group of area A sits nf VT ln A below it,
# so the figure is nf ln(A) / ln 48. ngspice's own k/q is older than the bench's and leaves 3e-7.
VEB_UNIT = 0.74183
EXACT = 1e-5


# DECK AND RUNS
DECK = benchdeck.PlainBench(BENCH, "pnp", NAMES, STANDIN, timeout=120)
on_standin, run, figures, bench_run = DECK.deck, DECK.run, DECK.figures, DECK.bench_run


def rows():
    return {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}


def bench_lets():
    control = BENCH.read_text().split(".control", 1)[1]
    return {name: float(value) for name, value in re.findall(r"^let (\w+) = ([-+\d.e]+)$", control, re.M)}


def bench_params():
    return {name: value for name, value in re.findall(r"(\w+)=(\S+)", "\n".join(
        line for line in BENCH.read_text().splitlines() if line.startswith(".param")))}


# BENCH AGAINST SIZING AND THE ROWS
def test_branch_current_and_ratios_are_those_of_sizing():
    sizing = json.loads(SIZING.read_text())
    params = bench_params()
    assert float(params["branch"].rstrip("u")) * 1e-6 == pytest.approx(sizing["figures"]["branch_current_a"])
    devices = sizing["devices"]["bgr"]
    assert int(params["ratio_upper"]) == sizing["figures"]["m1"] == devices["Q2"]["m"]
    assert int(params["ratio_lower"]) == sizing["figures"]["m2"] == devices["Q5"]["m"]
    assert devices["Q1"]["m"] == devices["Q4"]["m"] == 1


def test_levels_are_wired_in_their_port_order():
    lines = [line.split() for line in BENCH.read_text().split(".control")[0].splitlines() if line[:1] == "X"]
    elements = {words[0].lower(): words[1:] for words in lines}
    assert elements["xupper"] == ["eu1", "eum", "bu", "bu", "cu", "pnp_level_upper"]
    assert elements["xlower"] == ["el1", "elm", "bl", "cl", "pnp_level_lower"]
    ports = re.findall(r"^\.subckt (\w+) (.*)$", KIT_STANDIN.read_text(), re.M)
    assert ports == [("pnp_level_upper", "E1 EM B1 BM C"), ("pnp_level_lower", "E1 EM B C")]


def test_kit_standin_repeats_the_kit_unit():
    text = KIT_STANDIN.read_text()
    for cell in CELLS.values():
        body = text.split(f".subckt {cell} ")[1].split(".ends")[0]
        devices = [line.split() for line in body.splitlines() if line.startswith("X")]
        assert {words[-1] for words in devices} == {"sky130_fd_pr__pnp_05v5_W3p40L3p40"}
        assert [words[3] for words in devices].count("E1") == 1
        assert [words[3] for words in devices].count("EM") == 48
        assert not any("m=" in word.lower() for words in devices for word in words)


def test_rows_hold_the_ratio_at_every_corner_and_in_mismatch():
    found = rows()
    for level in LEVELS:
        corners = found[f"pnp_{level}_dveb"]
        assert corners["figure"] == f"pnp.dveb_ratio_{level}" and corners["cell"] == CELLS[level]
        assert (corners["min"], corners["max"]) == (1.00, 1.04)
        assert corners["at"] == {"temp": [-40, 27, 125]} and "corners" not in corners and "samples" not in corners
        mismatch = found[f"pnp_{level}_dveb_mc"]
        assert mismatch["figure"] == corners["figure"] and (mismatch["min"], mismatch["max"]) == (1.00, 1.04)
        assert mismatch["samples"] == 40 and mismatch["statistic"] == "3sigma" and mismatch["corners"] == ["tt"]
        for name in (f"pnp_{level}_biased", f"pnp_{level}_biased_mc"):
            assert found[name]["figure"] == f"pnp.biased_{level}" and found[name]["min"] == 1
        assert found[f"pnp_{level}_biased"]["at"] == corners["at"]
        assert found[f"pnp_{level}_biased_mc"]["samples"] == 40


def test_veb_windows_are_those_of_the_study():
    windows = re.findall(r"window (\d\.\d+) to (\d\.\d+) V", STUDY.read_text())
    lets = bench_lets()
    assert [tuple(map(float, window)) for window in windows] == [
        (lets["unit_lo"], lets["unit_hi"]), (lets["group_lo"], lets["group_hi"])]


# RATIO ON THE STAND-IN
@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_ideal_levels_read_one_at_each_temperature(tmp_path, temp):
    found, _ = bench_run(tmp_path, temp=temp)
    assert found["bench_temp"] == temp
    for level in LEVELS:
        assert found[f"dveb_ratio_{level}"] == pytest.approx(1, abs=EXACT)
    if temp == 27:
        assert found["veb_upper_1"] == pytest.approx(VEB_UNIT, abs=1e-5)
        assert found["veb_upper_1"] - found["veb_upper_m"] == pytest.approx(0.0258649 * math.log(48), rel=EXACT)
        assert found["biased_upper"] == found["biased_lower"] == 1.0


@pytest.mark.parametrize("level", LEVELS)
@pytest.mark.parametrize("area, expected", [(24, math.log(24) / math.log(48)), (96, math.log(96) / math.log(48))],
                         ids=["half_area", "double_area"])
def test_known_area_ratio(tmp_path, level, area, expected):
    # 0.82094 and 1.17906
    found, _ = bench_run(tmp_path, [(f"standin_{level}_area", area)])
    assert found[f"dveb_ratio_{level}"] == pytest.approx(expected, abs=EXACT)
    other = LEVELS[1 - LEVELS.index(level)]
    assert found[f"dveb_ratio_{other}"] == pytest.approx(1, abs=EXACT)


@pytest.mark.parametrize("level", LEVELS)
@pytest.mark.parametrize("nf, inside", [(0.9995, False), (1.0005, True), (1.0395, True), (1.0405, False)],
                         ids=["below_min", "above_min", "below_max", "above_max"])
@pytest.mark.parametrize("temp", [-40, 125])
def test_each_limit_either_side(tmp_path, level, nf, inside, temp):
    found, _ = bench_run(tmp_path, [(f"standin_{level}_nf", nf)], temp=temp)
    value = found[f"dveb_ratio_{level}"]
    assert value == pytest.approx(nf, abs=EXACT)
    row = rows()[f"pnp_{level}_dveb"]
    assert (row["min"] <= value <= row["max"]) is inside


# OPERATING POINT
# RE carries exactly the 10 uA of the unit, so VEB of the unit is 741.83 mV plus 10 uA times RE: 16.2 kohm gives
# 903.83 mV and 16.4 kohm 905.83 mV about the 0.905 V bound.
@pytest.mark.parametrize("level", LEVELS)
@pytest.mark.parametrize("re_ohm, biased", [(16.2e3, 1.0), (16.4e3, 0.0)], ids=["inside", "outside"])
def test_unit_veb_window(tmp_path, level, re_ohm, biased):
    assert bench_lets()["unit_hi"] == 0.905
    found, log = bench_run(tmp_path, [(f"standin_{level}_re", re_ohm)])
    assert found[f"veb_{level}_1"] == pytest.approx(VEB_UNIT + 1e-5 * re_ohm, abs=2e-5)
    assert found[f"biased_{level}"] == biased
    assert (f"{CELLS[level]} outside its windows" in log) is (biased == 0)
    assert found[f"biased_{LEVELS[1 - LEVELS.index(level)]}"] == 1.0


# A leak of 1 % of the 20 uA sits at 0.2 uA. At about 0.742 V, 7.4 Mohm leaks 0.5 % and 1.5 Mohm 2.5 %.
@pytest.mark.parametrize("level", LEVELS)
@pytest.mark.parametrize("leak, biased", [(7.4e6, 1.0), (1.5e6, 0.0)], ids=["inside", "outside"])
def test_current_lost_outside_the_ports(tmp_path, level, leak, biased):
    found, _ = bench_run(tmp_path, [(f"standin_{level}_leak", leak)])
    assert found[f"biased_{level}"] == biased


@pytest.mark.parametrize("level", LEVELS)
def test_an_open_unit_is_a_wrong_operating_point(tmp_path, level):
    found, log = bench_run(tmp_path, [(f"standin_{level}_re", 1e9)])
    assert found[f"biased_{level}"] == 0.0
    assert f"{CELLS[level]} outside its windows" in log


def test_a_different_branch_current_is_caught(tmp_path):
    # The sources and the check share the branch parameter, so a source of its own value is planted instead.
    text = on_standin().replace("IU1 vdd su1 {branch}", "IU1 vdd su1 {1.02 * branch}")
    code, log = run(tmp_path, text)
    assert code == 0
    assert figures(log)["biased_upper"] == 0.0


# PARSER AND FAILED RUNS
GOOD_LOG = """bench_temp = 2.7000000000e+01
veb_upper_1 = 7.4182762522e-01
veb_upper_m = 6.4169932425e-01
veb_lower_1 = 7.4182762522e-01
veb_lower_m = 6.4169932425e-01
biased_upper = 1.0000000000e+00
biased_lower = 1.0000000000e+00
dveb_ratio_upper = 9.9999974150e-01
dveb_ratio_lower = 9.9999974150e-01
"""


def test_parser_reads_a_good_log():
    assert figures(GOOD_LOG)["dveb_ratio_lower"] == 0.9999997415


@pytest.mark.parametrize("old, new", [
    ("dveb_ratio_upper = 9.9999974150e-01", "dveb_ratio_upper = 9.99999g4150e-01"),
    ("dveb_ratio_lower = 9.9999974150e-01", "dveb_ratio_lower = nan"),
    ("bench_temp = 2.7000000000e+01", "bench_temp ="),
    ("biased_lower = 1.0000000000e+00\n", ""),
    ("dveb_ratio_upper = 9.9999974150e-01\n", ""),
    ("biased_upper = 1.0000000000e+00\n", "biased_upper = 1.0000000000e+00\nbiased_upper = 0.0000000000e+00\n"),
    ("veb_lower_m = 6.4169932425e-01", "Error: no such vector elm\nveb_lower_m = 6.4169932425e-01"),
], ids=["garbled", "nan", "empty", "missing_biased", "missing_ratio", "doubled", "error"])
def test_parser_rejects(old, new):
    assert old in GOOD_LOG
    with pytest.raises(ValueError):
        figures(GOOD_LOG.replace(old, new))


def test_run_without_the_cells_is_rejected(tmp_path):
    _, log = run(tmp_path, on_standin(standin=None))
    with pytest.raises(ValueError):
        figures(log)


# STUDY SCRIPT
sys.path.insert(0, str(ROOT / "designs" / "ldo_1v8" / "studies"))
import pnp_check  # noqa: E402


def fake_run(folder, scale=1.0, biased=1):
    """Nine corner points whose dVEB is scale times 1.016 VT ln 48."""
    for corner in ("tt", "ss", "ff"):
        for temp in (-40, 27, 125):
            run_folder = folder / "spec" / "pnp" / f"{corner}_temp_{temp}"
            run_folder.mkdir(parents=True)
            delta = scale * 1.016 * pnp_check.thermal_voltage(temp) * math.log(48)
            values = {"bench_temp": temp, "veb_upper_1": 0.74, "veb_upper_m": 0.74 - delta, "veb_lower_1": 0.74,
                      "veb_lower_m": 0.74 - delta, "biased_upper": biased if corner == "ss" else 1,
                      "biased_lower": 1, "dveb_ratio_upper": scale * 1.016, "dveb_ratio_lower": scale * 1.016}
            (run_folder / "run.log").write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))
    return folder


@pytest.mark.parametrize("scale, code", [(1.0, 0), (0.5, 1), (2.0, 1)])
def test_study_catches_a_factor_of_2(tmp_path, capsys, scale, code):
    assert pnp_check.main([str(fake_run(tmp_path, scale)), "--read"]) == code
    assert ("band 0.9 to 1.1: outside" in capsys.readouterr().out) is bool(code)


def test_study_refuses_an_unproved_point(tmp_path):
    with pytest.raises(SystemExit, match="not proved biased"):
        pnp_check.main([str(fake_run(tmp_path, biased=0)), "--read"])


@pytest.mark.parametrize("old, new, message", [
    ("dveb_ratio_upper = ", "dveb_ratio_upper_x = ", "no dveb_ratio_upper"),
    ("veb_upper_m = ", "veb_upper_m = 1.2.3", "garbled veb_upper_m"),
], ids=["missing", "garbled"])
def test_study_refuses_a_missing_or_garbled_figure(tmp_path, old, new, message):
    folder = fake_run(tmp_path)
    log = folder / "spec" / "pnp" / "tt_temp_27" / "run.log"
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(SystemExit, match=message):
        pnp_check.main([str(folder), "--read"])


def test_study_refuses_a_short_run(tmp_path):
    folder = fake_run(tmp_path)
    (folder / "spec" / "pnp" / "ff_temp_125" / "run.log").unlink()
    (folder / "spec" / "pnp" / "ff_temp_125").rmdir()
    with pytest.raises(SystemExit, match="8 corner points"):
        pnp_check.main([str(folder), "--read"])
