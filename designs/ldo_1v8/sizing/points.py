import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess

from .kit import CORNERS, NFET, PFET, SizingError, pdk

DESIGN = pathlib.Path(__file__).resolve().parents[1]
ROOT = DESIGN.parents[1]
CACHE = DESIGN / "sizing_points.json"
SCRATCH = ROOT / "build" / "scratch" / "sizing"


# NGSPICE OPERATING POINTS
def _key(point):
    return json.dumps(point, sort_keys=True)


def _rounded(value):
    return float(f"{value:.4g}")


def mos_point(corner, temp, row, model, current=None, vgs=None, vds=None, vsb=0.0, noise=False):
    point = {"kind": "mos", "corner": corner, "temp": temp, "model": model, "W": row["W"], "L": row["L"],
             "mult": row["mult"], "vsb": _rounded(vsb), "noise": noise}
    if current is not None:
        point["id"] = _rounded(current)
    else:
        point["vgs"] = _rounded(vgs)
    if vds is None:
        point["diode"] = True
    else:
        point["vds"] = _rounded(vds)
    return point


def stack_point(corner, temp, lower, upper, current):
    return {"kind": "stack", "corner": corner, "temp": temp, "lower": lower, "upper": upper,
            "id": _rounded(current), "noise": True}


def _section(path, name):
    text = path.read_text()
    for line in re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(corner):
    process, passives, _ = CORNERS[corner]
    text = "\n".join(_section(pdk() / "sky130.lib.spice", process))
    if passives != "typ":
        # The kit pairs its passive corners with typical transistors only, so they are swapped in here.
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    return text


def _mos_deck(index, point):
    sign = 1 if point["model"] == NFET else -1
    w, l, mult = point["W"], point["L"], point["mult"]
    area, perimeter = 0.29 * w, 2 * (w + 0.29)
    common = ("cn" if sign > 0 else "cp") if "id" in point else "0"
    lines = [f"Vb{index} b{index} 0 dc {-sign * point['vsb']}", f"H{index} o{index} 0 Vs{index} 1",
             f"Vg{index} g{index} {common} dc {sign * point.get('vgs', 0)} ac 1"]
    if point.get("diode"):
        lines.append(f"Vs{index} g{index} d{index} dc 0" if sign > 0 else f"Vs{index} d{index} g{index} dc 0")
    else:
        lines.append(f"Vd{index} dd{index} 0 dc {sign * point['vds']} ac 0")
        lines.append(f"Vs{index} dd{index} d{index} dc 0" if sign > 0 else f"Vs{index} d{index} dd{index} dc 0")
    lines.append(f"X{index} d{index} g{index} 0 b{index} sky130_fd_pr__{point['model']} L={l} W={w} nf=1 "
                 f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g} nrd={0.29 / w:.6g} "
                 f"nrs={0.29 / w:.6g} sa=0 sb=0 sd=0 mult={mult} m={mult}")
    sweep = ([], [], [], [])
    if "id" in point:
        # Vectors stay in the plot of their sweep, so values cross sweeps as variables.
        sweep = ([f"meas dc coarse{index} when i(vs{index})={point['id']}",
                  f"let low{index} = coarse{index} - {sign * 0.012}", f"set low{index} = $&low{index}"],
                 [f"alter vg{index} dc = $low{index}"],
                 [f"meas dc fine{index} when i(vs{index})={point['id']}",
                  f"let gate{index} = $low{index} + fine{index}", f"set gate{index} = $&gate{index}"],
                 [f"alter vg{index} dc = $gate{index}"])
    device = f"@m.x{index}.msky130_fd_pr__{point['model']}"
    names = ("gm", "gds", "vdsat", "vth")
    report = [f"let p{index}_id = i(vs{index})", f"let p{index}_vgs = v(g{index})"]
    report += [f"let p{index}_{name} = {device}[{name}]" for name in names]
    report.append("print " + " ".join(f"p{index}_{name}" for name in ("id", "vgs", *names)))
    # Gate capacitance with the drain held, then drain capacitance with the gate held, both with overlaps.
    gate = [f"let p{index}_cgate = abs(imag(i(vg{index}))) / {2 * math.pi * 1e6}", f"print p{index}_cgate"]
    drain, swap, back = [], [], []
    if not point.get("diode"):
        drain = [f"let p{index}_cdrain = abs(imag(i(vs{index}))) / {2 * math.pi * 1e6}", f"print p{index}_cdrain"]
        swap = [f"alter @vg{index}[acmag] = 0", f"alter @vd{index}[acmag] = 1"]
        back = [f"alter @vg{index}[acmag] = 1", f"alter @vd{index}[acmag] = 0"]
    noise = [f"noise v(o{index}) vg{index} dec 1 1e3 1e7"] if point["noise"] else []
    return lines, sweep, report, (gate, swap, drain, back), noise


