import fractions
import json
import pathlib
import sys
import tomllib

import pytest

import benchdeck
from medlane import build
from medlane.blocks.resistor_arrays import arrangement, interleave, resistor_array
from medlane.cell import SizeError

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "r1r2.sp"
STANDIN = ROOT / "tests" / "cases" / "r1r2_standin.spice"
CONFIG = ROOT / "signoff" / "medlane.toml"
SIZING = ROOT / "designs" / "ldo_1v8" / "sizing.json"

NAMES = ["bench_temp", "r1_ohm", "r2_ohm", "biased", "ratio", "ratio_error_pct"]
EXACT = 1e-6


# DECK AND RUNS
DECK = benchdeck.PlainBench(BENCH, "r1r2", NAMES, STANDIN, timeout=60)
on_standin, run, figures, bench_run = DECK.deck, DECK.run, DECK.figures, DECK.bench_run


def rows():
    return {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}


def sizing():
    return json.loads(SIZING.read_text())


def bench_params():
    words = " ".join(line for line in BENCH.read_text().splitlines() if line.startswith(".param"))
    return dict(word.split("=") for word in words.split() if "=" in word)


# BENCH AGAINST SIZING AND THE ROWS
def test_branch_current_and_segment_counts_are_those_of_sizing():
    params, found = bench_params(), sizing()
    assert float(params["branch"].rstrip("u")) * 1e-6 == pytest.approx(found["figures"]["branch_current_a"])
    devices = found["devices"]["bgr"]
    assert int(params["r1_segments"]) == len([name for name in devices if name[:2] == "R1" and len(name) == 3]) == 8
    assert int(params["r2_segments"]) == len([name for name in devices if name[:2] == "R2" and len(name) == 3]) == 19


def test_far_end_levels_are_the_bandgaps_within_10_mv():
    params, figures_ = bench_params(), sizing()["figures"]
    current = figures_["branch_current_a"]
    assert float(params["e2_level"]) == pytest.approx(figures_["pair_a1_vcm_v"] - figures_["r1_ohm"] * current, abs=0.01)
    assert float(params["e3_level"]) == pytest.approx(figures_["vref_v"] - figures_["r2_ohm"] * current, abs=0.01)


def test_cell_is_wired_in_its_port_order():
    line = next(line.split() for line in BENCH.read_text().splitlines() if line.startswith("XR "))
    assert line[1:] == ["topb", "e2", "vref", "e3", "vss", "res_r1r2"]
    assert build.sized_ratio("res_r1r2").pins == ["TOPB", "E2", "VREF", "E3", "VSS"]


def test_rows_hold_the_ratio_at_every_corner_and_the_sizing_bound_in_mismatch():
    found = rows()
    corners = found["r1r2_ratio"]
    assert corners["figure"] == "r1r2.ratio_error_pct" and corners["cell"] == "res_r1r2"
    assert (corners["min"], corners["max"]) == (-0.2, 0.2)
    assert corners["at"] == {"temp": [-40, 27, 125]} and "corners" not in corners and "samples" not in corners
    mismatch = found["r1r2_ratio_mc"]
    bound = sizing()["figures"]["ratio_limit_r2_r1_pct"]
    assert mismatch["figure"] == corners["figure"] and mismatch["max"] == -mismatch["min"]
    assert bound - 0.001 < mismatch["max"] <= bound
    assert mismatch["samples"] == 40 and mismatch["statistic"] == "3sigma" and mismatch["corners"] == ["tt"]
    for name in ("r1r2_biased", "r1r2_biased_mc"):
        assert found[name]["figure"] == "r1r2.biased" and found[name]["min"] == 1
    assert found["r1r2_biased"]["at"] == corners["at"]
    assert found["r1r2_biased_mc"]["samples"] == 40


# RATIO ON THE STAND-IN
@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_exact_ratio_reads_zero(tmp_path, temp):
    found, _ = bench_run(tmp_path, temp=temp)
    assert found["bench_temp"] == temp
    assert found["r1_ohm"] == pytest.approx(20000, rel=EXACT)
    assert found["r2_ohm"] == pytest.approx(47500, rel=EXACT)
    assert found["ratio"] == pytest.approx(2.375, rel=EXACT)
    assert found["ratio_error_pct"] == pytest.approx(0, abs=1e-4)
    assert found["biased"] == 1.0


