"""Running ngspice decks and reading what they write."""

import ctypes
import ctypes.util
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


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One circuit held in the ngspice shared library, for runs that differ only in source values.

    Loading the kit's models takes several seconds a deck, so a search that reruns one
    circuit loads it once. Each transient replaces the last, and its output is checked as a
    batch log is. One session a process: the library keeps a single circuit.
    """

    _library = None

    def __init__(self, deck_text, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.sp").write_text(deck_text)
        self.log_path = self.folder / f"{name}.log"
        self.lines = []
        self.exited = None
        if Session._library is None:
            found = ctypes.util.find_library("ngspice")
            if not found:
                raise SimulationError("the ngspice shared library is not installed")
            os.environ["OMP_NUM_THREADS"] = "1"
            Session._library = ctypes.CDLL(found)
            Session._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library = Session._library
        # the callbacks must outlive the session
        self._callbacks = (_PRINT(self._print), _PRINT(lambda *_: 0), _EXIT(self._exit),
                           _RUNNING(lambda *_: 0))
        printer, status, exiting, running = self._callbacks
        self.library.ngSpice_Init(printer, status, exiting, None, None, running, None)
        self.command("set num_threads=1")
        lines = [line.encode() for line in deck_text.splitlines() if line.strip()]
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        self._check(self.library.ngSpice_Circ(array), "loading the circuit")

    def _print(self, text, _id, _data):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _exit(self, status, _unload, _quit, _id, _data):
        self.exited = status
        return 0

    def _check(self, result, what):
        text = "\n".join(self.lines)
        with open(self.log_path, "a") as log:
            log.write(text + "\n")
        self.lines = []
        if result != 0 or self.exited is not None:
            raise SimulationError(f"{self.log_path}: ngspice failed while {what}")
        check_log(text, f"{self.log_path} ({what})")
        return text

    def command(self, text):
        return self._check(self.library.ngSpice_Command(text.encode()), text)

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise SimulationError(f"{self.log_path}: no real vector {name}")
        length = info.contents.v_length
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()

    def transient(self, step, stop, names):
        """Run a new transient and return {'time': ..., name: ...}; older plots are dropped."""
        self.command("destroy all")
        self.command("save " + " ".join(names))
        self.command(f"tran {step:.4g} {stop:.6g}")
        return {"time": self.vector("time"), **{name.lower(): self.vector(name) for name in names}}
