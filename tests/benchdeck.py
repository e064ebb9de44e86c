import math
import os
import re
import subprocess

KIT_MODELS = re.compile(r"/libs\.tech/|sky130\.lib\.spice")
VALUE = re.compile(r"\s*(?:[a-z]+\d+\.)?([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")   # print adds op3. to another plot's vector
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
LOG_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|warning from checkvalid|can't evaluate|failed!|no such vector|"
                        r"unknown subckt|simulation\(s\) aborted|timestep too small")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"


def top_level(text):
    """The lines of a netlisted bench that signoff keeps: no title, no subcircuit, no kit models and no .end."""
    body, depth = [], 0
    for line in text.splitlines()[1:]:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            depth += 1
        elif first == ".ends":
            depth -= 1
        elif depth == 0 and first != ".end":
            if first in (".lib", ".include", ".inc"):
                assert KIT_MODELS.search(line), f"the deck loads a file of its own: {line}"
                continue
            body.append(line)
    return body


def run(folder, name, text, timeout=120):
    """ngspice on one thread in folder; returns its exit code and log."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=timeout)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return done.returncode, done.stdout + done.stderr


def printed(log, names):
    """{name: [values]} of the figures in names that the log prints; a garbled one or an ngspice complaint is an
    error."""
    if errors := [line.strip() for line in log.splitlines() if LOG_ERRORS.search(line)]:
        raise ValueError(f"ngspice reported: {errors[:3]}")
    found = {}
    for line in log.splitlines():
        match = VALUE.fullmatch(line)
        if not match or match[1].lower() not in names:
            continue
        if not NUMBER.fullmatch(match[2]) or not math.isfinite(float(match[2])):
            raise ValueError(f"garbled figure: {line.strip()}")
        found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found


def once_each(found, names, optional=()):
    """found with one value for every name; a missing or doubled figure is an error."""
    if missing := [name for name in names if name not in found and name not in optional]:
        raise ValueError(f"missing figures: {missing}")
    if doubled := [name for name in names if len(found.get(name, [])) > 1]:
        raise ValueError(f"printed more than once: {doubled}")
    return {name: values[0] for name, values in found.items() if name in names}


def plain_deck(bench, title, params=(), standin=None, temp=27):
    """A plain primitive bench as signoff runs it: no title and no cells, with the stand-in, the temperature and
    the parameters."""
    body = [line for line in bench.read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    head = [f".include {standin}"] if standin else []
    tail = [f".temp {temp}", *(f".param {name}={value}" for name, value in [("vdd", 3.3), *params])]
    return "\n".join([f"* {title}", *head, *body, *tail, ".end"]) + "\n"


class PlainBench:
    """A plain primitive bench run on its stand-in as signoff runs it, and the figures it prints once each."""

    def __init__(self, bench, name, names, standin, timeout=120):
        self.bench, self.name, self.names, self.standin, self.timeout = bench, name, names, standin, timeout

    def deck(self, params=(), standin=True, temp=27):
        """standin True takes the bench's own, and None or False leaves the cells out."""
        standin = self.standin if standin is True else standin or None
        return plain_deck(self.bench, f"{self.name} bench on a stand-in", params, standin, temp)

    def run(self, folder, text):
        return run(folder, self.name, text, self.timeout)

    def figures(self, log):
        """Every figure the bench prints, once each; anything garbled, missing or doubled is an error."""
        return once_each(printed(log, self.names), self.names)

    def bench_run(self, folder, params=(), **options):
        code, log = self.run(folder, self.deck(params, **options))
        assert code == 0, log
        return self.figures(log), log