# R2 of 47.5 kohm times (1 + e) reads 100 e %.
@pytest.mark.parametrize("row", ["r1r2_ratio", "r1r2_ratio_mc"])
@pytest.mark.parametrize("side", [-1, 1], ids=["low", "high"])
@pytest.mark.parametrize("past, inside", [(-0.001, True), (0.001, False)], ids=["just_inside", "just_outside"])
def test_each_limit_either_side(tmp_path, row, side, past, inside):
    limit = rows()[row]["max"]
    error = side * (limit + past)
    found, _ = bench_run(tmp_path, [("standin_r2", 47500 * (1 + error / 100))])
    assert found["ratio_error_pct"] == pytest.approx(error, abs=1e-5)
    assert (rows()[row]["min"] <= found["ratio_error_pct"] <= rows()[row]["max"]) is inside


def test_r1_moves_the_ratio_the_other_way(tmp_path):
    # 20 kohm over 1.001 puts R2/R1 at 1.001 times 19/8
    found, _ = bench_run(tmp_path, [("standin_r1", 20000 / 1.001)])
    assert found["ratio_error_pct"] == pytest.approx(0.1, abs=1e-5)


# OPERATING POINT
# The windows are 2.0 to 3.0 kohm a segment: 16 to 24 kohm for R1 and 38 to 57 kohm for R2.
@pytest.mark.parametrize("name, value, biased", [
    ("standin_r1", 16010, 1.0), ("standin_r1", 15990, 0.0), ("standin_r1", 23990, 1.0), ("standin_r1", 24010, 0.0),
    ("standin_r2", 38010, 1.0), ("standin_r2", 37990, 0.0), ("standin_r2", 56990, 1.0), ("standin_r2", 57010, 0.0),
], ids=["r1_low_in", "r1_low_out", "r1_high_in", "r1_high_out", "r2_low_in", "r2_low_out", "r2_high_in",
        "r2_high_out"])
def test_segment_windows(tmp_path, name, value, biased):
    found, log = bench_run(tmp_path, [(name, value)])
    assert found["biased"] == biased
    assert ("res_r1r2 outside its windows" in log) is (biased == 0)


# TOPB near 1.48 V: 400 Mohm leaks 0.04 % of the 10 uA and 50 Mohm 0.3 %, about the 0.1 % window.
@pytest.mark.parametrize("leak, biased", [(400e6, 1.0), (50e6, 0.0)], ids=["inside", "outside"])
def test_current_lost_outside_the_string(tmp_path, leak, biased):
    found, _ = bench_run(tmp_path, [("standin_leak", leak)])
    assert found["biased"] == biased


def test_an_open_string_is_a_wrong_operating_point(tmp_path):
    found, log = bench_run(tmp_path, [("standin_r2", 1e12)])
    assert found["biased"] == 0.0
    assert "res_r1r2 outside its windows" in log


# PARSER AND FAILED RUNS
GOOD_LOG = """bench_temp = 2.7000000000e+01
r1_ohm = 2.0011000000e+04
r2_ohm = 4.7535000000e+04
biased = 1.0000000000e+00
ratio = 2.3754500000e+00
ratio_error_pct = 2.0431000000e-02
"""


def test_parser_reads_a_good_log():
    assert figures(GOOD_LOG)["ratio_error_pct"] == 0.020431


@pytest.mark.parametrize("old, new", [
    ("ratio_error_pct = 2.0431000000e-02", "ratio_error_pct = 2.04x1000000e-02"),
    ("ratio = 2.3754500000e+00", "ratio = nan"),
    ("r1_ohm = 2.0011000000e+04", "r1_ohm ="),
    ("biased = 1.0000000000e+00\n", ""),
    ("ratio_error_pct = 2.0431000000e-02\n", ""),
    ("biased = 1.0000000000e+00\n", "biased = 1.0000000000e+00\nbiased = 0.0000000000e+00\n"),
    ("r2_ohm = 4.7535000000e+04", "Error: no such vector e3\nr2_ohm = 4.7535000000e+04"),
], ids=["garbled", "nan", "empty", "missing_biased", "missing_ratio", "doubled", "error"])
def test_parser_rejects(old, new):
    assert old in GOOD_LOG
    with pytest.raises(ValueError):
        figures(GOOD_LOG.replace(old, new))


def test_run_without_the_cell_is_rejected(tmp_path):
    _, log = run(tmp_path, on_standin(standin=None))
    with pytest.raises(ValueError):
        figures(log)


# ARRANGEMENT
def square_distance(row, which):
    """Mean square distance from the row's centre of one string's slots, in slots."""
    centre = fractions.Fraction(len(row) - 1, 2)
    slots = [index for index, role in enumerate(row) if role == which]
    return sum((index - centre) ** 2 for index in slots) / len(slots)


