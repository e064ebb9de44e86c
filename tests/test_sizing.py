import copy
import json
import math
import pathlib
import re
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from designs.ldo_1v8 import sizing  # noqa: E402

BOLTZMANN_T = 1.380649e-23 * 300.15
TYPICAL = ("tt", 27)


@pytest.fixture(scope="module")
def design():
    return sizing.Design()


def tables():
    return copy.deepcopy(sizing.BGR), copy.deepcopy(sizing.ERROR_AMP), copy.deepcopy(sizing.LDO)


# FORMULAS
def test_equation_1_against_a_hand_value():
    # 1.44 * sqrt((3.3 * 27)^2 + 58^2) = 1.44 * 106.31
    assert sizing.equation_1(1.44, 3.3, 27e-9, 58e-9) == pytest.approx(153.09e-9, rel=1e-3)


def test_stacked_levels_of_100_save_50_times_the_area():
    assert sizing.area_saving(100, 100) == 50


def test_crossover_against_a_hand_value():
    # 40 uS * 1.2 Mohm * 0.69 * 2.4 mS / (2 pi 2.2 uF)
    assert sizing.crossover(40e-6, 1.2e6, 0.69, 2.4e-3, 2.2e-6) == pytest.approx(5750.4, rel=1e-3)


@pytest.mark.parametrize("crossovers", [(3000.0, 9000.0), (9000.0, 3000.0)])
def test_zero_must_sit_below_0p7_of_the_lowest_crossover(crossovers):
    assert sizing.zero_is_placed(2100.0 * 0.999, crossovers)
    assert not sizing.zero_is_placed(2100.0 * 1.001, crossovers)


def test_worst_lowest_and_greatest_in_either_order():
    quiet, loud = {"noise": 1e-7}, {"noise": 3e-7}
    assert sizing.worst({"a": quiet, "b": loud}, "noise")[0] == "b"
    assert sizing.worst({"b": loud, "a": quiet}, "noise")[0] == "b"
    assert sizing.lowest([2.0, 1.0]) == sizing.lowest([1.0, 2.0]) == 1.0
    assert sizing.greatest([2.0, 1.0]) == sizing.greatest([1.0, 2.0]) == 2.0


# BAD INPUTS
@pytest.mark.parametrize("block, key, value, named", [
    (0, "current", -10e-6, "bgr current"),
    (0, "m1", 0, "bgr m1"),
    (1, "tail", -5e-6, "error_amp tail"),
])
def test_bad_inputs_are_refused_by_name(block, key, value, named):
    chosen = tables()
    chosen[block][key] = value
    with pytest.raises(sizing.SizingError, match=named):
        sizing.derive(*chosen)


def test_a_resistor_width_without_a_kit_model_is_refused():
    bgr, amp, ldo = tables()
    bgr["devices"]["R1"]["W"] = 3.0
    with pytest.raises(sizing.SizingError, match=r"bgr R1 W: .* 3\.0 um"):
        sizing.derive(bgr, amp, ldo)


@pytest.mark.parametrize("value", [0, 1.5])
def test_a_resistor_mult_that_is_not_a_whole_count_is_refused(value):
    bgr, amp, ldo = tables()
    bgr["devices"]["R1"]["mult"] = value
    with pytest.raises(sizing.SizingError, match="bgr R1 mult"):
        sizing.derive(bgr, amp, ldo)


def test_r1_and_r2_segments_are_two_devices_in_parallel(design):
    # VT ln(48 x 48) / 10 uA = 20.025 kohm in 8 segments, each two devices of 5.006 kohm
    r1, r2 = design.parts["R1"], design.parts["R2"]
    assert r1["mult"] == r2["mult"] == 2 and r1["L"] == r2["L"]
    device = sizing.resistance(r1["W"], r1["L"])
    assert device == pytest.approx(2 * BOLTZMANN_T / 1.602176634e-19 * math.log(48 * 48) / 10e-6 / 8, rel=2e-4)
    assert design.r1 == pytest.approx(8 * device / 2, rel=1e-9)
    blocks = design.devices()["bgr"]
    assert {blocks[f"R2{letter}"]["mult"] for letter in "ABCDEFGHIJKLMNOPQRS"} == {2}


def test_an_m_of_0_is_refused_by_the_area_saving():
    with pytest.raises(sizing.SizingError, match="M1"):
        sizing.area_saving(0, 100)


