import json
import pathlib
import re
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "designs" / "ldo_1v8" / "xschem"))
import draw  # noqa: E402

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
    assert mismatches(devices(path.read_text(), block), draw.drawn(sizing[block])) == []


# SIZE WRITER
XSCHEM = DESIGN / "xschem"
SIZE_VALUE = re.compile(r"(?<=[\s{])(model|W|L|nf|mult|m|MF)=[^\s}]*")


def skeleton(text):
    """A sheet with the size values of its kit devices blanked."""
    return "\n".join(SIZE_VALUE.sub(r"\1=*", line) if line.startswith("C {sky130_fd_pr/") else line
                     for line in text.splitlines())


def run_draw(folder, sizing=None):
    command = ["python3", str(XSCHEM / "draw.py"), str(folder)] + (["--sizing", str(sizing)] if sizing else [])
    return subprocess.run(command, capture_output=True, text=True)


@pytest.fixture
def copies(tmp_path):
    for block in BLOCKS:
        (tmp_path / f"{block}.sch").write_text((XSCHEM / f"{block}.sch").read_text())
    (tmp_path / "sizing.json").write_text((DESIGN / "sizing.json").read_text())
    return tmp_path


def test_the_committed_sheets_carry_the_sizes_of_sizing_json(copies):
    result = run_draw(copies)
    assert result.returncode == 0, result.stderr
    for block in BLOCKS:
        assert (copies / f"{block}.sch").read_text() == (XSCHEM / f"{block}.sch").read_text(), f"run draw.py ({block})"


def test_draw_py_changes_only_the_sizes(copies):
    sizing = json.loads((copies / "sizing.json").read_text())
    sizing["devices"]["bgr"]["MPQ1"]["W"] += 1
    sizing["devices"]["bgr"]["R1A"]["L"] += 1
    sizing["devices"]["error_amp"]["CC"]["MF"] += 1
    (copies / "sizing.json").write_text(json.dumps(sizing))
    result = run_draw(copies, copies / "sizing.json")
    assert result.returncode == 0, result.stderr

    changed = {}
    for block in BLOCKS:
        before = (XSCHEM / f"{block}.sch").read_text()
        after = (copies / f"{block}.sch").read_text()
        assert skeleton(after) == skeleton(before), block
        for old, new in zip(before.splitlines(), after.splitlines()):
            if old != new:
                words = {word for word in old.split() if word not in new.split()}
                changed[re.search(r"name=(\S+)", new).group(1)] = {word.split("=")[0] for word in words}
    assert changed == {"MPQ1": {"W"}, "R1A_1": {"L"}, "R1A_2": {"L"}, "CC": {"MF"}}


def test_a_resistor_of_more_parallel_devices_must_be_placed_again(copies):
    sizing = json.loads((copies / "sizing.json").read_text())
    sizing["devices"]["bgr"]["R1A"]["mult"] += 1
    (copies / "sizing.json").write_text(json.dumps(sizing))
    before = (copies / "bgr.sch").read_text()
    result = run_draw(copies, copies / "sizing.json")
    assert result.returncode != 0 and "R1A_3" in result.stderr
    assert (copies / "bgr.sch").read_text() == before


def test_parallel_resistors_are_drawn_between_the_same_nets(sizing):
    drawn = devices((NETLISTS / "bgr.spice").read_text(), "bgr")
    lines = {line.split()[0]: line.split()[1:3] for line in (NETLISTS / "bgr.spice").read_text().splitlines()
             if line.startswith("XR")}
    for name, size in sizing["bgr"].items():
        if size["model"].startswith("res_") and size.get("mult", 1) > 1:
            twins = [f"{name}_{index}" for index in range(1, size["mult"] + 1)]
            assert all(drawn[twin]["mult"] == "1" for twin in twins), name
            assert len({tuple(sorted(lines[f"X{twin}"])) for twin in twins}) == 1, name


def test_the_skeleton_sees_a_moved_device_or_wire():
    text = (XSCHEM / "bgr.sch").read_text()
    wire = next(line for line in text.splitlines() if line.startswith("N "))
    device = next(line for line in text.splitlines() if line.startswith("C {sky130_fd_pr/"))
    assert skeleton(text.replace(wire, wire.replace("N ", "N 1", 1))) != skeleton(text)
    moved = device.split()
    moved[2] = str(int(moved[2]) + 10)
    assert skeleton(text.replace(device, " ".join(moved))) != skeleton(text)


@pytest.mark.parametrize("change, message", [
    (lambda devices: devices["bgr"].pop("MPQ1"), "bgr MPQ1: not in sizing.json"),
    (lambda devices: devices["bgr"].update(MXX=devices["bgr"]["MPQ1"]), "not in the sheet: MXX"),
    (lambda devices: devices["bgr"]["R1A"].update(model="res_xhigh_po_1p41"), "does not fit symbol"),
    (lambda devices: devices["bgr"]["Q1"].pop("m"), "bgr Q1: no m in sizing.json"),
    (lambda devices: devices["bgr"]["Q1"].update(model="npn_05v5_W1p00L1p00"), "npn_05v5_W1p00L1p00: no symbol"),
])
def test_draw_py_fails_on_a_sizing_that_does_not_fit(copies, change, message):
    sizing = json.loads((copies / "sizing.json").read_text())
    change(sizing["devices"])
    (copies / "sizing.json").write_text(json.dumps(sizing))
    result = run_draw(copies, copies / "sizing.json")
    assert result.returncode != 0 and message in result.stderr
    for block in BLOCKS:
        assert (copies / f"{block}.sch").read_text() == (XSCHEM / f"{block}.sch").read_text()


def test_draw_py_fails_on_a_garbled_sizing(copies):
    (copies / "sizing.json").write_text('{"devices": {"bgr": ')
    assert run_draw(copies, copies / "sizing.json").returncode != 0


@pytest.mark.parametrize("block", BLOCKS)
def test_the_operating_point_note_follows_sizing_json(block, sizing_file):
    sys.path.insert(0, str(XSCHEM))
    try:
        import place
    finally:
        sys.path.remove(str(XSCHEM))
    note = place.notes(sizing_file)[block]
    assert f"T {{{note}}} " in (XSCHEM / f"{block}.sch").read_text(), "run place.py for the note"


@pytest.fixture(scope="module")
def sizing_file():
    return json.loads((DESIGN / "sizing.json").read_text())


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
