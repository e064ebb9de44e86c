import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "reg.spice"
TILE = ROOT / "build" / "xschem" / "ldo_1v8.spice"
SAMPLES = ROOT / "tests" / "cases" / "reg_wrong_roots.txt"
KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"


def samples():
    rows = []
    for line in SAMPLES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            temp, seed, seen = line.split(None, 2)
            rows.append((int(temp), int(seed), seen.strip()))
    return rows


def sample_deck(text, temp, seed, vdd=2.5):
    """The reg deck as one mismatch sample of vout_mc: the kit's tt_mm section, the seed and the tile's schematic."""
    body, depth = [], 0
    for line in text.splitlines()[1:]:
        first = line.split()[0].lower() if line.split() else ""
        depth += (first == ".subckt") - (first == ".ends")
        if depth == 0 and first not in (".ends", ".end", ".lib"):
            body.append(line)
    head = [f".lib {KIT} tt_mm", f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}", f".include {TILE}"]
    return "\n".join([f"* reg, mismatch sample {seed} at {temp} C", *head, *body, f".param vdd={vdd}", ".end"]) + "\n"


@pytest.fixture(scope="module")
def deck():
    for target in ("build/benches/reg.spice", "build/xschem/ldo_1v8.spice"):
        subprocess.run(["make", "-s", target], cwd=ROOT, check=True, capture_output=True, text=True)
    return DECK.read_text()


def test_seed_list_reads():
    rows = samples()
    assert len(rows) == 6 and all(temp in (-40, 27, 125) for temp, _, _ in rows)


# The VREF wrong root at 27 C and two of the -40 C failures, one void and one at a wrong root.
@pytest.mark.parametrize("temp, seed", [(27, 5), (-40, 1), (-40, 11)])
def test_sample_that_went_wrong_regulates(deck, tmp_path, temp, seed):
    assert (temp, seed) in [(row[0], row[1]) for row in samples()]
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "reg.sp").write_text(sample_deck(deck, temp, seed))
    done = subprocess.run(["ngspice", "-b", "reg.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    log = done.stdout + done.stderr
    (tmp_path / "reg.log").write_text(log)
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*error\b|out of range", log), log[-2000:]
    assert re.search(r"^regulating = (\S+)", log, re.M)[1] == "1.0000000000e+00"
    vout = float(re.search(r"^\S*vout = (\S+)", log, re.M)[1])
    assert 1.728 <= vout <= 1.872
