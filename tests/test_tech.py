import pytest

from medlane import devices, tech


def test_unknown_kit_names_the_kit():
    with pytest.raises(ValueError, match=r"^kit: 'nokit'"):
        tech.load("nokit")


def test_generators_pass_the_kit_on():
    with pytest.raises(ValueError, match=r"^kit: "):
        devices.mos("nfet", 2, 0.5, 2, kit="nokit")


def test_sky130_loads():
    kit = tech.load("sky130")
    assert kit.kit == "sky130"
    assert kit.grid == 5
    assert kit.rule("difftap.2") == 420
    assert kit.rule("hvpoly.13") == 500
    assert kit.devices == {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
    assert tech.load() == kit


def test_rules_are_on_the_grid():
    kit = tech.load("sky130")
    lengths = {name: value for name, value in kit.rules.items() if name not in ("li.6", "m1.6", "m2.6", "m3.6")}
    assert [name for name, value in lengths.items() if value % kit.grid] == []


def test_each_load_is_its_own_copy():
    first = tech.load("sky130")
    first.rules["difftap.2"] = 1
    assert tech.load("sky130").rule("difftap.2") == 420
