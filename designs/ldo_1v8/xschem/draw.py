"""Writes the sizes in sizing.json into the named instances of bgr.sch, error_amp.sch and ldo_1v8.sch."""

import argparse
import json
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
SIZING = HERE.parent / "sizing.json"
BLOCKS = ("bgr", "error_amp", "ldo_1v8")
KIT = "sky130_fd_pr/"

# The attributes each kind of device carries, in the order the sheets hold them
KEYS = {"mos": ("model", "W", "L", "nf", "mult"), "pnp": ("model", "m"), "mim": ("model", "W", "L", "MF"),
        "res": ("model", "L", "mult")}
SIZE_KEYS = frozenset(key for keys in KEYS.values() for key in keys)
INSTANCE = re.compile(r"^C \{([^}]*)\} (\S+) (\S+) (\S+) (\S+) \{", re.MULTILINE)


def kind_of(model):
    if model in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        return "mos"
    if model.startswith("pnp_05v5"):
        return "pnp"
    if model == "cap_mim_m3_1":
        return "mim"
    if model.startswith(("res_xhigh_po", "res_high_po")):
        return "res"
    raise ValueError(f"model {model}: no symbol for it")


def drawn(sizes):
    """The kit devices of a sheet by instance name. A resistor of mult k above 1 is drawn as k devices NAME_1 to
    NAME_k in parallel, each of mult 1, because ngspice ignores m on the kit resistor's behavioural body."""
    devices = {}
    for name, size in sizes.items():
        count = size.get("mult", 1)
        if kind_of(size["model"]) == "res" and count != 1:
            if not isinstance(count, int) or count < 1:
                raise ValueError(f"{name}: mult {count!r} is not a whole number of devices")
            for index in range(1, count + 1):
                devices[f"{name}_{index}"] = dict(size, mult=1)
        else:
            devices[name] = size
    return devices


def symbols_for(model):
    """Kit symbols that may carry the model."""
    kind = kind_of(model)
    if kind == "mos":
        return {f"{KIT}{model}.sym", f"{KIT}{model[:4]}3{model[4:]}.sym"}
    if kind == "pnp":
        return {f"{KIT}pnp_05v5.sym"}
    return {f"{KIT}{model}.sym"}


def value(number):
    text = f"{number:g}"
    return text if float(text) == number else repr(float(number))


def attributes(name, size, *extra):
    """The attribute text of a newly placed kit device."""
    words = [f"name={name}"] + [f"{key}={size[key] if key == 'model' else value(size[key])}"
                                for key in KEYS[kind_of(size["model"])]]
    return " ".join(words + list(extra) + ["spiceprefix=X"])


# SHEET EDITING
def closing_brace(text, start):
    index = start
    while index < len(text):
        if text[index] == "\\":
            index += 2
            continue
        if text[index] == "}":
            return index
        index += 1
    raise ValueError("attribute block without its closing brace")


def instances(text):
    """(symbol, start, end) of the attribute text of every instance."""
    found = []
    for match in INSTANCE.finditer(text):
        start = match.end()
        found.append((match.group(1), start, closing_brace(text, start)))
    return found


def renew(text, block, sizes):
    """The sheet text with the size attributes of its kit devices taken from sizes."""
    pieces, last, drawn = [], 0, set()
    for symbol, start, end in instances(text):
        if not symbol.startswith(KIT):
            continue
        body = text[start:end]
        name = re.search(r"(?:^|\s)name=(\S+)", body)
        if name is None:
            raise ValueError(f"{block}: an instance of {symbol} has no name")
        name = name.group(1)
        if name not in sizes:
            raise ValueError(f"{block} {name}: not in sizing.json")
        size = sizes[name]
        if symbol not in symbols_for(size["model"]):
            raise ValueError(f"{block} {name}: model {size['model']} does not fit symbol {symbol}; place it again")
        for key in KEYS[kind_of(size["model"])]:
            if key not in size:
                raise ValueError(f"{block} {name}: no {key} in sizing.json")
            wanted = size[key] if key == "model" else value(size[key])
            body, count = re.subn(rf"(?<=[\s{{]){key}=[^\s}}]*", f"{key}={wanted}", " " + body)
            body = body[1:]
            if count != 1:
                raise ValueError(f"{block} {name}: {count} {key} attributes in the sheet, expected one")
        pieces += [text[last:start], body]
        last = end
        drawn.add(name)
    missing = sorted(set(sizes) - drawn)
    if missing:
        raise ValueError(f"{block}: sized devices not in the sheet: {', '.join(missing)}")
    return "".join(pieces) + text[last:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=pathlib.Path, default=HERE)
    parser.add_argument("--sizing", type=pathlib.Path, default=SIZING)
    options = parser.parse_args(argv)
    devices = json.loads(options.sizing.read_text())["devices"]
    renewed = {}
    for block in BLOCKS:
        path = options.folder / f"{block}.sch"
        renewed[path] = renew(path.read_text(), block, drawn(devices.get(block, {})))
    for path, text in renewed.items():
        if path.read_text() != text:
            path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
