import argparse
import math
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[2]
CONFIG = ROOT / "signoff" / "medlane.toml"
STANDIN = "tests/cases/pnp_kit_standin.spice"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
RATIO = 48
HAND_POINT = "tt_temp_27"
# The kit's unit gives 1.015 to 1.019 of the ideal figure, so a right bench lands well inside this band and one
# off by a factor of 2 in VT or in ln M lands outside it.
BAND = (0.9, 1.1)
MARGIN = 0.05
NAMES = ("bench_temp", "veb_upper_1", "veb_upper_m", "veb_lower_1", "veb_lower_m", "biased_upper", "biased_lower",
         "dveb_ratio_upper", "dveb_ratio_lower")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
POINT = re.compile(r"^(tt|ss|ff)_temp_(-?\d+)$")


def standin_config(folder):
    """The PNP rows of medlane.toml on the kit stand-in, with no layout."""
    text = CONFIG.read_text()
    if "# PNP LEVELS" not in text:
        raise SystemExit(f"{CONFIG}: no PNP LEVELS section")
    rows = text[text.index("# PNP LEVELS"):]
    head = ['include = "signoff/medlane.limits.toml"', 'name = "pnp_check"', "", "[library]",
            'cells = ["pnp_level_upper", "pnp_level_lower"]', 'layout = ""', f'schematic = "{STANDIN}"', ""]
    path = folder / "pnp_check.toml"
    path.write_text("\n".join(head) + "\n" + rows)
    return path


def simulate(folder):
    folder.mkdir(parents=True, exist_ok=True)
    config = standin_config(folder)
    command = ["signoff", "sim", str(config), "pnp", "--schematic", "-j", "2", "--out", str(folder / "sim")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "sim.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"{' '.join(command)} exited {done.returncode}; see {folder / 'sim.out'}")
    return folder / "sim"


def figures(run):
    log = run / "run.log"
    if not log.is_file():
        raise SystemExit(f"{run}: no run.log")
    found = dict(FIGURE.findall(log.read_text()))
    values = {}
    for name in NAMES:
        if name not in found:
            raise SystemExit(f"{run}: no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]):
            raise SystemExit(f"{run}: garbled {name} = {found[name]}")
    if values["biased_upper"] != 1 or values["biased_lower"] != 1:
        raise SystemExit(f"{run}: not proved biased")
    return values


def points(sim):
    runs = {}
    for run in sorted((sim / "spec" / "pnp").iterdir()):
        match = POINT.match(run.name)
        if match:
            runs[(match[1], int(match[2]))] = figures(run)
    if len(runs) != 9:
        raise SystemExit(f"{sim}: {len(runs)} corner points, not 9")
    return runs


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def report(sim):
    runs = points(sim)
    lines = [f"{'corner':<6} {'temp':>5} {'VEB1 V':>8} {'VEBM V':>8} {'dVEB mV':>8} {'VT ln48 mV':>10} "
             f"{'upper':>7} {'lower':>7}"]
    for (corner, temp), values in sorted(runs.items(), key=lambda item: (item[0][0] != "tt", item[0])):
        delta = values["veb_upper_1"] - values["veb_upper_m"]
        ideal = thermal_voltage(values["bench_temp"]) * math.log(RATIO)
        lines.append(f"{corner:<6} {temp:>5} {values['veb_upper_1']:8.5f} {values['veb_upper_m']:8.5f} "
                     f"{delta * 1e3:8.3f} {ideal * 1e3:10.3f} {values['dveb_ratio_upper']:7.4f} "
                     f"{values['dveb_ratio_lower']:7.4f}")

    # VEB WINDOWS
    lines.append("")
    for side, label in (("1", "unit at 10 uA"), ("m", "group at 10 uA over 48")):
        veb = [values[f"veb_{level}_{side}"] for values in runs.values() for level in ("upper", "lower")]
        low, high = min(veb), max(veb)
        lines.append(f"VEB of the {label}: {low:.5f} to {high:.5f} V, window "
                     f"{math.floor((low - MARGIN) * 1e3) / 1e3:.3f} to {math.ceil((high + MARGIN) * 1e3) / 1e3:.3f} V")

    # HAND POINT
    corner, temp = HAND_POINT.split("_temp_")
    values = runs[(corner, int(temp))]
    thermal = thermal_voltage(int(temp))
    hand = thermal * math.log(RATIO)
    simulated = values["veb_upper_1"] - values["veb_upper_m"]
    ratio = simulated / hand
    inside = BAND[0] <= ratio <= BAND[1]
    lines += ["", f"Hand point, {corner} {temp} C: VT = k (273.15 + {temp}) / q = {thermal * 1e3:.4f} mV, "
              f"ln {RATIO} = {math.log(RATIO):.4f}, dVEB = {hand * 1e3:.3f} mV",
              f"simulated dVEB of pnp_level_upper {simulated * 1e3:.3f} mV, {ratio:.4f} of the hand value; "
              f"band {BAND[0]} to {BAND[1]}: " + ("inside" if inside else "outside")]
    return lines, inside


def main(argv=None):
    parser = argparse.ArgumentParser(description="dVEB of the PNP levels on the kit stand-in against VT ln M.")
    parser.add_argument("folder", type=pathlib.Path, help="run folder")
    parser.add_argument("--read", action="store_true", help="read FOLDER as a signoff sim --out folder, run nothing")
    args = parser.parse_args(argv)
    sim = args.folder if args.read else simulate(args.folder)
    lines, inside = report(sim)
    sys.stdout.write("\n".join(lines) + "\n")
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main())
