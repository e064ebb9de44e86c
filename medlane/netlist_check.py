"""Fails on a netlist that xschem wrote with a missing symbol or no devices, since xschem still exits 0."""

import pathlib
import re
import sys

MISSING = re.compile(r"^\*\s+(\S+)\s+-\s+(\S+)\s+IS MISSING", re.MULTILINE)
ELEMENT = re.compile(r"^\s*[a-z]\S*\s", re.IGNORECASE | re.MULTILINE)


def problems(text):
    found = [f"{name}: symbol {symbol} is missing" for name, symbol in MISSING.findall(text)]
    body = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith(("*", ".")))
    if not ELEMENT.search(body):
        found.append("no element lines")
    return found


def main(argv=None):
    paths = [pathlib.Path(path) for path in (sys.argv[1:] if argv is None else argv)]
    if not paths:
        print("netlist_check: no netlist given", file=sys.stderr)
        return 1
    failed = False
    for path in paths:
        if not path.is_file() or path.stat().st_size == 0:
            print(f"{path}: missing or empty", file=sys.stderr)
            failed = True
            continue
        for message in problems(path.read_text()):
            print(f"{path}: {message}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
