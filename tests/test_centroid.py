import dataclasses
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from medlane import tech
from medlane.blocks import mirror, pnp_array, resistor_array
from medlane.checks import centroid, listed

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import centroid_layouts as cases  # noqa: E402
import resistor_layouts as rows  # noqa: E402
from centroid_layouts import Unit  # noqa: E402

PAIR = listed.Group("case", (("D1", "G"), ("D2", "G")))
SWAPPED = listed.Group("case", (("D2", "G"), ("D1", "G")))


def verdict(tmp_path, units, group=PAIR, **options):
    path = cases.write(tmp_path / "case.gds", units, **options)
    (found,) = centroid.check(path, [group])
    return found


def line(found):
    (text,) = found.lines()
    return text


# HAND-WORKED CASE
# Gate boxes in nm, as (x1, y1, x2, y2), and their areas in um2:
#   D1  A (0, 0, 1000, 2000) 2       B (6000, 0, 7000, 1000) 1
#   D2  C (3000, 0, 4000, 1000) 1    D (9000, 0, 10000, 2000) 2
# D1: x = (2 * 500 + 1 * 6500) / 3 = 2500, y = (2 * 1000 + 1 * 500) / 3 = 833.3, so 833 nm
# D2: x = (1 * 3500 + 2 * 9500) / 3 = 7500, y = (1 * 500 + 2 * 1000) / 3 = 833.3, so 833 nm
# Both sides hold 2 devices and 3 um2, so only x fails: 5000 nm apart.
HAND = [
    Unit(0, 0, "D1", w=2000, l=1000),
    Unit(6000, 0, "D1", w=1000, l=1000),
    Unit(3000, 0, "D2", w=1000, l=1000),
    Unit(9000, 0, "D2", w=2000, l=1000),
]


def test_hand_worked_centroids(tmp_path):
    found = verdict(tmp_path, HAND)
    assert [(side.net, side.devices, side.area, side.centroid) for side in found.sides] == [
        ("D1", 2, 6_000_000, (2500, 833)),
        ("D2", 2, 6_000_000, (7500, 833)),
    ]
    assert line(found) == "case D1/D2 FAIL: D1 at (2500, 833) nm, D2 at (7500, 833) nm, apart by 5000 nm in x (limit 5 nm)"


def test_cross_quad_passes_and_prints_both_centroids(tmp_path):
    # D1 gates centred on (250, 500) and (3250, 3500), D2 on (3250, 500) and (250, 3500)
    found = verdict(tmp_path, cases.quad())
    assert found.passed
    assert line(found) == "case D1/D2 pass: D1 at (1750, 2000) nm, D2 at (1750, 2000) nm, 2 and 2 devices"


def test_subcell_placement_moves_both_centroids(tmp_path):
    found = verdict(tmp_path, cases.quad(), offset=(1000, 2000))
    assert found.passed
    assert [side.centroid for side in found.sides] == [(2750, 4000), (2750, 4000)]


def test_pfet_quad(tmp_path):
    found = verdict(tmp_path, cases.quad(kind="pfet"))
    assert found.passed and [side.devices for side in found.sides] == [2, 2]


