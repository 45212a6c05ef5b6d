import math

import numpy as np
import pytest

from aurvo import input_noise
from aurvo.measure import MeasureError

FREQUENCY = 6.25 * 10 ** (np.arange(81) / 20)
GAIN = 4e-2


def waves(flicker, white, resistor=1e-16):
    """Output spectra (V^2/Hz) of one 1/f generator, one white generator and one poly resistor."""
    referred_flicker = flicker / FREQUENCY
    total = referred_flicker + white + resistor
    return {
        "frequency": FREQUENCY,
        "inoise_spectrum": total,
        "onoise_spectrum": total * GAIN,
        "onoise.m.xinput.xmp_f1.msky130_fd_pr__pfet_01v8_lvt.1overf": referred_flicker * GAIN,
        "onoise.m.xinput.xmp_f1.msky130_fd_pr__pfet_01v8_lvt.id": np.full_like(FREQUENCY, white * GAIN),
        "onoise_r.xinput.xr_a.x0.rbody_thermal": np.full_like(FREQUENCY, resistor * GAIN),
    }


def band(flicker, white):
    low, high = input_noise.BAND
    return flicker * math.log(high / low) + white * (high - low)


def test_band_integral_known_answer():
    density = 3e-11 / FREQUENCY + 2e-14
    expected = band(3e-11, 2e-14)
    assert input_noise.band_integral(FREQUENCY, density) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("flicker, white", [(4e-11, 1e-15), (1e-12, 3e-14)])
def test_white_and_flicker_apart_in_either_order(flicker, white):
    found = input_noise.figures(waves(flicker, white, resistor=1e-16))
    white_total = white + 1e-16
    assert found["noise_total_uv_rms"] == pytest.approx(1e6 * math.sqrt(band(flicker, white_total)), rel=1e-3)
    assert found["noise_white_uv_rms"] == pytest.approx(1e6 * math.sqrt(band(0, white_total)), rel=1e-3)
    assert found["noise_flicker_uv_rms"] == pytest.approx(1e6 * math.sqrt(band(flicker, 0)), rel=1e-3)
    assert found["noise_resistor_uv_rms"] == pytest.approx(1e6 * math.sqrt(band(0, 1e-16)), rel=1e-3)


def test_spectrum_must_cover_the_band():
    short = FREQUENCY[FREQUENCY < 3e4]
    with pytest.raises(MeasureError):
        input_noise.band_integral(short, np.ones_like(short))


def test_missing_generators_fail():
    spectra = waves(1e-12, 1e-14)
    del spectra["onoise_r.xinput.xr_a.x0.rbody_thermal"]
    with pytest.raises(MeasureError):
        input_noise.figures(spectra)
    spectra = waves(1e-12, 1e-14)
    del spectra["onoise.m.xinput.xmp_f1.msky130_fd_pr__pfet_01v8_lvt.1overf"]
    with pytest.raises(MeasureError):
        input_noise.figures(spectra)


def test_garbled_spectrum_fails():
    spectra = waves(1e-12, 1e-14)
    spectra["inoise_spectrum"] = spectra["inoise_spectrum"].copy()
    spectra["inoise_spectrum"][5] = np.nan
    with pytest.raises(MeasureError):
        input_noise.figures(spectra)


def test_missing_or_garbled_rawfile_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert input_noise.main() == 1
    (tmp_path / "input_noise.raw").write_bytes(b"Title: noise\nNo. Variables: 3\n")
    assert input_noise.main() == 1
