"""Figures taken from simulated waveforms."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _arrays(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, value


def read_columns(path, names):
    """A whitespace table that ngspice's wrdata writes, one array for each of names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: expected {', '.join(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as exc:
            raise MeasureError(f"{path}:{number}: {exc}") from exc
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    return tuple(np.array(rows).T)


def crossings(time, value, level, edge="rise"):
    """Interpolated times where value crosses level on the given edge."""
    time, value = _arrays(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    share = (level - v0) / (v1 - v0)
    return t0 + share * (t1 - t0)


def frequency(time, value, level, start=None, stop=None, min_periods=3):
    """Mean frequency from rising crossings inside [start, stop]."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < min_periods + 1:
        raise MeasureError(f"only {edges.size} rising edges, {min_periods + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def peak_to_peak(time, value, start, stop):
    time, value = _arrays(time, value)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples inside the window")
    return float(value[inside].max() - value[inside].min())


def local_gains(inputs, frequencies):
    """Slope between each pair of adjacent points, sorted by input."""
    inputs = np.asarray(inputs, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if inputs.shape != frequencies.shape or inputs.size < 2:
        raise MeasureError("need two or more (input, frequency) pairs")
    order = np.argsort(inputs)
    inputs, frequencies = inputs[order], frequencies[order]
    step = np.diff(inputs)
    if np.any(step <= 0):
        raise MeasureError("inputs repeat")
    return np.diff(frequencies) / step


def variation_pct(values):
    """(largest - smallest) / smallest, in percent."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("need two or more values")
    smallest = values.min()
    if not smallest > 0:
        raise MeasureError("smallest value is not positive")
    return float(100 * (values.max() - smallest) / smallest)


def start_time(time, value, level, t_enable, settled_periods=3, tolerance=0.05):
    """Enable to the end of the first period within tolerance of the settled period.

    The settled period is the mean of the last settled_periods periods of the record.
    """
    edges = crossings(time, value, level, "rise")
    edges = edges[edges > t_enable]
    if edges.size < settled_periods + 2:
        raise MeasureError(f"only {edges.size} rising edges after enable")
    periods = np.diff(edges)
    settled = periods[-settled_periods:].mean()
    good = np.nonzero(np.abs(periods - settled) <= tolerance * settled)[0]
    return float(edges[good[0] + 1] - t_enable)


def phase_margin(frequency_hz, loop_gain):
    """Phase margin in degrees at the first unity crossing of |T|.

    loop_gain is the complex loop gain T with the sign convention that a
    stable negative-feedback loop has T near +|T| at low frequency.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency_hz.ndim != 1 or frequency_hz.shape != loop_gain.shape or frequency_hz.size < 2:
        raise MeasureError("frequency and loop gain must be 1-D arrays of one length")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain holds a non-finite value")
    if np.any(np.diff(frequency_hz) <= 0):
        raise MeasureError("frequency is not increasing")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    if abs(loop_gain[0].imag) > loop_gain[0].real:
        raise MeasureError("loop gain at the lowest frequency is not near +|T|: check its sign")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to unity")
    k = below[0]
    phase = np.unwrap(np.angle(loop_gain[: k + 1]))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = -y0 / (y1 - y0)
    phase_at_unity = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(180 + math.degrees(phase_at_unity))


def inl_pct_fs(inputs, codes, full_scale=256, lowest=0, highest=255):
    """Largest distance of a code from the least-squares line over the unclamped codes.

    Codes at the clamps (lowest, highest) are left out of the line and the result.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.ndim != 1 or inputs.shape != codes.shape:
        raise MeasureError("inputs and codes must be 1-D arrays of one length")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise MeasureError("inputs or codes hold a non-finite value")
    inside = (codes > lowest) & (codes < highest)
    if np.count_nonzero(inside) < 3 or np.ptp(inputs[inside]) == 0:
        raise MeasureError("fewer than three unclamped codes at distinct inputs")
    slope, intercept = np.polyfit(inputs[inside], codes[inside], 1)
    error = codes[inside] - (slope * inputs[inside] + intercept)
    return float(100 * np.abs(error).max() / full_scale)


def mean(time, value, start, stop):
    """Time average of value over [start, stop]."""
    time, value = _arrays(time, value)
    if not stop > start:
        raise MeasureError("window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window reaches outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))
