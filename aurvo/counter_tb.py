"""The counter's testbench around the real-number model, compiled and run in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/aurvo_counter.sv", "model/aurvo_model.sv", "benches/counter_tb.sv"]
TOP = "counter_tb"
CASES = ("reset", "low_clamp", "high_clamp", "midscale", "code_0v20", "code_0v50",
         "late_enable", "enable_drop", "reset_mid_run", "count_wrap", "ring_110mhz",
         "valid_timing", "chop_reset", "chop_first_valid", "chop_down", "chop_up", "chop_timing",
         "chop_odd_sum", "chop_low_clamp", "chop_high_clamp", "chop_over_range",
         "chop_enable_drop", "chop_reset_mid_run")
# each reset test also counts the unknown output bits it saw
RESET_CASES = ("reset", "chop_reset")
CASE_LINE = re.compile(r"case (\w+): (pass|FAIL \S.*)")
UNKNOWN_LINE = re.compile(r"unknown (\w+): (\d+)")
COMPILE_TIMEOUT_S = 60
RUN_TIMEOUT_S = 120


class BenchError(RuntimeError):
    pass


@dataclass
class Result:
    unknown_outputs: int
    failed: dict = field(default_factory=dict)
    missing: list = field(default_factory=list)

    @property
    def failures(self):
        return len(self.failed) + len(self.missing)


def parse(log):
    """Read the case and unknown lines of a bench log into a Result."""
    verdicts = {}
    unknown = {}
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("case"):
            match = CASE_LINE.fullmatch(line)
            if match is None:
                raise BenchError(f"unparsed case line: {line!r}")
            name, verdict = match.groups()
            if name not in CASES:
                raise BenchError(f"case {name} is not one of the bench's cases")
            if name in verdicts:
                raise BenchError(f"case {name} reported twice")
            verdicts[name] = verdict
        elif line.startswith("unknown"):
            match = UNKNOWN_LINE.fullmatch(line)
            if match is None or match.group(1) not in RESET_CASES or match.group(1) in unknown:
                raise BenchError(f"unparsed unknown line: {line!r}")
            unknown[match.group(1)] = int(match.group(2))

    for name in RESET_CASES:
        if name not in verdicts or name not in unknown:
            raise BenchError(f"no result from the reset test {name}")
    failed = {name: verdict for name, verdict in verdicts.items() if verdict != "pass"}
    missing = [name for name in CASES if name not in verdicts]
    return Result(sum(unknown.values()), failed, missing)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(folder):
    """Compile and run the bench in folder, return the simulation log."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    log_path = folder / f"{TOP}.log"
    command = [tool("iverilog"), "-g2012", "-s", TOP, "-o", str(image), *SOURCES]
    try:
        compiled = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                  timeout=COMPILE_TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"iverilog ran past {COMPILE_TIMEOUT_S} s") from exc
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exited {compiled.returncode}\n"
                         f"{compiled.stdout}{compiled.stderr}")

    try:
        ran = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True,
                             text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"vvp ran past {RUN_TIMEOUT_S} s") from exc
    log = ran.stdout + ran.stderr
    log_path.write_text(log)
    if ran.returncode != 0:
        tail = "\n".join(log.splitlines()[-10:])
        raise BenchError(f"vvp exited {ran.returncode}; the log ends\n{tail}")
    return log


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            log = run(os.environ["SIGNOFF_DIR"])
        else:
            with tempfile.TemporaryDirectory(prefix="counter_tb_") as folder:
                log = run(folder)
        result = parse(log)
    except BenchError as exc:
        print(f"counter_tb: {exc}", file=sys.stderr)
        return 1

    for name in CASES:
        if name in result.missing:
            print(f"{name}: no result", file=sys.stderr)
        else:
            print(f"{name}: {result.failed.get(name, 'pass')}", file=sys.stderr)
    print(f"unknown output bits in the reset tests: {result.unknown_outputs}", file=sys.stderr)
    print(f"failures={result.failures}")
    print(f"unknown_outputs={result.unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
