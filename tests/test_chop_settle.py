import math

import numpy as np
import pytest

from aurvo import chop_settle
from aurvo.measure import MeasureError

TOGGLES = (2e-6, 6e-6, 16e-6, 20e-6)


def record(steps, levels=(0.7e-6, 0.7e-6, 4.1e-6, 4.1e-6), stop=24e-6, points=24001):
    """ictl that jumps by step * level at each toggle and decays with its time constant."""
    time = np.linspace(0, stop, points)
    chop = np.zeros_like(time)
    ictl = np.full_like(time, levels[0])
    for index, (edge, (step, tau), level) in enumerate(zip(TOGGLES, steps, levels)):
        after = time >= edge
        chop[after] = 1.8 * ((index + 1) % 2)
        ictl[after] = level * (1 + step * np.exp(-(time[after] - edge) / tau))
    return time, ictl, chop


def expected(step, tau):
    return tau * math.log(step / chop_settle.TOLERANCE)


def test_settle_known_answer():
    steps = [(0.05, 100e-9)] * 4
    results = chop_settle.toggle_settle_times(*record(steps))
    assert [start for start, _ in results] == pytest.approx(TOGGLES, abs=2e-9)
    for _, settle in results:
        assert settle == pytest.approx(expected(0.05, 100e-9), rel=0.02)


@pytest.mark.parametrize("steps", [
    [(0.05, 300e-9), (0.05, 50e-9), (-0.03, 50e-9), (0.02, 50e-9)],
    [(0.02, 50e-9), (0.05, 50e-9), (-0.03, 50e-9), (0.05, 300e-9)],
])
def test_largest_toggle_in_either_order(tmp_path, monkeypatch, capsys, steps):
    time, ictl, chop = record(steps)
    np.savetxt(tmp_path / "chop_settle.txt", np.column_stack([time, ictl, chop]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chop_settle.main() == 0
    last = capsys.readouterr().out.splitlines()[-1]
    name, value = last.split(" = ")
    assert name == "settle_ns"
    assert float(value) == pytest.approx(expected(0.05, 300e-9) * 1e9, rel=0.02)


def test_inside_band_is_zero():
    results = chop_settle.toggle_settle_times(*record([(0.005, 100e-9)] * 4))
    assert all(settle == 0 for _, settle in results)


def test_unsettled_state_fails():
    with pytest.raises(MeasureError):
        chop_settle.toggle_settle_times(*record([(0.5, 2e-6)] * 4))


def test_missing_toggle_fails():
    time, ictl, chop = record([(0.05, 100e-9)] * 4)
    chop[time >= TOGGLES[3]] = 1.8
    with pytest.raises(MeasureError):
        chop_settle.toggle_settle_times(time, ictl, chop)


def test_missing_or_garbled_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chop_settle.main() == 1
    (tmp_path / "chop_settle.txt").write_text("0 1e-6 0\n1e-9 1e-6\n")
    assert chop_settle.main() == 1
    (tmp_path / "chop_settle.txt").write_text("0 1e-6 0\n1e-9 x 0\n")
    assert chop_settle.main() == 1