# LIMIT
# Moving one of two units by d moves its side's centroid by d / 2.
@pytest.mark.parametrize("group", [PAIR, SWAPPED], ids=["D1_first", "D2_first"])
@pytest.mark.parametrize("moved", [3, 1], ids=["D1_moved", "D2_moved"])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("step, passes", [(10, True), (20, False)], ids=["on_limit", "one_step_past"])
def test_limit_in_each_axis_and_order(tmp_path, group, moved, axis, step, passes):
    units = cases.quad()
    units[moved] = units[moved].moved(**{f"d{axis}": step})
    found = verdict(tmp_path, units, group)
    apart = [abs(found.sides[0].centroid[index] - found.sides[1].centroid[index]) for index in (0, 1)]
    assert apart == ([step // 2, 0] if axis == "x" else [0, step // 2])
    assert found.passed is passes
    if not passes:
        assert line(found).endswith(f"apart by 10 nm in {axis} (limit 5 nm)")


def test_both_axes_named(tmp_path):
    units = cases.quad()
    units[0] = units[0].moved(dx=-40, dy=30)
    assert line(verdict(tmp_path, units)).endswith("apart by 20 nm in x and 15 nm in y (limit 5 nm)")


# RATIO
def star(pitch=3000):
    """One D1 unit with four D2 units about it, all at one centroid."""
    return [Unit(pitch, pitch, "D1")] + [Unit(x, y, "D2") for x, y in
                                         ((0, pitch), (2 * pitch, pitch), (pitch, 0), (pitch, 2 * pitch))]


def test_ratio_one_to_four_passes(tmp_path):
    group = listed.Group("case", PAIR.sides, ratio=(1, 4))
    found = verdict(tmp_path, star(), group)
    assert found.passed
    assert [side.devices for side in found.sides] == [1, 4]


def test_ratio_one_to_four_fails_as_a_pair(tmp_path):
    lines = verdict(tmp_path, star()).lines()
    assert lines == [
        "case D1/D2 FAIL: D1 at (3250, 3500) nm, D2 at (3250, 3500) nm, 1 and 4 devices where the ratio is 1:1",
        "case D1/D2 FAIL: D1 at (3250, 3500) nm, D2 at (3250, 3500) nm, gate areas 0.5 and 2 um2 where the ratio is 1:1",
    ]


# UNEQUAL SIDES
@pytest.mark.parametrize("group, counts", [(PAIR, "3 and 2"), (SWAPPED, "2 and 3")], ids=["D1_first", "D2_first"])
def test_unequal_unit_counts(tmp_path, group, counts):
    units = cases.quad() + [Unit(6000, 0, "D1")]
    found = verdict(tmp_path, units, group)
    assert not found.passed
    assert any(text.endswith(f", {counts} devices where the ratio is 1:1") for text in found.lines())


@pytest.mark.parametrize("group, areas", [(PAIR, "2 and 1"), (SWAPPED, "1 and 2")], ids=["D1_first", "D2_first"])
def test_unequal_gate_area(tmp_path, group, areas):
    units = cases.quad()
    units[0] = Unit(-250, 0, "D1", l=1000)
    units[3] = Unit(2750, 3000, "D1", l=1000)
    found = verdict(tmp_path, units, group)
    assert [text.split(", ")[-1] for text in found.lines()] == [f"gate areas {areas} um2 where the ratio is 1:1"]


# MISSING AND GARBLED INPUTS
def test_missing_gds(tmp_path):
    (found,) = centroid.check(tmp_path / "pair_a1.gds", [PAIR])
    assert line(found) == f"case D1/D2 FAIL: {tmp_path / 'pair_a1.gds'} is missing"


@pytest.mark.parametrize("keep", [0.5, 0.02])
def test_truncated_gds(tmp_path, keep):
    path = cases.write(tmp_path / "case.gds", cases.quad())
    data = path.read_bytes()
    path.write_bytes(data[:int(len(data) * keep)])
    (found,) = centroid.check(path, [PAIR])
    assert not found.passed
    assert f"{path} cannot be read (Unexpected end-of-file" in line(found)


def test_garbled_gds(tmp_path):
    path = tmp_path / "case.gds"
    path.write_bytes(b"not a stream file\n" * 8)
    assert f"{path} cannot be read (Stream has unknown format" in line(centroid.check(path, [PAIR])[0])


def test_missing_net_label(tmp_path):
    found = verdict(tmp_path, cases.quad(), labels=["G", "S", "D1"])
    assert line(found) == "case D1/D2 FAIL: no net is labelled D2"


def test_missing_gate_label(tmp_path):
    group = listed.Group("case", (("D1", "G1"), ("D2", "G1")))
    assert line(verdict(tmp_path, cases.quad(), group)) == "case D1/D2 FAIL: no net is labelled G1"


def test_side_without_a_device(tmp_path):
    units = [unit if unit.drain == "D1" else Unit(unit.x, unit.y, "S") for unit in cases.quad()]
    found = verdict(tmp_path, units, nets=["D2"])
    assert line(found) == "case D1/D2 FAIL: D2 has no device with its gate on G"


def test_one_label_on_two_nets(tmp_path):
    layout = cases.draw(cases.quad(), name="case")
    number, _ = tech.LAYERS["met2"]
    layout.top_cell().shapes(layout.layer(number, tech.PIN_PURPOSE)).insert(db.Text("D2", db.Trans(0, 0)))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    assert line(centroid.check(path, [PAIR])[0]) == "case D1/D2 FAIL: D2 labels 2 separate nets"


def test_gate_with_diffusion_on_one_side(tmp_path):
    layout = cases.draw(cases.quad(), name="case")
    for layer, box in (("diff", (20000, 0, 21000, 1000)), ("poly", (20500, -150, 21150, 1150)),
                       ("nsdm", (19870, -130, 21130, 1130)), ("hvi", (19800, -200, 21200, 1200))):
        number, datatype = tech.LAYERS[layer]
        layout.top_cell().shapes(layout.layer(number, datatype)).insert(db.Box(*box))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    assert line(centroid.check(path, [PAIR])[0]) == (
        f"case D1/D2 FAIL: {path} does not extract "
        "(Expected two polygons on diff interacting with one gate shape (found 1) - gate shape ignored)")


# GEOMETRY
def test_moments_of_an_l_shape_and_a_holed_square():
    # L: 30 x 10 at (15, 5) and 10 x 20 at (5, 20), so 500 at (11, 11)
    shape = db.Polygon([db.Point(*point) for point in ((0, 0), (30, 0), (30, 10), (10, 10), (10, 30), (0, 30))])
    assert centroid.moments(shape) == [1000, 6 * 500 * 11, 6 * 500 * 11]
    # 40 x 40 at (20, 20) less 10 x 10 at (15, 15): 1500, moment 32000 - 1500 = 30500
    square = db.Polygon(db.Box(0, 0, 40, 40))
    square.insert_hole(db.Box(10, 10, 20, 20))
    assert centroid.moments(square) == [3000, 6 * 30500, 6 * 30500]


# DRAWN MIRRORS
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_drawn_mirror_keeps_every_finger(tmp_path, kind):
    cell = mirror(kind, 1, 0.5, 2, 2, name="mirror")
    cell.write(tmp_path)
    group = listed.Group("mirror", listed.MIRROR, ratio=(1, 2))
    (found,) = centroid.check(tmp_path / "gds" / "mirror.gds", [group])
    assert found.passed, found.lines()
    assert [side.devices for side in found.sides] == [2, 4]
    assert found.sides[0].area == 2 * 2 * 1000 * 500


# DRAWN PNP ARRAYS
@pytest.mark.parametrize("bases, sides", [("shared", listed.LEVEL_LOWER), ("split", listed.LEVEL_UPPER)])
def test_drawn_pnp_array_keeps_every_emitter(tmp_path, bases, sides):
    pnp_array(8, name="level", bases=bases).write(tmp_path)
    group = listed.Group("level", sides, ratio=(1, 8), kind="pnp")
    (found,) = centroid.check(tmp_path / "gds" / "level.gds", [group])
    assert found.passed, found.lines()
    assert [side.devices for side in found.sides] == [1, 8]
    assert found.sides[0].area == 2 * 3400 * 3400


# COMMAND LINE
def command(*words):
    return subprocess.run([sys.executable, "-m", "medlane.checks.centroid", *map(str, words)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_line_fails_on_a_moved_unit(tmp_path):
    units = cases.quad()
    units[3] = units[3].moved(dx=20)
    path = cases.write(tmp_path / "moved.gds", units)
    done = command("--gds", path, "--side", "D1", "G", "--side", "D2", "G")
    assert done.returncode == 1
    assert done.stdout.splitlines() == [
        "moved D1/D2 FAIL: D1 at (1760, 2000) nm, D2 at (1750, 2000) nm, apart by 10 nm in x (limit 5 nm)",
        "centroid check FAIL: 1 of 1 group",
    ]


def test_command_line_passes_a_good_pair(tmp_path):
    path = cases.write(tmp_path / "quad.gds", cases.quad())
    done = command("--gds", path, "--side", "D1", "G", "--side", "D2", "G")
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1] == "centroid check pass: 1 group"


def test_command_line_fails_on_every_missing_listed_cell(tmp_path):
    done = command("--folder", tmp_path)
    assert done.returncode == 1
    cells = list(dict.fromkeys(group.cell for group in listed.LISTED))
    assert done.stdout.splitlines() == [
        *(f"{group.name} FAIL: {tmp_path / group.cell}.gds is missing" for group in listed.LISTED),
        f"centroid check FAIL: {len(cells)} of {len(cells)} groups",
    ]


def test_command_line_rejects_an_unlisted_cell(tmp_path):
    done = command("--folder", tmp_path, "nokit_pair")
    assert done.returncode == 2
    assert "not listed in medlane.checks.listed: nokit_pair" in done.stderr


def test_listing_names_pairs_mirrors_and_pnp_levels():
    assert {group.cell: (group.ratio, group.kind) for group in listed.LISTED} == {
        "pair_a1": ((1, 1), "mos"), "pair_ea": ((1, 1), "mos"), "pair_ea_load": ((1, 1), "mos"),
        "mirror_n": ((1, 4), "mos"), "mirror_p": ((1, 4), "mos"),
        "pnp_level_upper": ((1, 48), "pnp"), "pnp_level_lower": ((1, 48), "pnp"),
        "res_r1r2": ((8, 19), "res"),
    }
    sides = {group.cell: group.sides for group in listed.LISTED}
    assert sides["pnp_level_upper"] == (("E1", "B1"), ("EM", "BM"))
    assert sides["pnp_level_lower"] == (("E1", "B"), ("EM", "B"))
    assert sides["res_r1r2"] == (("TOPB", "E2"), ("VREF", "E3"))


# PNP ARRAYS
# Each test unit has a 1 x 1 um emitter in its own n-well; the 3 x 3 ring has its unit's emitter centred on
# (5500, 5500) nm and eight group emitters about it.
LEVEL = listed.Group("case", (("E1", "B"), ("EM", "B")), ratio=(1, 8), kind="pnp")
LEVEL_SWAPPED = listed.Group("case", (("EM", "B"), ("E1", "B")), ratio=(8, 1), kind="pnp")


def test_pnp_ring_passes(tmp_path):
    found = verdict(tmp_path, cases.ring(), LEVEL)
    assert found.passed
    assert [(side.net, side.devices, side.area, side.centroid) for side in found.sides] == [
        ("E1", 1, 2_000_000, (5500, 5500)),
        ("EM", 8, 16_000_000, (5500, 5500)),
    ]
    assert line(found) == "case E1/EM pass: E1 at (5500, 5500) nm, EM at (5500, 5500) nm, 1 and 8 devices"


def test_pnp_dummies_are_left_out(tmp_path):
    # emitter and base tied to the collector, as the arrays' dummies are
    dummies = [cases.Pnp(x, 16000, "C", base="C") for x in (0, 5000, 10000)]
    found = verdict(tmp_path, cases.ring() + dummies, LEVEL)
    assert found.passed and [side.devices for side in found.sides] == [1, 8]


# Emitters in um2 and centres in nm:
#   E1  (0, 0, 1000, 1000) 1 at (500, 500)
#   EM  (6000, 0, 8000, 1000) 2 at (7000, 500) and (12000, 0, 13000, 1000) 1 at (12500, 500)
# EM: x = (2 * 7000 + 12500) / 3 = 8833.3, so 8833 nm; 1 and 2 devices for 1 and 3 um2.
def test_pnp_hand_worked_centroids(tmp_path):
    units = [cases.Pnp(0, 0, "E1"), cases.Pnp(6000, 0, "EM", width=2000), cases.Pnp(12000, 0, "EM")]
    group = listed.Group("case", LEVEL.sides, ratio=(1, 3), kind="pnp")
    found = verdict(tmp_path, units, group)
    assert [(side.devices, side.area, side.centroid) for side in found.sides] == [
        (1, 2_000_000, (500, 500)), (2, 6_000_000, (8833, 500)),
    ]
    assert found.lines() == [
        "case E1/EM FAIL: E1 at (500, 500) nm, EM at (8833, 500) nm, 1 and 2 devices where the ratio is 1:3",
        "case E1/EM FAIL: E1 at (500, 500) nm, EM at (8833, 500) nm, apart by 8333 nm in x (limit 5 nm)",
    ]


# Moving the unit by d moves its centroid by d; moving one of the eight group units by d moves theirs by d / 8.
@pytest.mark.parametrize("group", [LEVEL, LEVEL_SWAPPED], ids=["E1_first", "EM_first"])
@pytest.mark.parametrize("moved, scale", [(0, 1), (1, 8), (8, 8)], ids=["unit", "group_corner", "group_top"])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("steps, passes", [(1, True), (2, False)], ids=["on_limit", "one_step_past"])
def test_pnp_limit_in_each_axis_and_order(tmp_path, group, moved, scale, axis, steps, passes):
    units = cases.ring()
    units[moved] = units[moved].moved(**{f"d{axis}": 5 * steps * scale})
    found = verdict(tmp_path, units, group)
    apart = [abs(found.sides[0].centroid[index] - found.sides[1].centroid[index]) for index in (0, 1)]
    assert apart == ([5 * steps, 0] if axis == "x" else [0, 5 * steps])
    assert found.passed is passes
    if not passes:
        assert line(found).endswith(f"apart by 10 nm in {axis} (limit 5 nm)")


@pytest.mark.parametrize("group, counts, ratio", [(LEVEL, "1 and 7", "1:8"), (LEVEL_SWAPPED, "7 and 1", "8:1")],
                         ids=["E1_first", "EM_first"])
def test_pnp_unequal_counts(tmp_path, group, counts, ratio):
    units = [unit for index, unit in enumerate(cases.ring()) if index != 4]
    found = verdict(tmp_path, units, group)
    assert not found.passed
    assert any(text.endswith(f", {counts} devices where the ratio is {ratio}") for text in found.lines())


@pytest.mark.parametrize("group, areas, ratio", [(LEVEL, "1.2 and 8", "1:8"), (LEVEL_SWAPPED, "8 and 1.2", "8:1")],
                         ids=["E1_first", "EM_first"])
def test_pnp_unequal_emitter_areas(tmp_path, group, areas, ratio):
    units = cases.ring()
    units[0] = cases.Pnp(4900, 5000, "E1", width=1200)
    found = verdict(tmp_path, units, group)
    assert [text.split(", ")[-1] for text in found.lines()] == [f"emitter areas {areas} um2 where the ratio is {ratio}"]


def test_pnp_side_without_a_device(tmp_path):
    units = [unit if unit.emitter == "E1" else dataclasses.replace(unit, emitter="C") for unit in cases.ring()]
    found = verdict(tmp_path, units, LEVEL, nets=["EM"])
    assert line(found) == "case E1/EM FAIL: EM has no device with its base on B"


def test_pnp_missing_base_label(tmp_path):
    group = listed.Group("case", (("E1", "B1"), ("EM", "BM")), ratio=(1, 8), kind="pnp")
    assert line(verdict(tmp_path, cases.ring(), group)) == "case E1/EM FAIL: no net is labelled B1"


def test_pnp_group_does_not_take_mos_devices(tmp_path):
    found = verdict(tmp_path, cases.quad(), listed.Group("case", (("D1", "G"), ("D2", "G")), kind="pnp"))
    assert line(found) == "case D1/D2 FAIL: D1 has no device with its base on G"


def test_mos_group_does_not_take_pnp_devices(tmp_path):
    found = verdict(tmp_path, cases.ring(), listed.Group("case", LEVEL.sides, ratio=(1, 8)))
    assert line(found) == "case E1/EM FAIL: E1 has no device with its gate on B"


def test_pnp_command_line(tmp_path):
    path = cases.write(tmp_path / "ring.gds", cases.ring())
    done = command("--gds", path, "--kind", "pnp", "--side", "E1", "B", "--side", "EM", "B", "--ratio", 1, 8)
    assert done.returncode == 0
    assert done.stdout.splitlines() == [
        "ring E1/EM pass: E1 at (5500, 5500) nm, EM at (5500, 5500) nm, 1 and 8 devices",
        "centroid check pass: 1 group",
    ]
    moved = cases.ring()
    moved[0] = moved[0].moved(dy=-10)
    path = cases.write(tmp_path / "moved.gds", moved)
    done = command("--gds", path, "--kind", "pnp", "--side", "E1", "B", "--side", "EM", "B", "--ratio", 1, 8)
    assert done.returncode == 1
    assert done.stdout.splitlines()[0].endswith("apart by 10 nm in y (limit 5 nm)")


# RESISTOR STRINGS
# Segments 1 x 4 um at a pitch of 3 um, bodies from y = 0: string A in slots 1 and 4, string B in 0, 2, 3 and 5.
#   A  x = (3500 + 12500) / 2 = 8000
#   B  x = (500 + 6500 + 9500 + 15500) / 4 = 8000, both at y = 2000, with 8 and 16 um2 of body
STRINGS = listed.Group("case", (("PA", "QA"), ("PB", "QB")), ratio=(2, 4), kind="res")
STRINGS_SWAPPED = listed.Group("case", (("PB", "QB"), ("PA", "QA")), ratio=(4, 2), kind="res")


def string_verdict(tmp_path, segments, group=STRINGS, **options):
    path = rows.write(tmp_path / "case.gds", segments, **options)
    (found,) = centroid.check(path, [group])
    return found


def test_resistor_strings_pass_with_hand_worked_centroids(tmp_path):
    found = string_verdict(tmp_path, rows.row("BABBAB"))
    assert [(side.net, side.control, side.devices, side.area, side.centroid) for side in found.sides] == [
        ("PA", "QA", 2, 16_000_000, (8000, 2000)),
        ("PB", "QB", 4, 32_000_000, (8000, 2000)),
    ]
    assert line(found) == "case PA/PB pass: PA at (8000, 2000) nm, PB at (8000, 2000) nm, 2 and 4 devices"


def test_resistor_dummies_are_left_out(tmp_path):
    found = string_verdict(tmp_path, rows.row("-BABBAB-"))
    assert found.passed and [side.devices for side in found.sides] == [2, 4]


def test_resistor_hand_worked_miss(tmp_path):
    # A in slots 1 and 2 at x = 5000, B in 0, 3, 4 and 5 at x = (500 + 9500 + 12500 + 15500) / 4 = 9500
    found = string_verdict(tmp_path, rows.row("BAABBB"))
    assert line(found) == "case PA/PB FAIL: PA at (5000, 2000) nm, PB at (9500, 2000) nm, apart by 4500 nm in x (limit 5 nm)"


# Moving one of A's two segments by d moves A's centroid by d / 2, one of B's four moves B's by d / 4.
@pytest.mark.parametrize("group", [STRINGS, STRINGS_SWAPPED], ids=["A_first", "B_first"])
@pytest.mark.parametrize("moved, scale", [(1, 2), (5, 4)], ids=["A_moved", "B_moved"])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("steps, passes", [(1, True), (2, False)], ids=["on_limit", "one_step_past"])
def test_resistor_limit_in_each_axis_and_order(tmp_path, group, moved, scale, axis, steps, passes):
    segments = rows.row("BABBAB")
    segments[moved] = segments[moved].moved(**{f"d{axis}": 5 * steps * scale})
    found = string_verdict(tmp_path, segments, group)
    apart = [abs(found.sides[0].centroid[index] - found.sides[1].centroid[index]) for index in (0, 1)]
    assert apart == ([5 * steps, 0] if axis == "x" else [0, 5 * steps])
    assert found.passed is passes
    if not passes:
        assert line(found).endswith(f"apart by 10 nm in {axis} (limit 5 nm)")


@pytest.mark.parametrize("group, counts, ratio", [(STRINGS, "2 and 3", "2:4"), (STRINGS_SWAPPED, "3 and 2", "4:2")],
                         ids=["A_first", "B_first"])
def test_resistor_unequal_counts(tmp_path, group, counts, ratio):
    found = string_verdict(tmp_path, rows.row("BABAB"), group)
    assert not found.passed
    assert any(text.endswith(f", {counts} devices where the ratio is {ratio}") for text in found.lines())


@pytest.mark.parametrize("group, areas, ratio", [(STRINGS, "10 and 16", "2:4"), (STRINGS_SWAPPED, "16 and 10", "4:2")],
                         ids=["A_first", "B_first"])
def test_resistor_unequal_body_areas(tmp_path, group, areas, ratio):
    segments = rows.row("BABBAB")
    segments[1] = dataclasses.replace(segments[1], l=6000)
    found = string_verdict(tmp_path, segments, group)
    assert f"body areas {areas} um2 where the ratio is {ratio}" in [text.split(", ")[-1] for text in found.lines()]


def test_resistor_missing_end_label(tmp_path):
    found = string_verdict(tmp_path, rows.row("BABBAB"), labels=["PA", "QA", "PB"])
    assert line(found) == "case PA/PB FAIL: no net is labelled QB"


def test_resistor_string_that_stops_short(tmp_path):
    segments = rows.row("BABBAB")
    segments[4] = dataclasses.replace(segments[4], top="X")
    assert line(string_verdict(tmp_path, segments)).startswith("case PA/PB FAIL: PA to QA: no segment at the net after")


def test_resistor_string_that_branches(tmp_path):
    segments = rows.row("BABBAB") + [rows.Segment(18000, "A1", "X")]
    text = line(string_verdict(tmp_path, segments))
    assert text.startswith("case PA/PB FAIL: PA to QA: 2 segments at the net after") and text.endswith(" lead to 2 nets")


# The same row again 18 um to the right, on the same nets, puts two segments in parallel at every step:
#   A  x = (3500 + 12500 + 21500 + 30500) / 4 = 17000
#   B  x = (500 + 6500 + 9500 + 15500 + 18500 + 24500 + 27500 + 33500) / 8 = 17000
def doubled(pattern="BABBAB"):
    return rows.row(pattern) + [segment.moved(dx=18000) for segment in rows.row(pattern)]


def test_resistor_strings_in_parallel_pass_with_hand_worked_centroids(tmp_path):
    found = string_verdict(tmp_path, doubled())
    assert [(side.net, side.devices, side.area, side.centroid) for side in found.sides] == [
        ("PA", 4, 32_000_000, (17000, 2000)),
        ("PB", 8, 64_000_000, (17000, 2000)),
    ]
    assert found.passed


@pytest.mark.parametrize("copied, later, first", [(1, 1, 2), (4, 2, 1)], ids=["first_step_paired", "second_step_paired"])
def test_resistor_steps_with_unequal_parallel_counts(tmp_path, copied, later, first):
    segments = rows.row("BABBAB")
    segments.append(segments[copied].moved(dx=18000))
    assert line(string_verdict(tmp_path, segments)).startswith(
        f"case PA/PB FAIL: PA to QA: {later} in parallel at the net after ")
    assert line(string_verdict(tmp_path, segments)).endswith(f", where the first step has {first}")


@pytest.mark.parametrize("group, text", [
    (STRINGS, "PB to QB: 1 in parallel at its first end, where the first step has 2"),
    (STRINGS_SWAPPED, "PA to QA: 2 in parallel at its first end, where the first step has 1"),
], ids=["A_first", "B_first"])
def test_resistor_strings_with_unequal_parallel_counts(tmp_path, group, text):
    segments = rows.row("BABBAB") + [segment.moved(dx=18000) for segment in rows.row("BABBAB")
                                     if "A" in segment.bottom + segment.top]
    assert line(string_verdict(tmp_path, segments, group)) == f"case {group.sides[0][0]}/{group.sides[1][0]} FAIL: {text}"


def test_drawn_resistor_array_keeps_every_segment(tmp_path):
    cell = resistor_array(1.41, 2.0, (("A", 2, "PA", "QA"), ("B", 4, "PB", "QB")), name="strings")
    cell.write(tmp_path)
    (found,) = centroid.check(tmp_path / "gds" / "strings.gds", [STRINGS])
    assert found.passed, found.lines()
    assert [side.devices for side in found.sides] == [2, 4]
    assert found.sides[0].area == 2 * 2 * 1410 * 2000


def test_drawn_paired_resistor_array_keeps_every_device(tmp_path):
    cell = resistor_array(1.41, 2.0, (("A", 2, "PA", "QA"), ("B", 4, "PB", "QB")), name="paired", parallel=2)
    cell.write(tmp_path)
    (found,) = centroid.check(tmp_path / "gds" / "paired.gds", [STRINGS])
    assert found.passed, found.lines()
    assert [side.devices for side in found.sides] == [4, 8]
    assert found.sides[0].area == 2 * 4 * 1410 * 2000


def test_resistor_command_line(tmp_path):
    path = rows.write(tmp_path / "strings.gds", rows.row("BABBAB"))
    done = command("--gds", path, "--kind", "res", "--side", "PA", "QA", "--side", "PB", "QB", "--ratio", 2, 4)
    assert done.returncode == 0
    assert done.stdout.splitlines() == [
        "strings PA/PB pass: PA at (8000, 2000) nm, PB at (8000, 2000) nm, 2 and 4 devices",
        "centroid check pass: 1 group",
    ]
    path = rows.write(tmp_path / "moved.gds", rows.row("AABBBB"))
    done = command("--gds", path, "--kind", "res", "--side", "PA", "QA", "--side", "PB", "QB", "--ratio", 2, 4)
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == "centroid check FAIL: 1 of 1 group"
