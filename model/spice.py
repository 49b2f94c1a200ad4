"""Block simulation runs for the protrack model"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# ngspice prefixes a vector of another plot with its plot's name (const.trim_code)
FIGURE = re.compile(r"^\s*(?:[A-Za-z_][A-Za-z0-9_]*\.)?([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*error\b|\berror:|simulation interrupted|timestep too small", re.IGNORECASE)
FALLBACK = re.compile(r"transient op", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def compose(deck, header, netlist, params):
    """A runnable deck: the corner's header and cells, the deck with its relative includes
    taken from the project's root, then its parameters."""
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"^\.include\s+([^/\s]\S*)\s*$", line.strip())
        body.append(f".include {ROOT / match.group(1)}" if match else line)
    settings = [f".param {name}={float(value):.12g}" for name, value in params.items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *settings, ".end", ""])


def run(deck, folder, header, netlist, params=None):
    """Run one deck in its own folder; return its log, or raise on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(deck, header, netlist, params or {}))

    # the kit's init file loads the PSP models; one thread a run
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        raise SimulationError(f"no kit .spiceinit at {kit}")
    shutil.copy(kit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")

    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    command = os.environ.get("MODEL_NGSPICE", "ngspice").split() + ["-b", "run.sp"]
    print(f"model: running {Path(deck).name} {params or ''} in {folder}", flush=True)
    result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {result.returncode}")
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise SimulationError(f"{folder}: {errors[0].strip()}")
    if FALLBACK.search(log):
        print(f"model: note: {folder.name} found its operating point by transient fallback", flush=True)
    return log


def figures(log, names):
    """The named 'name = number' figures of a log; each must be there once, finite."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SimulationError(f"{match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{match.group(1)} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise SimulationError(f"{match.group(1)} is not finite: {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"not printed: {', '.join(missing)}")
    return found


def table(path, columns):
    """Columns of a wrdata or savetxt file (one header line of names), by name; finite, two rows or more."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path} is empty")
    names = lines[0].lstrip("#").split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise SimulationError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number row") from None
        if len(values) != len(names):
            raise SimulationError(f"{path}:{number}: {len(values)} values for {len(names)} columns")
        rows.append(values)
    if len(rows) < 2:
        raise SimulationError(f"{path} has fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    return {name: data[:, names.index(name)] for name in columns}
