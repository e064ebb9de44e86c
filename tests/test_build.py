import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from medlane import build

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def cells():
    return build.library()


def test_signoff_lists_every_built_cell(cells):
    config = tomllib.loads((ROOT / "signoff" / "medlane.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(cell.name for cell in cells)


def test_names_are_unique(cells):
    names = [cell.name for cell in cells]
    assert len(names) == len(set(names))


def test_every_pin_is_labelled_in_the_top_cell(cells):
    for cell in cells:
        labels = set()
        for layer in cell.layout.layer_indexes():
            for shape in cell.cell.shapes(layer).each(db.Shapes.STexts):
                labels.add(shape.text.string)
        assert set(cell.pins) <= labels, cell.name


def test_written_files(tmp_path, cells):
    cell = cells[0]
    cell.write(tmp_path)
    assert (tmp_path / "gds" / f"{cell.name}.gds").stat().st_size > 0
    text = (tmp_path / "spice" / f"{cell.name}.spice").read_text()
    assert f".subckt {cell.name} {' '.join(cell.pins)}" in text
