"""ngspice runs of the model bench"""

import math
import os
import pathlib
import re
import subprocess
import sys

INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERRORS = ("error", "singular matrix", "timestep too small", "no convergence", "aborted")


class SpiceError(RuntimeError):
    pass


def deck_body(path, root):
    """A bench deck's lines without its title and .end, with $ROOT made absolute."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines:
        raise SpiceError(f"{path}: empty deck")
    body = [line.replace("$ROOT", str(root)) for line in lines[1:]]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return body


def circuit_only(body):
    """The deck's lines outside its .control blocks."""
    kept, inside = [], False
    for line in body:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside:
            kept.append(line)
    return kept


def run(folder, name, lines, osdi=()):
    """Run one deck in folder and return its log; any ngspice error fails."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(INIT)
    deck = folder / f"{name}.sp"
    preload = []
    if osdi:
        preload = [".control"] + [f"pre_osdi {path}" for path in osdi] + [".endc"]
    deck.write_text("\n".join([f"* {name}"] + preload + list(lines) + [".end", ""]))
    print(f"model bench: ngspice {name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}, see {folder / (name + '.log')}")
    for line in log.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in ERRORS) and "warning" not in lowered:
            raise SpiceError(f"{name}: {line.strip()}")
    return log


def figures(log, names):
    """The named 'name = number' lines of a log, each present and finite."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SpiceError(f"unparsed value in: {line.strip()}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"missing from the log: {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise SpiceError(f"{name} is not finite: {value}")
    return found


def read_columns(path, width):
    """wrdata of real vectors: rows of width numbers, every one finite."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise SpiceError(f"{path}:{number}: expected {width} columns, got {len(fields)}")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path}:{number}: not a finite number")
        rows.append(values)
    if not rows:
        raise SpiceError(f"{path}: no data")
    return rows


def parameters(values):
    """.param line of a dict."""
    return ".param " + " ".join(f"{key}={value:.10g}" for key, value in values.items())


def run_inputs():
    """The run folder, the corner's header and the cells' netlist that sign-off gives a command bench."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise SpiceError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    return folder, header, cells


def environment_number(name, default=None):
    text = os.environ.get(name, default)
    if text is None:
        raise SpiceError(f"{name} is not set")
    return spice_number(text)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*\s*", str(text).lower())
    if not match:
        raise SpiceError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2)]
    return value
