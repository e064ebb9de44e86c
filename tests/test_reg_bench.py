import json
import math
import pathlib
import re
import subprocess
import tomllib

import pytest

import benchdeck
from benchdeck import printed, top_level

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "reg.spice"
STANDIN = ROOT / "tests" / "cases" / "reg_standin.spice"
LIMITS = ROOT / "signoff" / "ldo_1v8.limits.toml"
SIZING = ROOT / "designs" / "ldo_1v8" / "sizing.json"

SINGLE = ("regulating", "load_reg_pct", "iq_ua", "line_reg_pct_per_v", "psrr_1k_db", "psrr_100k_db", "noise_1k_nv")
LOADS = 5

# HAND VALUES OF THE STAND-IN
# VOUT = 1.8 + 0.4m*(1 + x/20)*(VIN - 2.5) - 0.5*I, with x the load in mA
VOUT = {
    2.5: [1.79995,    # 1.8 - 0.5*0.1m
          1.7995,     # 1.8 - 0.5*1m
          1.7975,     # 1.8 - 0.5*5m
          1.795,      # 1.8 - 0.5*10m
          1.790],     # 1.8 - 0.5*20m
    5.0: [1.800955,   # 1.79995 + 0.402m*2.5
          1.80055,    # 1.7995 + 0.42m*2.5
          1.79875,    # 1.7975 + 0.5m*2.5
          1.7965,     # 1.795 + 0.6m*2.5
          1.792],     # 1.790 + 0.8m*2.5
}
LOAD_REG = {2.5: 0.552793,   # 100*(1.79995 - 1.790)/1.79995
            5.0: 0.497236}   # 100*(1.800955 - 1.792)/1.800955
IQ = {2.5: 100.0018,         # 100u + 1.8 V/1G, the sense input's draw mirrored to VIN
      5.0: 100.0018}         # 100u + 1.801 V/1G
# 20 mA is the worse load: 100*(1.792 - 1.790)/1.790/2.5 (0.1 mA gives 100*1.005m/1.79995/2.5 = 0.022334)
LINE_REG = 0.0446927
# 20 mA at 1 kHz: 0.05*(1 - 20/40)*(0.1/sqrt(1 + 0.01)) = 2.48759e-3 (Cout divider 0.999995), -20*log10 of it
PSRR_1K = 52.0845
# 0.1 mA is the worse load at 100 kHz: 0.05*(1 - 0.1/40)*(10/sqrt(1 + 100))*0.953155 = 47.302e-3, with the
# Cout divider |Zc/(Zc + 0.5)| = |0.005 - j1.591235|/|0.505 - j1.591235| = 1.591243/1.669447
# (20 mA gives 0.025*0.995037*0.953155 = 23.711e-3, 32.50 dB)
PSRR_100K = 26.5023
# 2.2 uF: Zc = 0.005 - j0.723118 at 100 kHz, divider 0.723135/0.882001 = 0.819880
PSRR_100K_2U2 = 27.8114   # -20*log10(0.049875*0.995037*0.819880)
# 1 mA is the worst load: sqrt(4*1.380649e-23*300.15*10k) = 12.8748 nV times 10 + 20*1*exp(0) = 30
# (0.1 mA: 12.8748*(10 + 2*exp(0.9)) = 192.08, 20 mA: 12.8748*10 = 128.75)
NOISE = 386.244

RELATIVE = 2e-3


# DECK AND RUNS
@pytest.fixture(scope="module")
def deck():
    subprocess.run(["make", "-s", "build/benches/reg.spice"], cwd=ROOT, check=True, capture_output=True, text=True)
    return DECK.read_text()


def on_standin(text, params=(), standin=True, mismatch=False, temp=27):
    """The deck as signoff runs it: no title, no kit models and no copy of the tile, with parameters after it."""
    switch = f".param MC_MM_SWITCH={int(mismatch)}"
    head = [switch, f".temp {temp}", *[f".include {STANDIN}"] * standin]
    tail = [f".param {name}={value}" for name, value in params] + [switch]
    return "\n".join(["* reg bench on the stand-in", *head, *top_level(text), *tail, ".end"]) + "\n"


def run(folder, text):
    return benchdeck.run(folder, "reg", text)


def figures(log, loads=LOADS):
    """Every figure the bench prints, as {name: [values]}; anything garbled, missing or doubled is an error."""
    found = printed(log, ("vout", *SINGLE))
    if missing := [name for name in ("vout", *SINGLE) if name not in found]:
        raise ValueError(f"missing figures: {missing}")
    if len(found["vout"]) != loads:
        raise ValueError(f"vout printed {len(found['vout'])} times, not {loads}")
    if doubled := [name for name in SINGLE if len(found[name]) != 1]:
        raise ValueError(f"printed more than once: {doubled}")
    return found


def failed_rows(found):
    """Rows of the specification on reg figures that these figures break, stretch rows included."""
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    failed = set()
    for row in rows:
        bench, _, name = row["figure"].partition(".")
        if bench != "reg" or row.get("samples"):
            continue
        for value in found[name]:
            if value < row.get("min", -math.inf) or value > row.get("max", math.inf):
                failed.add(row["name"])
    return failed


