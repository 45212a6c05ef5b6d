import math

import numpy as np
import pytest

from aurvo import measure
from aurvo.measure import MeasureError


def square(frequency, duty=0.5, stop=2e-6, points=20001, low=0.0, high=1.8):
    time = np.linspace(0, stop, points)
    phase = (time * frequency) % 1.0
    return time, np.where(phase < duty, high, low)


def sine(frequency, amplitude=0.6, offset=0.9, stop=2e-6, points=20001):
    time = np.linspace(0, stop, points)
    return time, offset + amplitude * np.sin(2 * math.pi * frequency * time)


# crossings and frequency

def test_frequency_known_answer():
    time, value = sine(32e6)
    assert measure.frequency(time, value, 0.9) == pytest.approx(32e6, rel=1e-3)


def test_frequency_not_doubled_by_falling_edges():
    time, value = square(10e6, duty=0.3)
    assert measure.frequency(time, value, 0.9) == pytest.approx(10e6, rel=1e-3)


def test_rising_and_falling_crossings_differ():
    time = np.array([0, 1, 2, 3, 4], dtype=float)
    value = np.array([0, 1, 0, 1, 0], dtype=float)
    assert list(measure.crossings(time, value, 0.5, "rise")) == [0.5, 2.5]
    assert list(measure.crossings(time, value, 0.5, "fall")) == [1.5, 3.5]


def test_frequency_window():
    time, value = sine(20e6)
    assert measure.frequency(time, value, 0.9, start=1e-6) == pytest.approx(20e6, rel=1e-3)


def test_frequency_fails_without_oscillation():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.full(100, 0.9), 0.9)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, float("nan"), 1]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.5)


def test_unknown_edge_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


# swing and gain

def test_peak_to_peak_known_answer():
    time, value = sine(10e6, amplitude=0.6)
    assert measure.peak_to_peak(time, value, 0, 2e-6) == pytest.approx(1.2, rel=1e-3)


def test_peak_to_peak_empty_window_fails():
    time, value = sine(10e6)
    with pytest.raises(MeasureError):
        measure.peak_to_peak(time, value, 3e-6, 4e-6)


def test_local_gains_sign_and_order():
    inputs = [0.3, 0.1, 0.2]
    frequencies = [36e6, 10e6, 20e6]
    gains = measure.local_gains(inputs, frequencies)
    assert list(gains) == pytest.approx([100e6, 160e6])
    falling = measure.local_gains([0.1, 0.2], [20e6, 10e6])
    assert falling[0] == pytest.approx(-100e6)


def test_local_gains_repeated_input_fails():
    with pytest.raises(MeasureError):
        measure.local_gains([0.1, 0.1], [1, 2])


@pytest.mark.parametrize("values", [[1.0, 1.2, 1.1], [1.2, 1.1, 1.0]])
def test_variation_both_orders(values):
    assert measure.variation_pct(values) == pytest.approx(20.0)


def test_variation_needs_positive_values():
    with pytest.raises(MeasureError):
        measure.variation_pct([0.0, 1.0])
    with pytest.raises(MeasureError):
        measure.variation_pct([1.0])


# start-up

def chirp_start(t_enable, slow_periods, period, settled_after):
    """Edges every 1.5 period for slow_periods, then the settled period."""
    edges = [t_enable + 10e-9]
    for _ in range(slow_periods):
        edges.append(edges[-1] + 1.5 * period)
    while edges[-1] < settled_after:
        edges.append(edges[-1] + period)
    time = np.sort(np.concatenate([np.array(edges) - 0.1e-9, np.array(edges) + 0.1e-9,
                                   np.array(edges) + period / 2 - 0.1e-9,
                                   np.array(edges) + period / 2 + 0.1e-9, [0.0]]))
    value = np.zeros_like(time)
    for edge in edges:
        value[(time > edge) & (time < edge + period / 2)] = 1.8
    return time, value, edges


def test_start_time_known_answer():
    time, value, edges = chirp_start(100e-9, 2, 50e-9, 2e-6)
    # third period is the first good one: it ends at edge index 3
    assert measure.start_time(time, value, 0.9, 100e-9) == pytest.approx(edges[3] - 100e-9, abs=0.5e-9)


