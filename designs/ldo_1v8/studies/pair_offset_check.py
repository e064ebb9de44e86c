import argparse
import json
import math
import pathlib
import re
import statistics
import sys

HERE = pathlib.Path(__file__).resolve().parent
PAIRS = {"a1": "pair_a1", "ea": "pair_ea", "ea_load": "pair_ea_load"}
SAMPLES = 40
# The sigma of 40 samples has a relative standard error of 1/sqrt(78) = 11 %, so a right estimate lands well
# inside this band and one off by a factor of 2 lands outside it.
BAND = (0.7, 1.4)
FIGURE = re.compile(r"^(offset_(?:a1|ea|ea_load)_mv|biased_(?:a1|ea|ea_load))\s*=\s*(\S+)\s*$", re.M)


def number(run, found, name):
    if name not in found:
        raise SystemExit(f"{run}: no {name}")
    try:
        value = float(found[name])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SystemExit(f"{run}: garbled {name} = {found[name]}")
    return value


def samples(folder):
    runs = sorted((folder / "spec" / "pair_offset").glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(runs) != SAMPLES:
        raise SystemExit(f"{folder}: {len(runs)} sample runs, not {SAMPLES}")
    values = {pair: [] for pair in PAIRS}
    for run in runs:
        found = dict(FIGURE.findall((run / "run.log").read_text()))
        for pair in PAIRS:
            biased, offset = (number(run, found, name) for name in (f"biased_{pair}", f"offset_{pair}_mv"))
            if biased != 1:
                raise SystemExit(f"{run}: {PAIRS[pair]} is not proved biased")
            values[pair].append(offset)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the pair offsets of a pair_offset run with the Pelgrom sigma.")
    parser.add_argument("run", type=pathlib.Path, help="--out folder of a signoff sim of pair_offset at 40 samples")
    args = parser.parse_args(argv)
    figures = json.loads((HERE.parent / "sizing.json").read_text())["figures"]
    values = samples(args.run)
    lines = [f"{'pair':<13} {'mean mV':>8} {'sigma mV':>9} {'Pelgrom mV':>11} {'ratio':>6} "
             f"{'mean-3s':>8} {'mean+3s':>8} {'limit':>7}"]
    failed = []
    for pair, cell in PAIRS.items():
        mean, sigma = statistics.mean(values[pair]), statistics.stdev(values[pair])
        estimate = figures[f"offset_sigma_{pair}_mv"]
        ratio = sigma / estimate
        if not BAND[0] <= ratio <= BAND[1]:
            failed.append(cell)
        lines.append(f"{cell:<13} {mean:8.4f} {sigma:9.4f} {estimate:11.4f} {ratio:6.3f} "
                     f"{mean - 3 * sigma:8.4f} {mean + 3 * sigma:8.4f} {figures[f'offset_limit_{pair}_mv']:7.3f}")
    lines.append(f"ratio band {BAND[0]} to {BAND[1]}: " + (f"outside for {', '.join(failed)}" if failed else "all inside"))
    sys.stdout.write("\n".join(lines) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
