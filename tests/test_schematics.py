import json
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "ldo_1v8"
NETLISTS = ROOT / "build" / "xschem"
BLOCKS = ("bgr", "error_amp", "ldo_1v8")
INSTANCE = re.compile(r"^X(\S+)\s+(.*?)\s(sky130_fd_pr__(\S+))\s*(.*)$")
PARAMETER = re.compile(r"(\w+)=('[^']*'|\S+)")


def devices(text, block):
    """Kit devices of one subcircuit of an xschem netlist, by instance name."""
    body = re.search(rf"^\.subckt {block}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if body is None:
        raise ValueError(f"no subcircuit {block}")
    lines = body.group(0).replace("\n+", " ").splitlines()
    found = {}
    for line in lines:
        match = INSTANCE.match(line)
        if not match:
            continue
        name, model, rest = match.group(1), match.group(4), match.group(5)
        found[name] = {"model": model, **{key: value for key, value in PARAMETER.findall(rest)}}
    return found


def mismatches(drawn, sized):
    problems = [f"{name}: in sizing.json, not drawn" for name in sized if name not in drawn]
    problems += [f"{name}: drawn, not in sizing.json" for name in drawn if name not in sized]
    for name in sorted(set(drawn) & set(sized)):
        want, have = sized[name], drawn[name]
        if want["model"] != have["model"]:
            problems.append(f"{name}: model {have['model']}, sized {want['model']}")
        for key in ("W", "L", "mult", "m", "MF", "nf"):
            if key == "W" and want["model"].startswith("res_"):
                continue   # the width is in the resistor's model name
            if key in want and (key not in have or float(have[key]) != float(want[key])):
                problems.append(f"{name}: {key}={have.get(key)}, sized {want[key]}")
    return problems


@pytest.fixture(scope="module")
def sizing():
    return json.loads((DESIGN / "sizing.json").read_text())["devices"]


@pytest.mark.parametrize("block", BLOCKS)
def test_every_device_of_the_xschem_netlist_has_its_sized_values(block, sizing):
    path = NETLISTS / f"{block}.spice"
    assert path.is_file(), f"{path} is missing; run make"
    assert mismatches(devices(path.read_text(), block), sizing[block]) == []


def test_the_committed_schematics_are_those_draw_py_writes(tmp_path):
    result = subprocess.run(["python3", str(DESIGN / "xschem" / "draw.py"), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for block in BLOCKS:
        assert (tmp_path / f"{block}.sch").read_text() == (DESIGN / "xschem" / f"{block}.sch").read_text()


# THE COMPARISON ITSELF
SIZED = {"MA": {"model": "nfet_g5v0d10v5", "W": 25.0, "L": 10.0, "mult": 8},
         "Q2": {"model": "pnp_05v5_W3p40L3p40", "m": 48}}
NETLIST = """.subckt bgr VIN VSS
XMA D G S VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=25 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ sa=0 mult=8 m=8
XQ2 VSS E5 E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=48 mult=48
.ends
"""


def test_a_matching_netlist_passes():
    assert mismatches(devices(NETLIST, "bgr"), SIZED) == []


@pytest.mark.parametrize("old, new, named", [
    ("L=10 W=25", "L=10 W=25.005", "MA: W"),
    ("L=10 W=25", "L=10.005 W=25", "MA: L"),
    ("mult=8 m=8", "mult=7 m=7", "MA: mult"),
    ("m=48 mult=48", "m=47 mult=47", "Q2: m"),
    ("nfet_g5v0d10v5 L", "pfet_g5v0d10v5 L", "MA: model"),
    ("XQ2 VSS", "XQ9 VSS", "Q2: in sizing.json, not drawn"),
])
def test_a_changed_device_is_named(old, new, named):
    assert any(named in problem for problem in mismatches(devices(NETLIST.replace(old, new), "bgr"), SIZED))


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit error_amp"):
        devices(NETLIST, "error_amp")
