"""Running ngspice decks and reading what they write."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = ("error", "singular matrix", "timestep too small", "aborted", "no such vector")


def run(deck_text, folder, name, timeout_s=1800):
    """Write deck name.sp in folder, run ngspice on it, return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
            timeout=timeout_s, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{deck}: ngspice ran past {timeout_s} s") from exc
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {result.returncode}; see {log}")
    check_log(text, str(deck))
    return text


def check_log(text, where):
    for line in text.splitlines():
        lower = line.lower()
        if lower.startswith(("warning", "note")) or FIGURE.match(line):
            continue
        if any(word in lower for word in FATAL) and "measure" not in lower:
            raise SimulationError(f"{where}: {line.strip()}")
    if "transient op finished" in text.lower():
        raise SimulationError(f"{where}: operating point failed and fell back to a transient one")


def figures(text):
    """Lines 'name = number' printed by a deck, last one of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_raw(path):
    """Read an ngspice binary rawfile of real vectors into {name: array}."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise SimulationError(f"{path}: not a binary rawfile")
    header = data[:at].decode("ascii", "replace").splitlines()
    count = points = None
    names = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise SimulationError(f"{path}: complex data is not read here")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise SimulationError(f"{path}: rawfile header is incomplete")
    values = np.frombuffer(data[at + len(marker):], dtype="<f8")
    if values.size != count * points:
        raise SimulationError(f"{path}: {values.size} values, {count * points} expected")
    values = values.reshape(points, count)
    return {name: values[:, i].copy() for i, name in enumerate(names)}
