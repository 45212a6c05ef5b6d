"""The counter through the stock OpenROAD flow: routing violations, then slack at each corner on its own."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
THREADS = "2"
TIMEOUT_S = 1800
SLACK_LINE = re.compile(r"^(setup|hold)_slack_ns (\S+)$", re.M)


class FlowError(RuntimeError):
    pass


def read_route_violations(path):
    """Violations left by the detailed router, from the route step's metrics."""
    key = "detailedroute__route__drc_errors"
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as exc:
        raise FlowError(f"{path}: {exc}") from exc
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{path}: no count under {key}")
    return value


def read_slacks(text, where="timing log"):
    """Worst setup and hold slack in ns, as counter_sta.tcl prints them."""
    found = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in found:
            raise FlowError(f"{where}: {kind} slack printed twice")
        try:
            found[kind] = float(value)
        except ValueError as exc:
            raise FlowError(f"{where}: {kind} slack '{value}' is no number") from exc
        # OpenSTA gives 1e30 when no path is constrained
        if not math.isfinite(found[kind]) or abs(found[kind]) >= 1e20:
            raise FlowError(f"{where}: no constrained {kind} path")
    missing = {"setup", "hold"} - set(found)
    if missing:
        raise FlowError(f"{where}: no {' or '.join(sorted(missing))} slack")
    return found


def run(command, log, env, folder):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=folder, env=env, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise FlowError(f"{command[0]} ran past {TIMEOUT_S} s; see {log}") from exc
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"{command[0]} exited {result.returncode}; see {log}\n{tail}")


def flow(folder):
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    folder.mkdir(parents=True, exist_ok=True)

    # ORFS writes a few files where make is started, so make runs in the run
    # folder and the rest goes under WORK_HOME
    env = dict(os.environ, FLOW_HOME=str(flow_home), WORK_HOME=str(work), NUM_CORES=THREADS,
               DESIGN_CONFIG=str(FLOW / "config.mk"), COUNTER_ROOT=str(ROOT))
    run(["make", "-f", str(flow_home / "Makefile"), "finish"], folder / "flow.log", env, folder)

    results = work / "results" / "sky130hd" / "aurvo_counter" / "base"
    logs = work / "logs" / "sky130hd" / "aurvo_counter" / "base"
    figures = {"route_violations": read_route_violations(logs / "5_2_route.json")}

    # each corner in a session of its own
    for corner, name in LIBERTY.items():
        log = folder / f"sta_{corner}.log"
        corner_env = dict(env, COUNTER_LIB=str(library / name), COUNTER_RESULTS=str(results))
        run(["openroad", "-no_init", "-threads", THREADS, "-exit", str(FLOW / "counter_sta.tcl")],
            log, corner_env, folder)
        slacks = read_slacks(log.read_text(), str(log))
        figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
        figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "counter_flow").resolve()
    try:
        figures = flow(folder)
    except FlowError as exc:
        print(f"counter_flow: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name}={value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
