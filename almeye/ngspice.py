"""Running ngspice decks from the project's benches."""

import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/almeye.limits.toml"
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|interrupted due to error|"
                    r"no such command|unable to open|too (few|many) parameters|undefined parameter|"
                    r"is not a valid .* line|could not find a valid modelname|unknown subckt", re.I | re.M)


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(?!=)\s*(.*?)\s*$")
MEASURE_VALUE = re.compile(rf"({NUMBER})(?:\s+[A-Za-z_]\w*\s*=\s*{NUMBER})*")


class SimulationError(RuntimeError):
    pass


def corners():
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or "tt"


def header_text(name):
    """Models, temperature and parameters of a corner, as signoff writes them."""
    corner = corners()[name]
    lines = [f".include {os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def header(folder):
    """The header file: signoff's where it gives one, else one written for CORNER."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"])
    path = Path(folder) / "header.spice"
    path.write_text(f"* {corner_name()}\n" + header_text(corner_name()))
    return path


def netlist(folder, cells=None):
    """The leaf netlists: signoff's where it gives them, else the built ones."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"])
    built = ROOT / "build/netlist"
    names = cells or sorted(path.stem for path in built.glob("*.spice"))
    missing = [name for name in names if not (built / f"{name}.spice").exists()]
    if missing:
        raise SimulationError(f"no netlist of {', '.join(missing)}: run make netlists")
    path = Path(folder) / "cells.spice"
    path.write_text("".join(f'.include "{built}/{name}.spice"\n' for name in names))
    return path


def corner_value(name):
    """A corner figure (vdd, temp or a parameter) of the corner in use."""
    key = f"SIGNOFF_{name.upper()}"
    if os.environ.get(key):
        return float(os.environ[key])
    corner = corners()[corner_name()]
    return float(corner[name] if name in ("vdd", "temp") else corner["params"][name])


def wire_scale():
    """The factor on every estimated wire load, 1 unless WIRE_SCALE sets it (make wireload)."""
    value = os.environ.get("WIRE_SCALE", "1")
    try:
        if float(value) <= 0:
            raise ValueError
    except ValueError:
        raise SimulationError(f"WIRE_SCALE must be a positive number, not {value!r}") from None
    return value


def _init_folder(folder):
    if os.environ.get("SPICE_USERINIT_DIR"):
        return os.environ["SPICE_USERINIT_DIR"]
    init = Path(folder) / "init"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                                     f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
    return str(init)


def run(deck, folder, name):
    """Run one deck in folder. Returns (log text, CPU seconds). Any error raises SimulationError naming the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck.rstrip() + "\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=_init_folder(folder), OMP_NUM_THREADS="1")
    start = os.times()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    used = os.times()
    cpu = (used.children_user - start.children_user) + (used.children_system - start.children_system)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = [match.group(0) for match in ERRORS.finditer(log)]
    if done.returncode != 0 or found:
        detail = found[0] if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice run {name} in {folder} failed: {detail}")
    return log, cpu


def process_cpu():
    """CPU seconds of this process and of its finished children so far."""
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def measures(log):
    """{name: value} of the 'name = number' lines that meas and print write.

    A meas line may go on with its own 'word= number' pairs (from, to, targ, trig). A line that begins like
    one of these, with a name and an equals sign, but holds anything else raises SimulationError naming it,
    because a failed or garbled measurement must not read as a missing one.
    """
    found = {}
    for number, line in enumerate(log.splitlines(), 1):
        candidate = MEASURE_LINE.match(line)
        if not candidate:
            continue
        value = MEASURE_VALUE.fullmatch(candidate.group(2))
        if not value:
            raise SimulationError(f"line {number} of the log can't be parsed as a measurement: {line.strip()!r}")
        found[candidate.group(1).lower()] = float(value.group(1))
    return found


def increasing_times(data):
    """Rows of a waveform table less the repeated time points that ngspice writes at breakpoints."""
    return data[np.concatenate([[True], np.diff(data[:, 0]) > 0])]


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (time, value pairs) as {name: (time, value)}."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"waveform file {path} is missing or empty")
    try:
        data = np.loadtxt(path, comments=None, ndmin=2)
    except ValueError:
        raise SimulationError(f"waveform file {path} can't be parsed: {unparsed_line(path)}") from None
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"waveform file {path} has {data.shape[1]} columns, not {2 * len(names)}")
    data = increasing_times(data)
    return {name: (data[:, 2 * i], data[:, 2 * i + 1]) for i, name in enumerate(names)}


def unparsed_line(path):
    """The first line of a table file that is not a row of numbers as long as the first, named by number."""
    width = None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            return f"line {number} is not a row of numbers: {line.strip()!r}"
        width = width or len(values)
        if len(values) != width:
            return f"line {number} has {len(values)} fields, not {width}: {line.strip()!r}"
    return "no line is at fault, so the file as a whole is not a table"
