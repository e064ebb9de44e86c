import json
import math
import pathlib
import re
import sys
import tomllib

import pytest

import benchdeck

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pair_offset.sp"
STANDIN = ROOT / "tests" / "cases" / "pair_standin.spice"
CONFIG = ROOT / "signoff" / "medlane.toml"
SIZING = ROOT / "designs" / "ldo_1v8" / "sizing.json"

sys.path.insert(0, str(ROOT))
from designs.ldo_1v8 import sizing  # noqa: E402

PAIRS = ("a1", "ea", "ea_load")
CELLS = {"a1": "pair_a1", "ea": "pair_ea", "ea_load": "pair_ea_load"}
NAMES = [f"biased_{pair}" for pair in PAIRS] + [f"offset_{pair}_mv" for pair in PAIRS]

# HAND VALUES OF THE STAND-IN
# Each side carries k (VGS - vt)^2 with a 0.3 V overdrive at half the tail, so gm = 2 I/0.3. The bench loop
# (gain 10k into 100 kohm) leaves 1/(1 + 1/(1e9 gm)) of a planted offset: 0.99997 for A1 (gm 33.3 uS) and
# 0.99994 for the 2.5 uA sides (gm 16.7 uS).
OVERDRIVE = 0.3
VT = {"a1": 0.7, "ea": 0.6, "ea_load": 1.0}
HALF = {"a1": 5e-6, "ea": 2.5e-6, "ea_load": 2.5e-6}
SIGN = {"a1": 1, "ea": 1, "ea_load": -1}   # a higher side-2 threshold needs G2 higher (nfet) or lower (pfet)


def kept(pair):
    return 1 / (1 + 1 / (1e4 * 1e5 * 2 * HALF[pair] / OVERDRIVE))


# DECK AND RUNS
DECK = benchdeck.PlainBench(BENCH, "pair_offset", NAMES, STANDIN, timeout=120)
on_standin, run, figures, bench_run = DECK.deck, DECK.run, DECK.figures, DECK.bench_run


def rows():
    return {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}


def limit(pair):
    row = rows()[f"pair_{pair}_offset"]
    assert row["min"] == -row["max"]
    return row["max"]


def sizing_figures():
    return json.loads(SIZING.read_text())["figures"]


# SIZING LINES
def test_pelgrom_sigma_against_a_hand_value():
    # sqrt(2) 8.2 mV um / sqrt(25 um * 10 um * 8) = 11.597/44.721
    assert sizing.pelgrom(8.2e-3, 25, 10, 8) == pytest.approx(0.25931e-3, rel=1e-4)


@pytest.mark.parametrize("model, constant", [("nfet_g5v0d10v5", 8.2e-3), ("pfet_g5v0d10v5", 12e-3)])
def test_matching_constants_are_read_from_the_kit(model, constant):
    assert sizing.vth_matching(model) == constant


def test_a_missing_matching_constant_or_file_is_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="nokit"):
        sizing.vth_matching("nokit")
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.vth_matching("nfet_g5v0d10v5", tmp_path / "models_global.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2e-03x\n")
    with pytest.raises(sizing.SizingError, match="no sw_mm_vth0"):
        sizing.vth_matching("nfet_g5v0d10v5", garbled)


def test_gains_and_limits_against_hand_values():
    figures_ = sizing_figures()
    divider = 1 + figures_["r5_ohm"] / figures_["r4_ohm"]
    share = 15 / math.sqrt(7)   # mV at VOUT, one of the seven terms of the mismatch line
    a1 = (figures_["r2_ohm"] + 0.025865 / 10e-6) / figures_["r1_ohm"] * divider
    assert figures_["offset_gain_a1"] == pytest.approx(a1, rel=1e-3)
    assert figures_["offset_gain_ea"] == pytest.approx(divider, rel=1e-4)
    assert 0.2 < figures_["offset_gain_ea_load"] / divider < 0.5   # a strong-inversion load over a weak-inversion pair
    for pair in PAIRS:
        assert figures_[f"offset_limit_{pair}_mv"] == pytest.approx(share / figures_[f"offset_gain_{pair}"], rel=1e-4)


def test_row_limits_are_those_of_sizing_never_wider():
    figures_ = sizing_figures()
    for pair in PAIRS:
        row = rows()[f"pair_{pair}_offset"]
        assert row["cell"] == CELLS[pair] and row["samples"] == 40 and row["statistic"] == "3sigma"
        assert row["corners"] == ["tt"] and row["at"] == {"temp": 27}
        assert figures_[f"offset_limit_{pair}_mv"] - 0.001 < limit(pair) <= figures_[f"offset_limit_{pair}_mv"]
        biased = rows()[f"pair_{pair}_biased"]
        assert biased["figure"] == f"pair_offset.biased_{pair}" and biased["min"] == 1 and biased["samples"] == 40


