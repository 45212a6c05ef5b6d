import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "aurvo_counter.sv", ROOT / "tests" / "counter" / "tb_counter.sv"]
CASES = ["reset_known", "low_clamp", "high_clamp", "mid_32mhz", "mid_40mhz",
         "late_enable", "enable_drop"]
CASE_LINE = re.compile(r"^case (\w+): (pass|FAIL.*)$")


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def test_counter(tmp_path):
    iverilog = require_tool("iverilog")
    vvp = require_tool("vvp")
    image = tmp_path / "tb_counter.vvp"

    compiled = subprocess.run(
        [iverilog, "-g2012", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog exited {compiled.returncode}\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run([vvp, "-n", str(image)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    log = ran.stdout + ran.stderr
    if ran.returncode != 0:
        pytest.fail(f"vvp exited {ran.returncode}\n{log}")

    results = {}
    for line in log.splitlines():
        match = CASE_LINE.match(line.strip())
        if match:
            results[match.group(1)] = match.group(2)

    missing = [name for name in CASES if name not in results]
    failed = [f"{name}: {verdict}" for name, verdict in results.items() if verdict != "pass"]
    assert not missing, f"no result line for {missing}\n{log}"
    assert not failed, "\n".join(failed)
