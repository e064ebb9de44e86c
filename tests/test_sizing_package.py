import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "ldo_1v8"

sys.path.insert(0, str(ROOT))
from designs.ldo_1v8 import sizing  # noqa: E402


def run_sizing(folder, env=None):
    shutil.copyfile(DESIGN / "sizing_points.json", folder / "sizing_points.json")
    command = [sys.executable, "-m", "designs.ldo_1v8.sizing", "--output", str(folder),
               "--points", str(folder / "sizing_points.json")]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)


def without_pdk_root():
    return {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}


# COMMITTED OUTPUTS
@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    done = run_sizing(folder)
    assert done.returncode == 0, done.stderr
    return folder, done.stdout


def test_the_committed_report_has_its_header_and_nothing_else_added():
    lines = (DESIGN / "sizing.txt").read_text().split("\n", 1)
    assert lines[0] + "\n" == sizing.REPORT_HEADER
    assert lines[1].startswith("ldo_1v8 sizing from the kit's ngspice operating points")


def test_the_printed_report_is_the_committed_one_byte_for_byte(written):
    _, printed = written
    committed = (DESIGN / "sizing.txt").read_bytes()
    assert printed.encode() == committed[len(sizing.REPORT_HEADER.encode()):]


@pytest.mark.parametrize("name", ["sizing.json", "sizing.txt", "sizing_points.json"])
def test_each_written_file_is_the_committed_one_byte_for_byte(written, name):
    folder, _ = written
    assert (folder / name).read_bytes() == (DESIGN / name).read_bytes()


# KIT
def test_a_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sizing.SizingError, match="PDK_ROOT is not set"):
        sizing.pdk()
    with pytest.raises(sizing.SizingError, match="PDK_ROOT is not set"):
        sizing.vth_matching(sizing.NFET)
    with pytest.raises(sizing.SizingError, match="PDK_ROOT is not set"):
        sizing.models("tt")


def test_an_empty_pdk_root_is_refused(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(sizing.SizingError, match="PDK_ROOT is empty"):
        sizing.pdk()


def test_the_kit_is_found_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert sizing.pdk() == tmp_path / "sky130A" / "libs.tech" / "combined"


def test_the_command_fails_without_pdk_root_and_writes_nothing(tmp_path):
    done = run_sizing(tmp_path, env=without_pdk_root())
    assert done.returncode != 0
    assert "sizing: PDK_ROOT is not set" in done.stderr
    assert done.stdout == ""
    assert not (tmp_path / "sizing.json").exists() and not (tmp_path / "sizing.txt").exists()
    assert (tmp_path / "sizing_points.json").read_bytes() == (DESIGN / "sizing_points.json").read_bytes()