def test_r1r2_order_reads_the_same_both_ways_with_both_counts():
    row = interleave(8, 19)
    assert row == row[::-1]
    assert (row.count(0), row.count(1)) == (8, 19)
    assert row[13] == 1
    # R1 at 1, 3, 8 and 13 slots either side of the centre: (1 + 9 + 64 + 169) / 4 = 60.75 slots2. The row holds
    # 2 (1 + 4 + ... + 169) = 1638 slots2, so R2 has (1638 - 8 x 60.75) / 19 = 60.63.
    assert square_distance(row, 0) == fractions.Fraction(243, 4)
    assert square_distance(row, 1) == fractions.Fraction(1152, 19)


@pytest.mark.parametrize("first, second", [(8, 19), (19, 8), (2, 4), (4, 2), (1, 6), (3, 8), (6, 6)])
def test_either_order_of_counts_gives_one_centre(first, second):
    row = interleave(first, second)
    assert row == row[::-1] and (row.count(0), row.count(1)) == (first, second)
    centre = fractions.Fraction(len(row) - 1, 2)
    for which in (0, 1):
        slots = [index for index, role in enumerate(row) if role == which]
        assert fractions.Fraction(sum(slots), len(slots)) == centre


def test_swapped_counts_swap_the_roles():
    assert interleave(19, 8) == [1 - role for role in interleave(8, 19)]


def test_dummies_stand_at_both_ends_only():
    row = arrangement(8, 19)
    assert row[0] is row[-1] is None and None not in row[1:-1] and len(row) == 29


@pytest.mark.parametrize("first, second, named", [
    (0, 19, "first"), (8, -1, "second"), (8.0, 19, "first"), (True, 19, "first"), (7, 19, "counts"),
], ids=["zero", "negative", "float", "bool", "both_odd"])
def test_bad_counts_are_refused_by_name(first, second, named):
    with pytest.raises(SizeError, match=f"^{named}: "):
        interleave(first, second)


# DRAWN ARRAY
@pytest.fixture(scope="module")
def r1r2():
    return build.sized_ratio("res_r1r2")


def test_drawn_array_has_every_segment_in_its_slot(r1r2):
    lines = [line.split() for line in r1r2.lines]
    assert len(lines) == 58
    assert sum(words[0].startswith("XR1") for words in lines) == 16
    assert sum(words[0].startswith("XR2") for words in lines) == 38
    assert [words[1:4] for words in lines if words[0].startswith("XD")] == [["VSS", "VSS", "VSS"]] * 4
    assert not any("m=" in word.lower() for words in lines for word in words)
    assert r1r2.info["row"] == arrangement(8, 19) and r1r2.info["parallel"] == 2
    pitch, length = r1r2.info["pitch"], r1r2.info["l"]
    for label, which in (("R1", 0), ("R2", 1)):
        boxes = r1r2.info["bodies"][label]
        slots = [index * pitch for index, role in enumerate(r1r2.info["row"]) if role == which]
        assert [box.left for box in boxes] == [left for left in slots for _ in (0, 1)]
        assert {box.bottom for box in boxes[::2]} == {0} and len({box.bottom for box in boxes[1::2]}) == 1
        assert all(box.height() == length for box in boxes)


def test_drawn_array_positions_are_parallel_pairs_on_the_schematic_nets(r1r2):
    nets = {words[0]: tuple(words[1:4]) for words in (line.split() for line in r1r2.lines)}
    for label, count in (("R1", 8), ("R2", 19)):
        for k in range(count):
            first, second = (nets[f"X{label}{chr(ord('A') + k)}_{copy}"] for copy in (1, 2))
            assert first == second

    def ends(name):
        return set(nets[name][:2])

    assert ends("XR1A_1") == {"TOPB", "R1_1"} and ends("XR1H_1") == {"R1_7", "E2"}
    assert ends("XR2A_1") == {"VREF", "R2_1"} and ends("XR2S_1") == {"R2_18", "E3"}
    for label, count in (("R1", 8), ("R2", 19)):
        for k in range(1, count - 1):
            assert ends(f"X{label}{chr(ord('A') + k)}_1") == {f"{label}_{k}", f"{label}_{k + 1}"}


def test_drawn_array_centroids_coincide_in_whole_nanometres(r1r2):
    first, second = r1r2.info["centroids"]["R1"], r1r2.info["centroids"]["R2"]
    assert first == second
    assert all(value.denominator == 1 for value in first)


def test_drawn_array_ports(r1r2):
    assert {port.net: port.layer for port in r1r2.ports} == {"TOPB": "met2", "E2": "met2", "VREF": "met2",
                                                              "E3": "met2", "VSS": "met1"}


