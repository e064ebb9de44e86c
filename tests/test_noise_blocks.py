import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs" / "ldo_1v8" / "studies"))
import noise_blocks as study  # noqa: E402

STANDIN = ROOT / "tests" / "cases" / "noise_standin.spice"
RELATIVE = 2e-3

# HAND VALUES OF THE STAND-IN
# sqrt(4kTR) at 300.15 K, 4kT = 1.65761e-20 J, times the divider gain of 1.5 where a term is at VOUT
VALUES = {
    "vin": 3.3, "gain": 1.5, "vref": 1.2, "top": 1.48, "e4": 0.74, "e5": 0.64, "e2": 1.28, "e3": 0.74, "pg": 1.85,
    "branch": 10e-6, "r1": 20e3, "r2": 46e3,   # 0.2 V over R1 and 0.46 V over R2 give 10 uA
    "ib1": 2.5e-6, "ib2": 2.5e-6, "ib1_node": 0.91, "ib2_node": 1.55, "tail": 0.32, "d1": 2.01, "n1": 2.155,
    "gate": 2.3, "c_gate": 5e-12, "ea_supply": 25e-6, "ea_gain": 1000.0,
}
BGR = {
    "A1 pair MA1 MA2": 10.5777e-9,            # 1k + 2k
    "A1 load ML1 ML2": 12.2141e-9,            # 4k
    "R1 thermal": 1.40772e-9,                 # two 26.5669 ohm heads; the behavioural body has no noise
    "R2 thermal": 1.99082e-9,                 # four heads
    "Q1 on Q4, branch A": 20.2548e-9,         # 5k + 6k
    "Q2 on Q5, branch B": 23.6525e-9,         # 7k + 8k
    "Q3": 18.3212e-9,                         # 9k
    "copy MPR1 into R1 and Q2": 19.3122e-9,   # 10k
    "copy MPR2 into R2 and Q3": 21.1555e-9,   # 12k
    "copies MPQ1 MPQ4 MPQ5": 31.7332e-9,      # 13k + 14k
}
BGR_OTHER = {"mt": 24.4282e-9}                # 16k
VREF = 42.1460e-9                             # 107k and six heads at VREF itself
BODY = {"R1 thermal": 8.75066e-9,             # 2000 ohm body added: 2053.13
        "R2 thermal": 12.3753e-9}             # 4106.27
VREF_BODY = 43.3098e-9                        # 107k and three bodies with their heads
EA = {"EA pair MN1 MN2": 20.2548e-9,          # 11k at FB
      "EA load MP1 MP2": 16.1578e-9}          # 7k
EA_INPUT = 17.2734e-9                         # 18k, with MP3's 1k at GATE over 1000 below the last digit
EA_OFFSET = 2.27723e-3                        # FB - REF = 0.1*(2.3 - 1000 x) solved: x = 0.23/101
EA_POINT = {"ea_gate": 2.27723, "ea_tail": 0.32, "ea_d1": 2.01, "ea_n1": 2.155, "ib1_node": 0.91, "ib2_node": 1.55,
            "ea_supply": 25e-6}
BGR_POINT = {"vref": 1.2, "topa": 1.48, "topb": 1.48, "e2": 1.28, "e3": 0.74, "pg": 1.85, "branch_r1": 10e-6,
             "branch_r2": 10e-6, "ib1": 2.5e-6, "ib2": 2.5e-6}


def run_bgr(folder, cell, values=VALUES):
    log = study.run(folder, "bgr", study.bgr_deck(values, cell, kit=None))
    return study.measure(log, "bgr", "xbgr", study.BGR_TERMS, study.windows(values)["bgr"], lambda point: 1.5)


def run_ea(folder, cell, values=VALUES):
    log = study.run(folder, "ea", study.ea_deck(values, cell, kit=None))
    return study.measure(log, "ea", "xea", study.EA_TERMS, study.windows(values)["ea"],
                         lambda point: 1.5 / point["ea_gain"])


