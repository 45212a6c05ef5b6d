"""Input-referred noise of the V-to-I loop from the spectra that benches/input_noise.sp writes.

The 1/f part is the sum of every generator that ngspice names 1overf, MOSFETs and poly
resistors alike. The white part is the rest of the total.
"""

import os
import sys
from pathlib import Path

import numpy as np

from aurvo import measure, ngspice

BAND = (10.0, 62.5e3)


def band_integral(frequency, density, start=BAND[0], stop=BAND[1]):
    """Integral of a density over [start, stop], each interval taken as a power law."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise measure.MeasureError("frequency and density must be 1-D arrays of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise measure.MeasureError("spectrum holds a non-finite value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise measure.MeasureError("frequency is not positive and increasing")
    if np.any(density < 0):
        raise measure.MeasureError("negative noise density")
    if frequency[0] > start * (1 + 1e-9) or frequency[-1] < stop * (1 - 1e-9):
        raise measure.MeasureError(f"spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                                   f"not {start:g} to {stop:g} Hz")
    total = 0.0
    for f0, f1, s0, s1 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        low, high = max(f0, start), min(f1, stop)
        if high <= low:
            continue
        if s0 == 0 or s1 == 0:
            slope = (s1 - s0) / (f1 - f0)
            total += (s0 + slope * (low - f0) + s0 + slope * (high - f0)) / 2 * (high - low)
            continue
        exponent = np.log(s1 / s0) / np.log(f1 / f0)
        at_low = s0 * (low / f0) ** exponent
        if abs(exponent + 1) < 1e-9:
            total += at_low * low * np.log(high / low)
        else:
            total += at_low * low / (exponent + 1) * ((high / low) ** (exponent + 1) - 1)
    return float(total)


def figures(waves):
    """Input-referred rms noise in uV over the band: total, white, 1/f and the poly resistors."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in waves:
            raise measure.MeasureError(f"no vector {name}")
    frequency = np.asarray(waves["frequency"], dtype=float)
    output = np.asarray(waves["onoise_spectrum"], dtype=float)
    referred = np.asarray(waves["inoise_spectrum"], dtype=float)
    if np.any(referred <= 0) or np.any(output <= 0):
        raise measure.MeasureError("total noise density is not positive")
    gain = output / referred

    flicker = [name for name in waves if name.startswith("onoise") and name.endswith("1overf")]
    resistors = [name for name in waves if name.startswith("onoise_r.") and name.endswith("_thermal")]
    if not flicker:
        raise measure.MeasureError("no 1/f generator in the spectra")
    if not resistors:
        raise measure.MeasureError("no resistor generator in the spectra")
    flicker_in = sum(np.asarray(waves[name], dtype=float) for name in flicker) / gain
    resistor_in = sum(np.asarray(waves[name], dtype=float) for name in resistors) / gain
    white_in = referred - flicker_in
    if np.any(white_in < -1e-6 * referred):
        raise measure.MeasureError("1/f generators exceed the total")
    white_in = np.clip(white_in, 0, None)

    def rms_uv(density):
        return 1e6 * np.sqrt(band_integral(frequency, density))

    result = {"noise_total_uv_rms": rms_uv(referred),
              "noise_white_uv_rms": rms_uv(white_in),
              "noise_flicker_uv_rms": rms_uv(flicker_in),
              "noise_resistor_uv_rms": rms_uv(resistor_in)}
    if not result["noise_resistor_uv_rms"] > 0:
        raise measure.MeasureError("the poly resistors make no thermal noise")
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "input_noise.raw"
    try:
        if not path.is_file():
            raise measure.MeasureError(f"{path}: missing")
        found = figures(ngspice.read_raw(path))
    except (measure.MeasureError, ngspice.SimulationError) as exc:
        print(f"input_noise: {exc}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