def decibels_as_gain(value):
    return 10 ** (-value / 20)


@pytest.fixture(scope="module", params=[2.5, 5.0], ids=["vin2p5", "vin5p0"])
def standin_run(request, deck, tmp_path_factory):
    vdd = request.param
    code, log = run(tmp_path_factory.mktemp(f"reg_{vdd}"), on_standin(deck, [("vdd", vdd)]))
    assert code == 0, log
    return vdd, figures(log)


# FIGURES AGAINST THE HAND VALUES
def test_vout_at_each_load(standin_run):
    vdd, found = standin_run
    assert found["vout"] == pytest.approx(VOUT[vdd], abs=2e-6)


def test_load_regulation(standin_run):
    vdd, found = standin_run
    assert found["load_reg_pct"][0] == pytest.approx(LOAD_REG[vdd], rel=RELATIVE)


def test_quiescent_current(standin_run):
    vdd, found = standin_run
    assert found["iq_ua"][0] == pytest.approx(IQ[vdd], rel=RELATIVE)


def test_line_regulation_is_the_same_at_both_ends(standin_run):
    _, found = standin_run
    assert found["line_reg_pct_per_v"][0] == pytest.approx(LINE_REG, rel=RELATIVE)


def test_supply_rejection(standin_run):
    _, found = standin_run
    assert found["psrr_1k_db"][0] > 0 and found["psrr_100k_db"][0] > 0
    assert decibels_as_gain(found["psrr_1k_db"][0]) == pytest.approx(decibels_as_gain(PSRR_1K), rel=RELATIVE)
    assert decibels_as_gain(found["psrr_100k_db"][0]) == pytest.approx(decibels_as_gain(PSRR_100K), rel=RELATIVE)


def test_output_noise(standin_run):
    _, found = standin_run
    assert found["noise_1k_nv"][0] == pytest.approx(NOISE, rel=RELATIVE)


def test_standin_is_regulating(standin_run):
    _, found = standin_run
    assert found["regulating"] == [1.0]


def test_rows_that_the_standin_breaks(standin_run):
    vdd, found = standin_run
    stretch = {"psrr_100k", "noise_1k_stretch"}
    assert failed_rows(found) == (stretch | {"load_reg"} if vdd == 2.5 else stretch)


# LIMITS AND PARAMETERS
@pytest.mark.parametrize("rout, load_reg, failed", [
    (0.45, 0.497513, False),   # 100*0.45*19.9m/1.799955
    (0.46, 0.508568, True),    # 100*0.46*19.9m/1.799954, just past the 0.5 % row
])
def test_load_regulation_either_side_of_its_limit(deck, tmp_path, rout, load_reg, failed):
    code, log = run(tmp_path, on_standin(deck, [("vdd", 2.5), ("standin_rout", rout)]))
    assert code == 0, log
    found = figures(log)
    assert found["load_reg_pct"][0] == pytest.approx(load_reg, rel=RELATIVE)
    assert ("load_reg" in failed_rows(found)) is failed


@pytest.mark.parametrize("vout, farthest", [
    (1.8, 1.790),       # 1.8 - 0.5*20m, 10 mV low at 20 mA
    (1.81, 1.80995),    # 1.81 - 0.5*0.1m, 9.95 mV high at 0.1 mA
])
def test_mismatch_sample_prints_one_vout(deck, tmp_path, vout, farthest):
    code, log = run(tmp_path, on_standin(deck, [("vdd", 2.5), ("standin_vout", vout)], mismatch=True))
    assert code == 0, log
    assert figures(log, loads=1)["vout"] == pytest.approx([farthest], abs=2e-6)


def test_cout_parameter_sets_the_capacitor(deck, tmp_path):
    code, log = run(tmp_path, on_standin(deck, [("vdd", 2.5), ("cout", "2.2u")]))
    assert code == 0, log
    found = figures(log)
    assert decibels_as_gain(found["psrr_100k_db"][0]) == pytest.approx(decibels_as_gain(PSRR_100K_2U2), rel=RELATIVE)


# OPERATING-POINT WINDOWS
def bench_windows(text):
    control = text.split(".control", 1)[1]
    return {name: float(value) for name, value in re.findall(r"^let (\w+_(?:lo|hi)|fb_error) = (\S+)$", control, re.M)}


def test_windows_are_those_of_sizing(deck):
    figures_ = json.loads(SIZING.read_text())["figures"]
    expected = {"fb_error": figures_["window_fb_error_v"]}
    for name, key in (("vref", "vref"), ("vout", "vout"), ("pass", "pass_vsg"), ("second", "second_vsg")):
        expected[f"{name}_lo"], expected[f"{name}_hi"] = figures_[f"window_{key}_v"]
    assert bench_windows(deck) == expected