@pytest.fixture(scope="module")
def bgr_run(tmp_path_factory):
    return run_bgr(tmp_path_factory.mktemp("bgr"), STANDIN)


@pytest.fixture(scope="module")
def bgr_body_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bgr_body")
    cell = folder / "cells.spice"
    cell.write_text(study.with_body_noise(STANDIN.read_text()))
    return run_bgr(folder, cell)


@pytest.fixture(scope="module")
def ea_run(tmp_path_factory):
    return run_ea(tmp_path_factory.mktemp("ea"), STANDIN)


# STAND-IN RUNS AGAINST THE HAND VALUES
def test_bgr_operating_point(bgr_run):
    for name, value in BGR_POINT.items():
        assert bgr_run["point"][name] == pytest.approx(value, rel=RELATIVE), name


def test_bgr_terms_and_other_devices(bgr_run):
    terms, others = bgr_run["groups"]
    assert terms == pytest.approx(BGR, rel=RELATIVE)
    assert others == pytest.approx(BGR_OTHER, rel=RELATIVE)
    assert bgr_run["found"]["onoise_spectrum"] == pytest.approx(VREF, rel=RELATIVE)


def test_body_noise_reaches_the_resistor_terms_only(bgr_body_run):
    terms, _ = bgr_body_run["groups"]
    assert terms == pytest.approx({**BGR, **BODY}, rel=RELATIVE)
    assert bgr_body_run["found"]["onoise_spectrum"] == pytest.approx(VREF_BODY, rel=RELATIVE)


def test_error_amplifier_operating_point_and_gain(ea_run):
    point = ea_run["point"]
    assert point["ea_offset"] == pytest.approx(EA_OFFSET, rel=RELATIVE)
    for name, value in EA_POINT.items():
        assert point[name] == pytest.approx(value, rel=RELATIVE), name
    assert point["ea_gain"] == pytest.approx(1000, rel=RELATIVE)


def test_error_amplifier_terms_are_referred_to_fb(ea_run):
    terms, others = ea_run["groups"]
    assert terms == pytest.approx(EA, rel=RELATIVE)
    assert others["mp3"] == pytest.approx(1.5 * 4.07137e-9 / 1000, rel=RELATIVE)   # 1k at GATE over the gain of 1000
    assert ea_run["found"]["inoise_spectrum"] == pytest.approx(EA_INPUT, rel=RELATIVE)


@pytest.mark.parametrize("shift, fails", [(0.0249, False), (0.0251, True), (-0.0249, False), (-0.0251, True)])
def test_vref_just_inside_and_past_its_window(tmp_path, shift, fails):
    # The stand-in holds VREF at 1.2 V, so a target moved by the shift puts it that far from the centre.
    values = dict(VALUES, vref=1.2 + shift)
    if fails:
        with pytest.raises(study.StudyError, match="vref"):
            run_bgr(tmp_path, STANDIN, values)
    else:
        run_bgr(tmp_path, STANDIN, values)


@pytest.mark.parametrize("expected, fails", [(1000 / 1.19, False), (1000 / 1.21, True), (1000 / 0.79, True),
                                             (1000 / 0.81, False)])
def test_amplifier_gain_just_inside_and_past_its_window(tmp_path, expected, fails):
    # The stand-in's gain is 1000 and its window is 0.8 to 1.2 times the hand value.
    values = dict(VALUES, ea_gain=expected)
    if fails:
        with pytest.raises(study.StudyError, match="ea_gain"):
            run_ea(tmp_path, STANDIN, values)
    else:
        run_ea(tmp_path, STANDIN, values)


def test_a_deck_without_the_cell_fails(tmp_path):
    text = study.bgr_deck(VALUES, STANDIN, kit=None).replace(f".include {STANDIN}", "")
    with pytest.raises(study.StudyError):
        study.printed(study.run(tmp_path, "bgr", text))


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(study.StudyError, match="ngspice"):
        study.run(tmp_path, "bgr", study.bgr_deck(VALUES, STANDIN, kit=None))