# BENCH AGAINST SIZING
def bench_windows():
    control = BENCH.read_text().split(".control", 1)[1]
    return {name: float(value) for name, value in re.findall(r"^let (\w+_(?:lo|hi|least)|current_window) = (\S+)$",
                                                             control, re.M)}


def bench_params():
    return {name: value for name, value in re.findall(r"(\w+)=(\S+)", "\n".join(
        line for line in BENCH.read_text().splitlines() if line.startswith(".param")))}


def test_windows_are_those_of_sizing():
    figures_ = sizing_figures()
    expected = {"current_window": figures_["window_pair_current"]}
    for pair in PAIRS:
        expected[f"{pair}_vgs_lo"], expected[f"{pair}_vgs_hi"] = figures_[f"window_pair_{pair}_vgs_v"]
        expected[f"{pair}_vds_least"] = figures_[f"window_pair_{pair}_vds_v"]
    assert bench_windows() == expected


def test_tails_and_gates_are_those_of_sizing():
    figures_, params = sizing_figures(), bench_params()
    for pair in PAIRS:
        assert float(params[f"{pair}_tail"].rstrip("u")) * 1e-6 == pytest.approx(figures_[f"pair_{pair}_tail_a"])
        assert float(params[f"{pair}_vcm"]) == figures_[f"pair_{pair}_vcm_v"]
    assert figures_["pair_a1_tail_a"] == sizing.BGR["a1_tail"] == 10e-6
    assert figures_["pair_ea_tail_a"] == figures_["pair_ea_load_tail_a"] == sizing.ERROR_AMP["tail"] == 5e-6


def test_pairs_are_wired_in_the_port_order():
    lines = [line.split() for line in BENCH.read_text().split(".control")[0].splitlines() if line[:1] == "X"]
    elements = {words[0].lower(): words[1:] for words in lines}
    assert elements["xa1"] == ["ga1", "ga2", "da1", "da2", "sa1", "0", "pair_a1"]
    assert elements["xea"] == ["ge1", "ge2", "de1", "de2", "se1", "0", "pair_ea"]
    assert elements["xload"] == ["gl1", "gl2", "dl1", "dl2", "sl1", "sl1", "pair_ea_load"]


# OFFSETS ON THE STAND-IN
def test_balanced_standin_has_no_offset(tmp_path):
    found, _ = bench_run(tmp_path)
    for pair in PAIRS:
        assert found[f"biased_{pair}"] == 1.0
        assert abs(found[f"offset_{pair}_mv"]) < 1e-6


def test_planted_offsets_are_found(tmp_path):
    planted = {"a1": 1e-3, "ea": -0.5e-3, "ea_load": 2e-3}
    found, _ = bench_run(tmp_path, [(f"standin_{pair}_offset", value) for pair, value in planted.items()])
    for pair, value in planted.items():
        # 0.99997 mV, -0.49997 mV and -1.99988 mV
        assert found[f"offset_{pair}_mv"] == pytest.approx(SIGN[pair] * value * 1e3 * kept(pair), rel=1e-5)
        assert found[f"biased_{pair}"] == 1.0


@pytest.mark.parametrize("pair", PAIRS)
@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
@pytest.mark.parametrize("side, scale", [("inside", 0.99), ("outside", 1.01)])
def test_each_offset_either_side_of_its_limit(tmp_path, pair, sign, side, scale):
    bound = limit(pair)
    found, _ = bench_run(tmp_path, [(f"standin_{pair}_offset", sign * scale * bound * 1e-3)])
    value = found[f"offset_{pair}_mv"]
    assert value == pytest.approx(SIGN[pair] * sign * scale * bound * kept(pair), rel=1e-5)
    assert (-bound <= value <= bound) is (side == "inside")
    assert found[f"biased_{pair}"] == 1.0


# OPERATING-POINT WINDOWS
# VGS is vt + 0.3 V exactly, so vt sits 0.5 mV inside or outside each bound.
@pytest.mark.parametrize("pair", PAIRS)
@pytest.mark.parametrize("bound, inward", [("lo", 1), ("hi", -1)])
@pytest.mark.parametrize("side", ["inside", "outside"])
def test_each_vgs_window_bound(tmp_path, pair, bound, inward, side):
    edge = bench_windows()[f"{pair}_vgs_{bound}"]
    vt = edge - OVERDRIVE + inward * (0.0005 if side == "inside" else -0.0005)
    found, log = bench_run(tmp_path, [(f"standin_{pair}_vt", vt)])
    assert found[f"biased_{pair}"] == (1.0 if side == "inside" else 0.0)
    assert all(found[f"biased_{other}"] == 1.0 for other in PAIRS if other != pair)
    assert ("outside its windows" in log) is (side == "outside")


