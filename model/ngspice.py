"""Runs the model's block decks at the corner that signoff gives, and reads what they print."""
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

# whole-vco decks share the benches' sources, pins and prescaler fixture
WHOLE_VCO = ["spice/vco.spice", "benches/drive.spice", "benches/pins.spice", "benches/fixtures.spice"]
SOURCES = ["benches/drive.spice"]

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to find definition|undefined parameter|unable to open|"
                   r"could not be simulated", re.I | re.M)
PLACEHOLDER = re.compile(r"@[A-Z_]+@")
VALUE = re.compile(r"^\s*result\s+(\S+)\s*=\s*(\S+)\s*$")


class SimulationError(Exception):
    pass


class Corner:
    """The corner of this run, from the environment that signoff sets for a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise SimulationError("not set: " + ", ".join(missing))
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise SimulationError(f"{path} does not exist")
        self.name = environ.get("SIGNOFF_CORNER", "corner")
        try:
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.iref_scale = float(environ.get("SIGNOFF_IREF_SCALE") or 1.0)
        except ValueError as error:
            raise SimulationError(f"bad corner value: {error}") from None


def deck_text(corner, body, params, substitutions=None, fixtures=WHOLE_VCO):
    lines = [f"* model {body} at {corner.name}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / name}" for name in fixtures]
    if corner.iref_scale != 1.0:
        lines.append(f".param iref_scale={corner.iref_scale}")
    text = (DECKS / body).read_text()
    for key, value in (substitutions or {}).items():
        text = text.replace(f"@{key}@", str(value))
    if PLACEHOLDER.search(text):
        raise SimulationError(f"{body}: a placeholder is left unfilled")
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n" + text


def run(corner, body, name, params, substitutions=None, fixtures=WHOLE_VCO):
    """Writes and runs one deck in a folder of its own, and returns its printed results and folder."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text(corner, body, params, substitutions, fixtures))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    found = ERROR.search(log)
    if found:
        raise SimulationError(f"{name}: ngspice reported '{found.group(0).strip()}', see {folder / 'run.log'}")
    return parse_results(log, name), folder


def parse_results(text, name="run"):
    """Every 'result KEY = NUMBER' line; a repeated key or a value that is not a finite number fails."""
    results = {}
    for line in text.splitlines():
        found = VALUE.match(line)
        if not found:
            if line.strip().startswith("result "):
                raise SimulationError(f"{name}: garbled line: {line.strip()}")
            continue
        key, text_value = found.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise SimulationError(f"{name}: {key} is not a number: {text_value}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name}: {key} is not finite")
        if key in results:
            raise SimulationError(f"{name}: {key} printed twice")
        results[key] = value
    return results


def need(results, keys, name="run"):
    missing = [key for key in keys if key not in results]
    if missing:
        raise SimulationError(f"{name}: no value printed for " + ", ".join(missing))
    return [results[key] for key in keys]


def read_columns(path, columns):
    """A wrdata file of exactly the given number of numeric columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise SimulationError(f"{path.name}: line {number} has {len(fields)} columns, not {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path.name}: line {number} is not numeric") from None
    if len(rows) < 3:
        raise SimulationError(f"{path.name} holds too few rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    return data