def test_a_time_out_fails(tmp_path, monkeypatch):
    def hang(*args, **kwargs):
        raise subprocess.TimeoutExpired("ngspice", kwargs["timeout"])
    monkeypatch.setattr(study.subprocess, "run", hang)
    with pytest.raises(study.StudyError, match="did not finish"):
        study.run(tmp_path, "bgr", "* empty\n.end\n", timeout=1)


# WINDOWS
@pytest.mark.parametrize("value, fails", [(0.9749, True), (0.9751, False), (1.0249, False), (1.0251, True)])
def test_window_edges(value, fails):
    assert bool(study.check_windows({"x": value}, [("x", 0.975, 1.025)])) is fails


def test_a_missing_figure_fails_its_window():
    assert study.check_windows({}, [("vref", 1.0, 1.4)]) == ["vref missing"]


# LOG PARSING AND GROUPING
GOOD_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
op_vref = 1.200000e+00
frequency = 1.000000e+03
inoise_spectrum = 2.000000e-03
onoise.m.xbgr.xma1.msky130_fd_pr__nfet_g5v0d10v5 = 3.000000e-08
onoise.m.xbgr.xma1.msky130_fd_pr__nfet_g5v0d10v5.1overf = 2.400000e-08
onoise.m.xbgr.xma1.msky130_fd_pr__nfet_g5v0d10v5.id = 1.800000e-08
onoise_q.xbgr.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40 = 4.000000e-08
onoise_q.xbgr.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf = 4.000000e-08
onoise_q.xbgr.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic = 0.000000e+00
onoise_spectrum = 5.000000e-08
"""
TERMS = {"pair": r"ma[12]", "diode": r"q3"}


def test_parser_reads_a_good_log():
    found = study.printed(GOOD_LOG)
    assert study.operating_point(found) == {"vref": 1.2}
    assert study.device_totals(found) == {"m.xbgr.xma1.msky130_fd_pr__nfet_g5v0d10v5": 3e-8,
                                          "q.xbgr.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40": 4e-8}
    assert study.group(found, "xbgr", TERMS, 2.0) == ({"pair": 6e-8, "diode": 8e-8}, {})
    assert study.generators(found, "q.xbgr.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40") == {"1overf": 4e-8, "ic": 0.0}
    assert study.generators(found, "m.xbgr.xma1.msky130_fd_pr__nfet_g5v0d10v5") == {"1overf": 2.4e-8, "id": 1.8e-8}


@pytest.mark.parametrize("old, new", [
    ("op_vref = 1.200000e+00", "op_vref = 1.2g0000e+00"),
    ("op_vref = 1.200000e+00", "op_vref = nan"),
    ("op_vref = 1.200000e+00", "op_vref = 1.200000e+00\nop_vref = 1.200000e+00"),
    ("frequency", "Error: no such vector onoise_spectrum\nfrequency"),
    ("frequency", "doAnalyses: iteration limit reached\nfrequency"),
], ids=["garbled", "nan", "doubled", "error", "iteration_limit"])
def test_parser_rejects(old, new):
    assert old in GOOD_LOG
    with pytest.raises(study.StudyError):
        study.printed(GOOD_LOG.replace(old, new, 1))


@pytest.mark.parametrize("change, terms, top", [
    ((GOOD_LOG[GOOD_LOG.index("onoise_q"):GOOD_LOG.index("onoise_spectrum")], ""), TERMS, "xbgr"),
    (("onoise_spectrum = 5.000000e-08\n", ""), TERMS, "xbgr"),
    (("", ""), dict(TERMS, resistor=r"r1[a-z]?"), "xbgr"),
    (("", ""), dict(TERMS, both=r"ma1"), "xbgr"),
    (("", ""), TERMS, "xea"),
], ids=["device_missing", "no_spectrum", "empty_term", "two_terms", "wrong_block"])
def test_grouping_rejects(change, terms, top):
    with pytest.raises(study.StudyError):
        study.group(study.printed(GOOD_LOG.replace(*change)), top, terms)


def test_a_run_without_device_noise_is_rejected():
    totals_only = "\n".join(line for line in GOOD_LOG.splitlines() if not line.startswith("onoise.m")
                            and not line.startswith("onoise_q"))
    with pytest.raises(study.StudyError, match="points-per-summary"):
        study.group(study.printed(totals_only), "xbgr", TERMS)


def test_bench_devices_and_body_generators_are_named():
    assert study.instance("rfb", "xea") == "bench rfb"
    assert study.instance("r.xbgr.rbody_r1a", "xbgr") == "r1a"
    assert study.instance("r.xbgr.xr1a.x0.rend1", "xbgr") == "r1a"
    with pytest.raises(study.StudyError):
        study.instance("r.xbgr.r7", "xbgr")


# COMPARISON
@pytest.mark.parametrize("ratio, flagged", [(0.69, True), (0.71, False), (1.29, False), (1.31, True)])
def test_ratio_flag_edges(ratio, flagged):
    assert study.outside(ratio) is flagged


def test_comparison_flags_in_either_direction():
    terms = {"low": 100e-9, "high": 100e-9, "divider R4 R5 thermal": 15e-9}
    rows = study.comparison(terms, {"low": 69e-9, "high": 131e-9}, {"low": 100e-9, "high": 100e-9})
    assert [row[-1] for row in rows] == ["outside", "outside", ""]
    assert rows[2][2] == "not in the blocks"


def test_every_sizing_term_needs_a_block():
    terms = dict.fromkeys(list(study.BGR_TERMS) + list(study.EA_TERMS) + list(study.OUTSIDE_BLOCKS), 1e-9)
    study.cover(terms)
    with pytest.raises(study.StudyError, match="without a block"):
        study.cover(dict(terms, **{"new term": 1e-9}))
    with pytest.raises(study.StudyError, match="lacks"):
        study.cover({name: value for name, value in terms.items() if name != "Q3"})


def test_open_loop_gain_against_a_hand_value():
    # 45 uS * |1.3 Mohm + 1/(j 2 pi 1 kHz 120 pF)| * 27/28 = 45e-6 * 1.857161e6 * 0.964286
    assert study.open_loop_gain(45e-6, 1.3e6, 120e-12, 27, 1e3) == pytest.approx(80.5875, rel=1e-4)


def test_source_solves_vref_minus_vgs():
    # VGS = 0.8 + 0.4 VSB gives VSB = 0.4/1.4; MN7's VGS = 1.2 + 0.2 VSB sits above it
    steps = (0.2, 0.3, 0.4)
    source, node = study.solve_source(1.2, steps, [0.8 + 0.4 * s for s in steps], [1.2 + 0.2 * s for s in steps])
    assert source == pytest.approx(0.285714, rel=1e-5)
    assert node == pytest.approx(1.542857, rel=1e-5)
    with pytest.raises(study.StudyError):
        study.solve_source(3.0, steps, [0.8 + 0.4 * s for s in steps], [1.2] * 3)


# CELL TEXT
def test_body_generator_follows_each_kit_resistor():
    text = ".subckt c A B\nXR1A A m VSS sky130_fd_pr__res_xhigh_po_5p73 L=5.7332 mult=1 m=1\nXM1 m B\n.ends\n"
    lines = study.with_body_noise(text).splitlines()
    # body 2000*(5.7332 - 0.0592)/(5.73 - 0.056) = 2000 ohm, heads 2*188.2/(5.674 + 1.41) = 53.1338 ohm,
    # so the generator is 2053.1338^2/2000 = 2107.68 ohm
    assert lines[2:5] == ["Rbody_r1a nbody_r1a 0 2107.68", "Vbody_r1a nbody_r1a 0 dc 0", "Fbody_r1a A m Vbody_r1a 1"]
    assert lines[5] == "XM1 m B"
    with pytest.raises(study.StudyError, match="mult"):
        study.with_body_noise(text.replace("mult=1", "mult=2"))
    with pytest.raises(study.StudyError, match="unread"):
        study.with_body_noise(text.replace(" L=5.7332", ""))


def test_ports_are_tied_by_name():
    cell = ".subckt bgr VIN VSS VREF IB1 IB2 A1OUT PG\n.ends\n"
    nets = {"VIN": "vin", "VSS": "0", "VREF": "vref", "IB1": "ib1", "IB2": "ib2", "A1OUT": "pg", "PG": "pg"}
    assert study.connect(cell, "bgr", nets) == "vin 0 vref ib1 ib2 pg pg"
    with pytest.raises(study.StudyError, match="TRIM"):
        study.connect(cell.replace(" PG\n", " PG TRIM\n"), "bgr", nets)
    with pytest.raises(study.StudyError, match="no .subckt"):
        study.connect(cell, "error_amp", nets)


# WRONG ROOTS
def test_a_bandgap_on_a_wrong_root_fails(tmp_path):
    # VREF near 0.7 V is the wrong root that the res_xhigh_po body invites.
    cell = tmp_path / "wrong.spice"
    cell.write_text(STANDIN.read_text().replace("VSOURCE n0 VSS dc 1.2", "VSOURCE n0 VSS dc 0.7"))
    with pytest.raises(study.StudyError, match="vref = 0.7"):
        run_bgr(tmp_path, cell)


REG_LOG = "regulating = 1.000000e+00\nop2.vout = 1.8\nnoise_1k_nv = 3.312216e+02\n"


def test_reg_figures_of_a_good_log():
    assert study.reg_figures(REG_LOG) == {"regulating": 1.0, "noise_1k_nv": 331.2216}


@pytest.mark.parametrize("old, new, message", [
    ("regulating = 1.000000e+00", "regulating = 0.000000e+00", "not regulating"),
    ("regulating = 1.000000e+00\n", "", "no regulating"),
    ("noise_1k_nv = 3.312216e+02\n", "", "no noise_1k_nv"),
    ("3.312216e+02", "3.3122x6e+02", "garbled"),
    ("op2", "Error: no such vector density\nop2", "reported"),
], ids=["wrong_root", "no_proof", "no_noise", "garbled", "error"])
def test_reg_figures_reject(old, new, message):
    with pytest.raises(study.StudyError, match=message):
        study.reg_figures(REG_LOG.replace(old, new))


# TILE RUNS
TILE_CELLS = ROOT / "tests" / "cases" / "noise_tile_cells.spice"
TILE_DECK = ROOT / "tests" / "cases" / "noise_tile_deck.spice"
POINT = ("ff", -40.0, 5.0)
# sqrt(4kT R) at 300.15 K: heads 46.4921 ohm alone, and with the 1700 ohm body
TILE_DRAWN = 0.877870
TILE_BODY = 5.38052


def tile_folder(folder, figure=TILE_DRAWN, deck=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck or TILE_DECK.read_text())
    (folder / "cells.spice").write_text(TILE_CELLS.read_text())
    (folder / "run.log").write_text(f"regulating = 1.000000e+00\nnoise_1k_nv = {figure:.6e}\n")
    return folder


def test_tile_body_noise_against_hand_values(tmp_path):
    results = study.tile(tmp_path / "runs", {POINT: tile_folder(tmp_path / "deck")}, grouped=None)
    assert results[POINT]["as drawn"] == pytest.approx(TILE_DRAWN, rel=RELATIVE)
    assert results[POINT]["every body"] == pytest.approx(TILE_BODY, rel=RELATIVE)


@pytest.mark.parametrize("figure, fails", [(TILE_DRAWN * 1.0009, False), (TILE_DRAWN * 1.0011, True),
                                           (TILE_DRAWN * 0.9991, False), (TILE_DRAWN * 0.9989, True)])
def test_tile_copy_must_reproduce_signoff(tmp_path, figure, fails):
    decks = {POINT: tile_folder(tmp_path / "deck", figure)}
    if fails:
        with pytest.raises(study.StudyError, match="signoff gave"):
            study.tile(tmp_path / "runs", decks, grouped=None)
    else:
        study.tile(tmp_path / "runs", decks, grouped=None)


def test_tile_deck_at_another_resistor_corner_fails(tmp_path):
    deck = TILE_DECK.read_text().replace("res_low", "res_high")
    with pytest.raises(study.StudyError, match="res low"):
        study.tile(tmp_path / "runs", {POINT: tile_folder(tmp_path / "deck", deck=deck)}, grouped=None)


def test_body_generator_at_the_low_corner_and_by_group():
    text = TILE_CELLS.read_text()
    lines = study.with_body_noise(text, "low", "ff").splitlines()
    # (1700 + 46.4921)^2/1700 = 1794.26 ohm
    assert "Rbody_r4 nbody_r4 0 1794.26" in lines
    assert study.with_body_noise(text, "low", "ff", only=r"r[45]") == study.with_body_noise(text, "low", "ff")
    with pytest.raises(study.StudyError, match="no res_xhigh_po matches rz"):
        study.with_body_noise(text, "low", "ff", only="rz")


def test_point_folders(tmp_path):
    for point in study.reg_points():
        tile_folder(tmp_path / f"{point[0]}_temp_{point[1]:g}_vdd_{point[2]:.1f}")
    (tmp_path / "tt_temp_27_vdd_2.5_sample_1").mkdir()
    decks = study.point_decks(tmp_path)
    assert len(decks) == 18 and decks[POINT].name == "ff_temp_-40_vdd_5.0"

    (tmp_path / "ss_temp_125_vdd_2.5" / "run.log").unlink()
    with pytest.raises(study.StudyError, match="run.log"):
        study.point_decks(tmp_path)
    tile_folder(tmp_path / "ss_temp_125_vdd_2.5")
    tile_folder(tmp_path / "ff_temp_-40.0_vdd_5.0")
    with pytest.raises(study.StudyError, match="twice"):
        study.point_decks(tmp_path)
    (tmp_path / "ff_temp_-40.0_vdd_5.0").rename(tmp_path / "nokit_temp_27_vdd_2.5")
    with pytest.raises(study.StudyError, match="does not know"):
        study.point_decks(tmp_path)
    (tmp_path / "nokit_temp_27_vdd_2.5").rename(tmp_path / "spare")
    (tmp_path / "tt_temp_27_vdd_2.5").rename(tmp_path / "spare_2")
    with pytest.raises(study.StudyError, match="no run at"):
        study.point_decks(tmp_path)


def test_a_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(study.StudyError, match="signoff is not"):
        study.signoff_reg(tmp_path)


# NOISE ROWS
def test_noise_limits_of_the_project():
    assert study.noise_limits() == {"noise_1k": 500.0, "noise_1k_stretch": 250.0}


@pytest.mark.parametrize("text", ["[[spec]]\nname = \"noise_1k\"\nmax = 500\n", "[[spec]\nname = 1\n", ""],
                         ids=["stretch_missing", "garbled", "empty"])
def test_noise_limits_reject(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        study.noise_limits(path)
    with pytest.raises(study.StudyError):
        study.noise_limits(tmp_path / "absent.toml")


@pytest.mark.parametrize("value, result", [(499.9, "met"), (500.0, "met"), (500.1, "missed")])
def test_verdict_edges(value, result):
    assert study.verdict(value, 500.0) == result


def test_worst_point_in_both_orders():
    low, high = {"as drawn": 330.0, "every body": 336.0}, {"as drawn": 331.0, "every body": 335.0}
    for order in ((("a", low), ("b", high)), (("b", high), ("a", low))):
        results = dict(order)
        assert study.worst_point(results, "as drawn") == "b"
        assert study.worst_point(results, "every body") == "a"
    with pytest.raises(study.StudyError):
        study.worst_point({}, "as drawn")


def test_added_noise():
    assert study.added(337.7565, 331.2216) == pytest.approx(66.119, abs=1e-3)   # sqrt(6.5349 x 668.9781)
    assert study.added(331.2216, 331.2216) == 0.0
    with pytest.raises(study.StudyError, match="below"):
        study.added(331.0, 331.2216)