def test_start_time_ignores_edges_before_enable():
    time, value, edges = chirp_start(100e-9, 0, 50e-9, 2e-6)
    assert measure.start_time(time, value, 0.9, 100e-9) == pytest.approx(edges[1] - 100e-9, abs=0.5e-9)


def test_start_time_fails_without_oscillation():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        measure.start_time(time, np.zeros(100), 0.9, 0.1e-6)


# phase margin

def two_pole_loop(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_known_answer():
    frequency = np.logspace(2, 9, 2000)
    loop = two_pole_loop(frequency, 1000.0, 1e3, 1e9)
    # unity near 1 MHz, far below the second pole: about 90 degrees
    assert measure.phase_margin(frequency, loop) == pytest.approx(90 - math.degrees(math.atan(1e6 / 1e9)), abs=0.5)


def test_phase_margin_second_pole_at_unity():
    frequency = np.logspace(2, 9, 4000)
    loop = two_pole_loop(frequency, 1000.0, 1e3, 1e6)
    # exact unity of a two-pole loop with poles 1 kHz and 1 MHz and gain 1000
    a, b = 1e3**2, 1e6**2
    f0 = math.sqrt((-(a + b) + math.sqrt((a + b)**2 + 4 * a * b * (1000.0**2 - 1))) / 2)
    expected = 180 - math.degrees(math.atan(f0 / 1e3) + math.atan(f0 / 1e6))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.5)


def test_phase_margin_sign_flip_fails():
    frequency = np.logspace(2, 9, 2000)
    loop = -two_pole_loop(frequency, 1000.0, 1e3, 1e9)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, loop)


@pytest.mark.parametrize("frequency, loop", [
    (np.logspace(2, 9, 50), np.full(50, 0.5 + 0j)),
    (np.logspace(2, 9, 50), np.full(50, 10 + 0j)),
    (np.logspace(2, 9, 50)[::-1], np.full(50, 10 + 0j)),
    (np.logspace(2, 9, 50), np.full(49, 10 + 0j)),
])
def test_phase_margin_bad_input_fails(frequency, loop):
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, loop)


# loop gain file

def test_loop_gain_file(tmp_path):
    from aurvo import stability
    frequency = np.logspace(2, 9, 500)
    loop = two_pole_loop(frequency, 1000.0, 1e3, 1e9)
    path = tmp_path / "loopgain.txt"
    path.write_text("".join(f"{f:.6e} {t.real:.9e} {t.imag:.9e}\n" for f, t in zip(frequency, loop)))
    frequency, loop = stability.read_loop_gain(path)
    assert measure.phase_margin(frequency, loop) == pytest.approx(89.9, abs=0.5)


@pytest.mark.parametrize("text", ["", "1e3 2.0\n", "1e3 2.0 x\n2e3 1 0\n"])
def test_loop_gain_file_garbled(tmp_path, text):
    from aurvo import stability
    path = tmp_path / "loopgain.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        stability.read_loop_gain(path)


def test_loop_gain_file_missing(tmp_path):
    from aurvo import stability
    with pytest.raises(measure.MeasureError):
        stability.read_loop_gain(tmp_path / "loopgain.txt")


# input steps

def test_steps_hold_and_step():
    from aurvo import circuit
    points = circuit.steps([0.1, 0.35, 0.6], 1e-6, 2e-6)
    assert points[0] == (0, 0.1)
    assert points[1:3] == [(1e-6, 0.1), (1e-6 + 0.5e-9, 0.35)]
    assert points[3:] == [(3e-6, 0.35), (3e-6 + 0.5e-9, 0.6)]


def test_read_columns_gives_each_column(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("1 2 3\n\n4 5 6\n")
    first, second, third = measure.read_columns(table, ("a", "b", "c"))
    assert list(first) == [1, 4] and list(third) == [3, 6]
    for text in ("1 2\n3 4\n", "1 2 x\n4 5 6\n", "1 2 3\n"):
        table.write_text(text)
        with pytest.raises(MeasureError):
            measure.read_columns(table, ("a", "b", "c"))