# KIT OPERATING POINTS
def test_gm_over_id_of_each_device_type_matches_an_ngspice_operating_point(design, tmp_path):
    points = design._bias_points(*TYPICAL)
    nfet, pfet, pnp = points["ea_pair"], points["copy"], points["stack_a"]
    cached = {name: design.points.get(point) for name, point in (("n", nfet), ("p", pfet), ("q", pnp))}
    cell = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
    deck = "\n".join([
        "* gm over id of each device type", sizing.models("tt"), ".temp 27",
        f"Vgn gn 0 {cached['n']['vgs']}", f"Vdn dn 0 {nfet['vds']}",
        f"Xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={nfet['L']} W={nfet['W']} nf=1 mult={nfet['mult']} m={nfet['mult']}",
        f"Vgp gp 0 {-cached['p']['vgs']}", f"Vdp dp 0 {-pfet['vds']}",
        f"Xp dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 L={pfet['L']} W={pfet['W']} nf=1 mult={pfet['mult']} m={pfet['mult']}",
        f"Il 0 mid {pnp['id']}", f"Xl 0 0 mid {cell} m=1 mult=1", f"Iu 0 top {pnp['id']}", f"Xu 0 mid top {cell} m=1 mult=1",
        ".control", "op",
        "print @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn.msky130_fd_pr__nfet_g5v0d10v5[id]",
        "print @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[id]",
        "print @q.xl.qsky130_fd_pr__pnp_05v5_w3p40l3p40[gm] @q.xl.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] v(top)",
        ".endc", ".end", ""])
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "op.sp").write_text(deck)
    text = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300).stdout
    found = {f"{device}{name}": abs(float(value))
             for device, name, value in re.findall(r"^@\w\.x(\w)\.\S+\[(\w+)\] = (\S+)", text, re.M)}
    assert found["nid"] == pytest.approx(nfet["id"], rel=0.01)
    assert found["ngm"] / found["nid"] == pytest.approx(cached["n"]["gm"] / cached["n"]["id"], rel=0.01)
    assert found["pgm"] / found["pid"] == pytest.approx(cached["p"]["gm"] / cached["p"]["id"], rel=0.01)
    assert found["lgm"] / found["lic"] == pytest.approx(cached["q"]["gm"] / cached["q"]["ic"], rel=0.01)
    assert float(re.search(r"^v\(top\) = (\S+)", text, re.M)[1]) == pytest.approx(cached["q"]["top"], abs=1e-3)


def test_divider_resistor_formula_matches_an_ngspice_operating_point(design, tmp_path):
    r4 = design.tile["R4"]
    volts = design.vref
    deck = "\n".join([
        "* one divider resistor", sizing.models("tt"), ".temp 27",
        f"Vtop top 0 {volts}", f"Xr 0 top 0 sky130_fd_pr__res_xhigh_po_5p73 L={r4['L']} mult=1 m=1",
        ".control", "op", "print -i(vtop)", ".endc", ".end", ""])
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "op.sp").write_text(deck)
    text = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300).stdout
    simulated = volts / float(re.search(r"^-i\(vtop\) = (\S+)", text, re.M)[1])
    body, heads = sizing._resistor_parts(r4["W"], r4["L"], "typ", "tt")
    formula = body * sizing.body_factor(r4["W"], r4["L"], volts, -volts) + heads
    assert simulated == pytest.approx(formula, rel=2e-4)
    assert simulated == pytest.approx(volts / sizing.LDO["divider"], rel=1e-3)


def test_body_factor_falls_with_the_drop_and_the_end_voltage():
    assert sizing.body_factor(5.73, 57.8, 0.0, 0.0) == pytest.approx(1.0, abs=1e-12)
    assert sizing.body_factor(5.73, 57.8, 1.2, 0.0) < 1.0
    assert sizing.body_factor(5.73, 57.8, 0.0, -1.8) < sizing.body_factor(5.73, 57.8, 0.0, -1.2) < 1.0


def test_one_cached_point_is_simulated_again(design, tmp_path):
    point = design._bias_points(*TYPICAL)["ea_pair"]
    again = sizing.characterise([point], tmp_path)[sizing._key(point)]
    cached = design.points.get(point)
    for name in ("id", "vgs", "gm", "noise_low", "noise_high", "cgate"):
        assert again[name] == pytest.approx(cached[name], rel=0.01), name


# FIGURES AGAINST HAND CALCULATIONS
def test_r1_noise_at_vout_against_a_hand_value(design):
    current = sizing.BGR["current"]
    gain = (design.r2 + 0.025865 / current) / design.r1 * (1 + design.r5 / design.r4)
    hand = math.sqrt(4 * BOLTZMANN_T * design.r1) * gain
    sources = {name: value * factor for name, value, _, factor in design.corners[TYPICAL]["noise_sources"]}
    assert sources["R1 thermal"] == pytest.approx(hand, rel=0.01)


def test_quiescent_current_at_tt_against_a_hand_value(design):
    bgr, amp = sizing.BGR, sizing.ERROR_AMP
    bias = 5 * bgr["current"] + bgr["a1_bias"] + amp["ib1"] + amp["ib2"] + bgr["a1_tail"] + amp["tail"] + amp["second_stage"]
    hand = bias + 3.3 / bgr["startup_resistor"] + amp["clamp_leak"] * amp["tail"] / 2 + sizing.LDO["divider"]
    assert sum(design.corners[TYPICAL]["iq"].values()) == pytest.approx(hand, rel=0.01)


def test_silicon_resistor_drift_at_125_c_against_a_hand_value():
    # body tc1 = -1.47e-3 - 5e-7 * 2000, tc2 = 2.7e-6, both about 25 C
    hand = (1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2) / (1 - 2.47e-3 * 2 + 2.7e-6 * 2 ** 2)
    assert sizing.resistance(2.85, 100.0, temp=125) / sizing.resistance(2.85, 100.0) == pytest.approx(hand, rel=0.01)


def test_zero_frequency_against_a_hand_value(design):
    rz, cc = design.links["RZ"], design.links["CC"]
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    ohms = 2000 * (rz["L"] - 0.0592) / width + 2 * 188.2 / (width + 1.41)
    farads = cc["MF"] * 2e-15 * (cc["W"] + 0.15) * (cc["L"] + 0.15)
    assert design.corners[TYPICAL]["zero"] == pytest.approx(1 / (2 * math.pi * ohms * farads), rel=0.01)


# OUTPUT
def test_sizing_json_is_what_sizing_writes(design):
    written = json.loads(sizing.OUTPUT.read_text())
    assert written["devices"] == design.devices()
    assert written["figures"] == design.figures()
