import math

import numpy as np
import pytest

from aurvo import stability
from aurvo.measure import MeasureError


def two_pole(frequency, gain=1e4, first=100.0, second=1e6):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def exact_margin(second, gain=1e4, first=100.0):
    low, high = first, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(np.angle(two_pole(low, gain, first, second)))


def write_loop(path, second):
    frequency = np.logspace(0, 9, 1441)
    loop = two_pole(frequency, second=second)
    rows = np.column_stack([frequency, loop.real, loop.imag])
    np.savetxt(path, rows, fmt="%.10e")
    return path


def test_margin_known_answer(tmp_path):
    path = write_loop(tmp_path / "loopgain.txt", second=1e6)
    found = stability.margins([path])
    assert found["loopgain"] == pytest.approx(exact_margin(1e6), abs=0.1)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_smallest_of_two_states_in_either_order(tmp_path, monkeypatch, capsys, order):
    seconds = {"low": 3e6, "high": 0.5e6}
    for name in order:
        write_loop(tmp_path / f"loopgain_chop_{name}.txt", seconds[name])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main([f"loopgain_chop_{name}.txt" for name in order]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    worse = exact_margin(0.5e6)
    assert float(printed["phase_margin_deg"]) == pytest.approx(worse, abs=0.1)
    assert float(printed["phase_margin_chop_high_deg"]) == pytest.approx(worse, abs=0.1)
    assert float(printed["phase_margin_chop_low_deg"]) == pytest.approx(exact_margin(3e6), abs=0.1)


def test_default_file_alone(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path / "loopgain.txt", second=1e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main([]) == 0
    assert capsys.readouterr().out.splitlines() == [f"phase_margin_deg = {exact_margin(1e6):.2f}"]


def test_missing_state_fails(tmp_path, monkeypatch):
    write_loop(tmp_path / "loopgain_chop_low.txt", second=1e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main(["loopgain_chop_low.txt", "loopgain_chop_high.txt"]) == 1
    with pytest.raises(MeasureError):
        stability.margins([tmp_path / "loopgain_chop_high.txt"])


def test_garbled_file_fails(tmp_path, monkeypatch):
    path = write_loop(tmp_path / "loopgain_chop_low.txt", second=1e6)
    lines = path.read_text().splitlines()
    lines[10] = "1.0e+01 nan-ish 0"
    (tmp_path / "loopgain_chop_high.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main(["loopgain_chop_low.txt", "loopgain_chop_high.txt"]) == 1


def test_no_file_given_fails():
    with pytest.raises(MeasureError):
        stability.margins([])
