import os
import re
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from exlatch import spice

PDK = "ihp-sg13g2"
NGSPICE = "ngspice"
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "exlatch.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

ERROR_PATTERNS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\bfailed!", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
]
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(\s+[a-z]+=\s*\S+)*\s*$")  # INTEG and TRIG/TARG add from=, to=, targ=, trig=


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float


# CORNERS

def corners(path=None):
    """The corners of the specification, from the limits file that signoff reads too."""
    path = Path(path or LIMITS)
    if not path.is_file():
        raise SimulationError(f"limits file not found: {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        try:
            name, process, vdd, temperature = entry["name"], entry["process"], entry["vdd"], entry["temp"]
        except KeyError as error:
            raise SimulationError(f"a corner in {path} has no {error.args[0]}") from None
        if process not in PROCESSES:
            raise SimulationError(f"corner {name} in {path} has process {process!r}, not one of {', '.join(PROCESSES)}")
        found[name] = Corner(name, f"mos_{process}", float(vdd), float(temperature))
    if not found:
        raise SimulationError(f"no [[corner]] in {path}")
    return found


def corner(name, path=None):
    table = corners(path)
    if name not in table:
        raise SimulationError(f"no corner {name} in {path or LIMITS}")
    return table[name]


# KIT FILES

def kit_root(pdk=PDK):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(root) / pdk
    if not folder.is_dir():
        raise SimulationError(f"kit {pdk} not found under PDK_ROOT ({root})")
    return folder


def model_library(pdk=PDK):
    path = kit_root(pdk) / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not path.is_file():
        raise SimulationError(f"model library not found: {path}")
    return path


def osdi_lines(pdk=PDK):
    path = kit_root(pdk) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"kit .spiceinit not found: {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().lower().startswith("osdi")]
    if not lines:
        raise SimulationError(f"no osdi lines in {path}")
    return lines


# DECK

def deck(title, condition, body, pdk=PDK):
    if isinstance(condition, str):
        condition = corner(condition)
    lines = [
        title,
        f".lib {model_library(pdk)} {condition.section}",
        f".temp {condition.temperature:g}",
        body.strip(),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def instance(netlist, cell, name="Xdut"):
    """An instance of the cell with each port on the net of its own name."""
    try:
        subckt = spice.read_subckt(netlist, cell)
    except spice.NetlistError as error:
        raise SimulationError(str(error)) from None
    return f"{name} {' '.join(subckt.ports)} {subckt.name}"


# RUN

def errors(text):
    return [line.strip() for line in text.splitlines() if any(pattern.search(line) for pattern in ERROR_PATTERNS)]


def measurements(text):
    values = {}
    inside = False
    for line in text.splitlines():
        if line.strip().startswith("Measurements for"):
            inside = True
            continue
        if not inside:
            continue
        match = MEASURE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = match.group(2)
        elif line.strip():
            inside = False
    return values


def simulate(deck_text, root, name="run", pdk=PDK, timeout=600):
    """Run one deck in a fresh folder under root; return the folder and ngspice's output."""
    spiceinit = osdi_lines(pdk) + ["set num_threads=1"]

    Path(root).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{name}-", dir=root))
    (folder / "deck.cir").write_text(deck_text)
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")

    # The kit's osdi lines name $PDK_ROOT/$PDK, which ngspice takes from the environment.
    environment = dict(os.environ, PDK=pdk, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            [NGSPICE, "-b", "deck.cir"], cwd=folder, env=environment,
            capture_output=True, text=True, timeout=timeout,
        )
    except FileNotFoundError as error:
        raise SimulationError(f"{NGSPICE} not found on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran over {timeout} s in {folder}") from error
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)

    problems = errors(result.stdout) + errors(result.stderr)
    if result.returncode != 0:
        problems.insert(0, f"ngspice exited with {result.returncode}")
    if problems:
        raise SimulationError(f"ngspice failed in {folder}:\n" + "\n".join(problems[:20]))
    return folder, result.stdout


def run(deck_text, root, measures, name="run", pdk=PDK, timeout=600):
    """Run one deck in a fresh folder under root and return the named measures as floats."""
    measures = [measure.lower() for measure in measures]
    if not measures:
        raise SimulationError("no measures requested")
    folder, output = simulate(deck_text, root, name, pdk, timeout)

    found = measurements(output)
    values = {}
    for measure in measures:
        if measure not in found:
            raise SimulationError(f"measure {measure} missing from the output in {folder}")
        try:
            values[measure] = float(found[measure])
        except ValueError:
            raise SimulationError(f"measure {measure} is not a number ({found[measure]}) in {folder}") from None
    return values


# WAVEFORMS

WAVES = "waves.txt"


def write_waves(vectors, analysis="run"):
    """A control block that runs the deck's analysis (or the one given) and writes the vectors on one scale."""
    if not vectors:
        raise SimulationError("no vectors requested")
    return "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        analysis,
        f"wrdata {WAVES} " + " ".join(vectors),
        ".endc",
    ])


def read_waves(path, vectors, points=2):
    """Columns of a wrdata file by vector name (lower case), time under 'time'."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"waveform file not found: {path}")
    lines = path.read_text().splitlines()
    if len(lines) < points + 1:
        raise SimulationError(f"waveform file {path} holds fewer than {points} points")
    names = [name.lower() for name in lines[0].split()]
    wanted = ["time"] + [vector.lower() for vector in vectors]
    if points == 1:
        names[0] = "time"             # an operating point's scale is its first vector
    if names != wanted:
        raise SimulationError(f"waveform file {path} has columns {names[:6]}..., not the {len(wanted)} requested")
    try:
        table = numpy.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"unreadable point in {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise SimulationError(f"waveform file {path} has rows of unequal length")
    return {name: table[:, column] for column, name in enumerate(names)}


def run_waves(deck_text, root, vectors, name="run", pdk=PDK, timeout=600):
    folder, _ = simulate(deck_text, root, name, pdk, timeout)
    return read_waves(folder / WAVES, vectors)


def run_point(deck_text, root, vectors, name="run", pdk=PDK, timeout=600):
    """Operating point of a deck whose last lines are write_waves(vectors, "op"); one float per vector."""
    folder, _ = simulate(deck_text, root, name, pdk, timeout)
    table = read_waves(folder / WAVES, vectors, points=1)
    if len(table["time"]) != 1:
        raise SimulationError(f"{folder / WAVES} holds more than one operating point")
    return {vector: float(values[0]) for vector, values in table.items() if vector != "time"}