# Each stand-in value sits 0.5 mV inside or outside one bound. Over the proved points VOUT spans
# standin_vout - 10 mV (20 mA at 2.5 V) to standin_vout + 0.955 mV (0.1 mA at 5.0 V), and FB sits
# standin_fb_error above VREF.
WINDOW_CASES = [
    ("vref_lo", "standin_vref", 0.0, 1), ("vref_hi", "standin_vref", 0.0, -1),
    ("vout_lo", "standin_vout", 0.010, 1), ("vout_hi", "standin_vout", -0.000955, -1),
    ("fb_error", "standin_fb_error", 0.0, -1),
    ("pass_lo", "standin_pass_vsg", 0.0, 1), ("pass_hi", "standin_pass_vsg", 0.0, -1),
    ("second_lo", "standin_second_vsg", 0.0, 1), ("second_hi", "standin_second_vsg", 0.0, -1),
]


@pytest.mark.parametrize("bound, parameter, offset, inward", WINDOW_CASES, ids=[case[0] for case in WINDOW_CASES])
@pytest.mark.parametrize("side", ["inside", "outside"])
def test_each_window_bound(deck, tmp_path, bound, parameter, offset, inward, side):
    limit = bench_windows(deck)[bound]
    value = limit + offset + inward * (0.0005 if side == "inside" else -0.0005)
    code, log = run(tmp_path, on_standin(deck, [("vdd", 2.5), (parameter, value)]))
    assert code == 0, log
    assert figures(log)["regulating"] == [1.0 if side == "inside" else 0.0]


def test_a_wrong_root_is_not_regulating(deck, tmp_path):
    # VREF at 0.70 V and VOUT at 1.03 V, as one mismatch sample once settled
    code, log = run(tmp_path, on_standin(deck, [("vdd", 2.5), ("standin_vref", 0.70), ("standin_vout", 1.03)]))
    assert code == 0, log
    assert figures(log)["regulating"] == [0.0]
    assert "outside its windows" in log


def test_a_run_at_125_c_reads_its_temperature_and_regulates(deck, tmp_path):
    code, log = run(tmp_path, on_standin(deck, [("vdd", 2.5)], temp=125))
    assert code == 0, log
    assert figures(log)["regulating"] == [1.0]


# DECK STRUCTURE
def test_probe_sits_between_vout_and_vsense(deck):
    netlist = deck.split(".control")[0]
    lines = [line.split() for line in netlist.splitlines() if line[:1].isalpha()]
    elements = {words[0].lower(): words[1:] for words in lines}
    assert elements["xdut"] == ["vin", "0", "vout", "vsense", "ldo_1v8"]
    assert elements["vprobe"] == ["vout", "vsense", "0"]
    assert elements["vvin"] == ["vin", "0", "dc", "{vdd}", "ac", "1"]
    assert elements["iload"][:2] == ["0", "iset"]
    assert elements["rset"][:2] == ["iset", "0"]
    assert elements["bload"][:2] == ["vout", "0"]


# PARSER AND FAILED RUNS
GOOD_LOG = """regulating = 1.0000000000e+00
iq_ua = 1.0000180000e+02
vout = 1.7999499991e+00
vout = 1.7994999991e+00
vout = 1.7974999991e+00
vout = 1.7949999991e+00
vout = 1.7899999991e+00
load_reg_pct = 5.5279313314e-01
psrr_1k_db = 5.2084458509e+01
psrr_100k_db = 2.6502280076e+01
noise_1k_nv = 3.8624440794e+02
line_reg_pct_per_v = 4.4692739432e-02
"""


def test_parser_reads_a_good_log():
    assert figures(GOOD_LOG)["psrr_100k_db"] == [26.502280076]


@pytest.mark.parametrize("old, new", [
    ("noise_1k_nv = 3.8624440794e+02", "noise_1k_nv = 3.86244407g4e+02"),
    ("psrr_1k_db = 5.2084458509e+01", "psrr_1k_db = 5.2084458509e+01,-0.0000000000e+00"),
    ("psrr_1k_db = 5.2084458509e+01", "psrr_1k_db = nan"),
    ("psrr_1k_db = 5.2084458509e+01", "psrr_1k_db ="),
    ("line_reg_pct_per_v = 4.4692739432e-02\n", ""),
    ("vout = 1.7899999991e+00\n", ""),
    ("iq_ua = 1.0000180000e+02\n", "iq_ua = 1.0000180000e+02\niq_ua = 1.0000180000e+02\n"),
    ("noise_1k_nv = 3.8624440794e+02", "Error: no such vector onoise_spectrum\nnoise_1k_nv = 3.8624440794e+02"),
], ids=["garbled", "complex", "nan", "empty", "missing", "four_loads", "doubled", "error"])
def test_parser_rejects(old, new):
    assert old in GOOD_LOG
    with pytest.raises(ValueError):
        figures(GOOD_LOG.replace(old, new))


def test_run_without_the_tile_is_rejected(deck, tmp_path):
    _, log = run(tmp_path, on_standin(deck, [("vdd", 2.5)], standin=False))
    with pytest.raises(ValueError):
        figures(log)