def _stack_deck(index, point):
    cell = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
    lines = [f"Il{index} 0 m{index} dc {point['id']}",
             f"Xl{index} 0 0 m{index} {cell} m={point['lower']} mult={point['lower']}"]
    top = f"m{index}"
    if point["upper"]:
        lines += [f"Iu{index} 0 t{index} dc {point['id']}",
                  f"Xu{index} 0 m{index} t{index} {cell} m={point['upper']} mult={point['upper']}"]
        top = f"t{index}"
    lower = f"@q.xl{index}.qsky130_fd_pr__pnp_05v5_w3p40l3p40"
    report = [f"let s{index}_top = v({top})", f"let s{index}_mid = v(m{index})", f"let s{index}_gm = {lower}[gm]",
              f"let s{index}_ic = {lower}[ic]", f"print s{index}_top s{index}_mid s{index}_gm s{index}_ic"]
    return lines, report, [f"noise v({top}) vac dec 1 1e3 1e7"]


def deck(corner, temp, points):
    lines = [f"* sizing operating points, {corner} {temp} C", models(corner), f".temp {temp}",
             "Vac ac 0 dc 0 ac 1", "Rac ac 0 1k", "Vcn cn 0 dc 0", "Vcp cp 0 dc 0"]
    sweeps, reports, noises = ([], [], [], [], [], [], [], []), [], []
    gates, swaps, drains, backs = [], [], [], []
    for index, point in enumerate(points):
        if point["kind"] == "mos":
            body, sweep, report, (gate, swap, drain, back), noise = _mos_deck(index, point)
            for step, group in enumerate(sweep):
                sweeps[2 * step + (point["model"] == PFET)].extend(group)
            gates, swaps, drains, backs = gates + gate, swaps + swap, drains + drain, backs + back
        else:
            body, report, noise = _stack_deck(index, point)
        lines += body
        reports += report
        for analysis in noise:
            noises += [analysis, "setplot previous", f"let n{index}_low = onoise_spectrum[0]",
                       f"let n{index}_high = onoise_spectrum[4]", f"print n{index}_low n{index}_high"]
    capacitance = ["ac lin 1 1e6 1e6", *gates, *swaps, "ac lin 1 1e6 1e6", *drains, *backs]
    # One shared gate sweep for each polarity finds every current, then a fine one from just below it.
    coarse_n, coarse_p, low_n, low_p, fine_n, fine_p, gate_n, gate_p = sweeps
    search = ["dc vcn 0 5 0.01", *coarse_n, "dc vcp 0 -5 -0.01", *coarse_p, *low_n, *low_p,
              "dc vcn 0 0.024 0.0002", *fine_n, "dc vcp 0 -0.024 -0.0002", *fine_p, *gate_n, *gate_p]
    control = ["set num_threads=1", *search, "op", *reports, *capacitance, *noises]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def _parse(text, points):
    found = {}
    for match in re.finditer(r"^(?:\w+\.)?([psn])(\d+)_(\w+)\s*=\s*(\S+)", text, re.M):
        kind, index, name, value = match.groups()
        field = {"n": f"noise_{name}"}.get(kind, name)
        found.setdefault(int(index), {})[field] = abs(float(value))
    results = {}
    for index, point in enumerate(points):
        values = found.get(index, {})
        wanted = ["noise_low", "noise_high"] if point["noise"] else []
        wanted += ["id", "gm", "vgs", "vdsat", "cgate"] if point["kind"] == "mos" else ["top", "gm", "ic"]
        if any(name not in values for name in wanted):
            raise SizingError(f"ngspice gave no result for {_key(point)}")
        if "id" in point and point["kind"] == "mos" and abs(values["id"] / point["id"] - 1) > 0.01:
            values["unreachable"] = True
        results[_key(point)] = {name: float(f"{value:.6g}") for name, value in sorted(values.items())}
    return results


def simulate(corner, temp, points, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "points.sp").write_text(deck(corner, temp, points))
    done = subprocess.run(["ngspice", "-b", "points.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / "points.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SizingError(f"ngspice failed at {corner} {temp} C, see {folder / 'points.log'}")
    return _parse(done.stdout, points)


def characterise(points, folder=SCRATCH / "points"):
    """Runs every point, one ngspice deck for each corner and temperature, side by side."""
    groups = {}
    for point in points:
        groups.setdefault((point["corner"], point["temp"]), []).append(point)
    results = {}
    workers = max(1, min(len(groups), os.cpu_count() or 1))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(simulate, corner, temp, group, folder / f"{corner}_{temp}".replace("-", "m"))
                for (corner, temp), group in sorted(groups.items())]
        for job in jobs:
            results.update(job.result())
    return results


class Points:
    """Operating points read from the committed cache; missing ones are simulated and the cache rewritten."""

    def __init__(self, path=CACHE, refresh=False):
        self.path = path
        self.known = {} if refresh or not path.exists() else json.loads(path.read_text())["points"]
        self.used = {}

    def need(self, points):
        missing = [point for point in points if _key(point) not in self.known]
        unique = list({_key(point): point for point in missing}.values())
        if unique:
            self.known.update(characterise(unique))
        for point in points:
            self.used[_key(point)] = self.known[_key(point)]
        return [self.known[_key(point)] for point in points]

    def get(self, point):
        return self.need([point])[0]

    def save(self):
        if not self.path.exists() or json.loads(self.path.read_text())["points"] != self.used:
            # The note keeps the old script name, so that an unchanged cache keeps its committed bytes.
            body = {"generated": "by designs/ldo_1v8/sizing.py from ngspice operating points on the kit's models; "
                                 "rerun it to renew", "points": dict(sorted(self.used.items()))}
            self.path.write_text(json.dumps(body, indent=1) + "\n")