# A leak from S takes fraction f of the 10 uA tail, so each side carries (1 - f) of 5 uA and its overdrive is
# 0.3 sqrt(1 - f). The source then sits at 1.4821 - 0.7 - 0.3 sqrt(1 - f), and the leak is V(S)/(f 10 uA):
# f = 0.015 gives 0.48436 V over 0.15 uA, 3.2291 Mohm; f = 0.025 gives 0.48587 V over 0.25 uA, 1.9435 Mohm.
@pytest.mark.parametrize("leak, biased", [(3.2291e6, 1.0), (1.9435e6, 0.0)], ids=["inside", "outside"])
def test_side_current_window(tmp_path, leak, biased):
    found, _ = bench_run(tmp_path, [("standin_a1_leak", leak)])
    assert found["biased_a1"] == biased


@pytest.mark.parametrize("pair", PAIRS)
def test_a_dead_side_is_a_wrong_operating_point(tmp_path, pair):
    found, log = bench_run(tmp_path, [(f"standin_{pair}_k2", 0)])
    assert found[f"biased_{pair}"] == 0.0
    assert f"{CELLS[pair]} outside its windows" in log


# PARSER AND FAILED RUNS
GOOD_LOG = """biased_a1 = 1.0000000000e+00
biased_ea = 1.0000000000e+00
biased_ea_load = 1.0000000000e+00
offset_a1_mv = 9.9997000090e-01
offset_ea_mv = -4.9997000180e-01
offset_ea_load_mv = -1.9998800072e+00
"""


def test_parser_reads_a_good_log():
    assert figures(GOOD_LOG)["offset_ea_load_mv"] == -1.9998800072


@pytest.mark.parametrize("old, new", [
    ("offset_a1_mv = 9.9997000090e-01", "offset_a1_mv = 9.99970g0090e-01"),
    ("offset_ea_mv = -4.9997000180e-01", "offset_ea_mv = nan"),
    ("offset_ea_mv = -4.9997000180e-01", "offset_ea_mv ="),
    ("biased_ea = 1.0000000000e+00\n", ""),
    ("offset_ea_load_mv = -1.9998800072e+00\n", ""),
    ("biased_a1 = 1.0000000000e+00\n", "biased_a1 = 1.0000000000e+00\nbiased_a1 = 0.0000000000e+00\n"),
    ("offset_a1_mv = 9.9997000090e-01", "Error: no such vector ga2\noffset_a1_mv = 9.9997000090e-01"),
], ids=["garbled", "nan", "empty", "missing_biased", "missing_offset", "doubled", "error"])
def test_parser_rejects(old, new):
    assert old in GOOD_LOG
    with pytest.raises(ValueError):
        figures(GOOD_LOG.replace(old, new))


def test_run_without_the_cells_is_rejected(tmp_path):
    _, log = run(tmp_path, on_standin(standin=False))
    with pytest.raises(ValueError):
        figures(log)


# PELGROM COMPARISON SCRIPT
sys.path.insert(0, str(ROOT / "designs" / "ldo_1v8" / "studies"))
import pair_offset_check  # noqa: E402


def fake_run(folder, scale=1.0, count=40, biased=1):
    """Samples whose offsets alternate in sign, so their sigma is exactly scale times the Pelgrom sigma."""
    figures_ = sizing_figures()
    for index in range(1, count + 1):
        run_folder = folder / "spec" / "pair_offset" / f"tt_temp_27_sample_{index}"
        run_folder.mkdir(parents=True)
        lines = []
        for pair in PAIRS:
            offset = (-1) ** index * math.sqrt(39 / 40) * scale * figures_[f"offset_sigma_{pair}_mv"]
            lines += [f"biased_{pair} = {biased if index == 7 else 1}", f"offset_{pair}_mv = {offset!r}"]
        (run_folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("scale, code", [(1.0, 0), (1.39, 0), (0.71, 0), (2.0, 1), (0.5, 1)])
def test_comparison_catches_a_factor_of_2(tmp_path, capsys, scale, code):
    assert pair_offset_check.main([str(fake_run(tmp_path, scale))]) == code
    assert ("outside for pair_a1, pair_ea, pair_ea_load" in capsys.readouterr().out) is bool(code)


@pytest.mark.parametrize("change, message", [({"count": 39}, "39 sample runs"), ({"biased": 0}, "not proved biased")])
def test_comparison_refuses_a_short_or_unproved_run(tmp_path, change, message):
    with pytest.raises(SystemExit, match=message):
        pair_offset_check.main([str(fake_run(tmp_path, **change))])


@pytest.mark.parametrize("old, new, message", [
    ("offset_ea_mv", "offset_ea_nv", "no offset_ea_mv"),
    ("offset_a1_mv = ", "offset_a1_mv = 1.2.3", "garbled offset_a1_mv"),
    ("biased_ea_load = 1", "biased_ea_load = nan", "garbled biased_ea_load"),
], ids=["missing", "garbled", "nan"])
def test_comparison_refuses_a_missing_or_garbled_figure(tmp_path, old, new, message):
    folder = fake_run(tmp_path)
    log = folder / "spec" / "pair_offset" / "tt_temp_27_sample_3" / "run.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(SystemExit, match=message):
        pair_offset_check.main([str(folder)])
