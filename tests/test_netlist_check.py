from medlane import netlist_check

GOOD = """** sch_path: top.sch
.subckt top G VSS D
XM1 D G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=10 nf=1 m=1
.ends
"""
MISSING = """** sch_path: bad.sch
.subckt bad G VSS D
*  M1 -  thing  IS MISSING !!!!
.ends
"""


def test_good_netlist_passes(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(GOOD)
    assert netlist_check.main([str(path)]) == 0


def test_missing_symbol_fails(tmp_path):
    assert netlist_check.problems(MISSING) == ["M1: symbol thing is missing", "no element lines"]
    path = tmp_path / "bad.spice"
    path.write_text(MISSING)
    assert netlist_check.main([str(path)]) == 1


def test_missing_file_and_no_argument_fail(tmp_path):
    assert netlist_check.main([str(tmp_path / "none.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    assert netlist_check.main([str(empty)]) == 1
    assert netlist_check.main([]) == 1