@pytest.mark.parametrize("strings, named", [
    ((("R1", 8, "TOPB", "E2"), ("R2", 19, "TOPB", "E3")), "strings"),
    ((("R1", 0, "TOPB", "E2"), ("R2", 19, "VREF", "E3")), "strings R1 count"),
    ((("R1", 8, "TOPB", "E2"), ("R2", 19, "VREF", "VSS")), "rail"),
    ((("R1", 8, "A", "B"), ("R2", 19, "C", "D"), ("R3", 2, "E", "F")), "strings"),
], ids=["shared_end", "zero_count", "end_on_rail", "three_strings"])
def test_bad_strings_are_refused_by_name(strings, named):
    with pytest.raises(SizeError, match=f"^{named}: "):
        resistor_array(5.73, 7.01, strings)


def test_a_width_without_a_model_is_refused():
    with pytest.raises(SizeError, match="^w: "):
        resistor_array(3.0, 7.01, (("R1", 2, "A", "B"), ("R2", 4, "C", "D")))


@pytest.mark.parametrize("strings, parallel, named", [
    ((("R1", 8, "A", "B"), ("R2", 19, "C", "D")), 3, "parallel"),
    ((("R1", 8, "A", "B"), ("R2", 19, "C", "D")), 0, "parallel"),
    ((("R1", 8, "A", "B"),), 2, "parallel"),
    ((("R1", 1, "A", "B"), ("R2", 4, "C", "D")), 2, "strings"),
], ids=["three", "zero", "folded", "single_segment"])
def test_bad_parallel_counts_are_refused_by_name(strings, parallel, named):
    with pytest.raises(SizeError, match=f"^{named}: "):
        resistor_array(5.73, 14.11, strings, parallel=parallel)


@pytest.mark.parametrize("key, value", [("L", 7.5), ("mult", 1)])
def test_unequal_segments_in_sizing_are_refused(tmp_path, key, value):
    found = sizing()
    found["devices"]["bgr"]["R2C"] = dict(found["devices"]["bgr"]["R2C"], **{key: value})
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(found))
    with pytest.raises(ValueError, match="differ in size"):
        build.sized_ratio("res_r1r2", path)


# SIZING BOUND
sys.path.insert(0, str(ROOT))
from designs.ldo_1v8 import sizing as sized  # noqa: E402


def test_kit_estimate_against_a_hand_value():
    # two devices in parallel: body 2000 (14.11 - 0.0592) / 5.674 = 4952.7 ohm at 4.64 % / sqrt(5.73 x 14.11 x 2)
    # = 0.3649 %, heads 2 x 188.2 / 7.084 = 53.13 ohm at 6.3 % / sqrt(5.73 x 2) = 1.861 %: one segment
    # hypot(18.073, 0.989) / 5005.8 ohm = 0.3616 %, ratio 3 x 0.3616 % x sqrt(1/8 + 1/19) = 0.4570 %
    ratio = sized.Design().ratio_mismatch()
    assert ratio["segment"] == pytest.approx(0.003616, rel=1e-3)
    assert ratio["kit"] == pytest.approx(0.004570, rel=1e-3)


def test_kit_estimate_halves_with_four_times_the_area():
    design = sized.Design()
    paired = design.ratio_mismatch()
    design.parts["R1"] = dict(design.parts["R1"], mult=1, L=7.01)
    single = design.ratio_mismatch()
    assert single["kit"] == pytest.approx(0.009088, rel=1e-3)
    assert paired["kit"] / single["kit"] == pytest.approx(0.503, abs=0.002)


def test_bound_against_a_hand_value():
    # 15 mV / sqrt(7) = 5.669 mV over 1.47134 x 2.375 x dVEB
    design = sized.Design()
    ratio = design.ratio_mismatch()
    hand = 15e-3 / 7 ** 0.5 / (design.gain * 2.375 * design.delta_veb[27])
    assert ratio["limit"] == pytest.approx(hand, rel=1e-6)
    assert sizing()["figures"]["ratio_limit_r2_r1_pct"] == pytest.approx(100 * hand, rel=1e-5)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02\n", "no sw_mm_sky130_fd_pr__res_xhigh_po"),
    ("+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.6x0e-02\n+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.3e-02\n",
     "no sw_mm_sky130_fd_pr__res_xhigh_po"),
    ("+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02\n", "no sw_mm_sky130_fd_pr__res_generic_po_head"),
], ids=["missing_file", "no_body", "garbled_body", "no_head"])
def test_matching_constants_missing_or_garbled(tmp_path, text, message):
    path = tmp_path / "models_global.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sized.SizingError, match=message):
        sized.resistor_matching(path)


def test_matching_constants_of_the_kit():
    assert sized.resistor_matching() == (0.0464, 0.063)
