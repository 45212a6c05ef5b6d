import io

import numpy as np
import pytest

from aurvo import circuit, trim


def fake_ring(frequency_of_code):
    calls = []

    def ring_frequency(code):
        calls.append(code)
        return frequency_of_code(code)

    return ring_frequency, calls


def linear(base_hz, step):
    return lambda code: base_hz * (1 + step * code)


@pytest.mark.parametrize("base", [22e6, 25e6, 28e6, 31.5e6])
def test_search_finds_closest_code(base):
    law = linear(base, 1 / 28)
    ring, calls = fake_ring(law)
    code, frequency = trim.search(None, log=io.StringIO(), frequency_of=ring)
    best = min(range(32), key=lambda c: abs(law(c) - 32e6))
    assert code == best
    assert frequency == law(best)
    # five search steps, and at most one side of the last step not measured yet
    assert len(calls) == len(set(calls)) <= 6


def test_search_picks_upper_neighbour():
    # 32 MHz lies just below code 9 and far above code 8
    law = lambda code: 32e6 * (1 + 0.03 * (code - 9)) + 0.1e6
    ring, _ = fake_ring(law)
    code, _ = trim.search(None, log=io.StringIO(), frequency_of=ring)
    assert code == 9


def test_search_reports_too_fast():
    ring, _ = fake_ring(linear(34e6, 1 / 28))
    with pytest.raises(trim.TrimError) as caught:
        trim.search(None, log=io.StringIO(), frequency_of=ring)
    assert caught.value.code == 0
    assert caught.value.frequency == pytest.approx(34e6)
    assert "code 0" in str(caught.value) and "+6.25%" in str(caught.value)


def test_search_reports_too_slow():
    ring, _ = fake_ring(linear(14e6, 1 / 28))
    with pytest.raises(trim.TrimError) as caught:
        trim.search(None, log=io.StringIO(), frequency_of=ring)
    assert caught.value.code == 31
    assert caught.value.frequency < 32e6 * 0.98


class FakeSession:
    """Stands in for the ngspice session: fout's frequency follows the last chop level."""

    def __init__(self, low_hz, high_hz, vdd=1.8):
        self.frequencies = {0.0: low_hz, vdd: high_hz}
        self.chop = 0.0
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        if text.startswith("alter vchop dc = "):
            self.chop = float(text.split("=")[1])

    def transient(self, step, stop, names):
        time = np.arange(0, stop, step / 4)
        period = 1 / self.frequencies[self.chop]
        return {"time": time, "v(fbuf)": np.where(np.mod(time, period) < period / 2, 1.8, 0.0)}


def rig(chop_en, low_hz, high_hz):
    setting = circuit.Setting("tt", None, None, None, 1.8, 27.0, chop_en)
    made = trim.Rig.__new__(trim.Rig)
    made.setting = setting
    made.session = FakeSession(low_hz, high_hz)
    return made


@pytest.mark.parametrize("low, high", [(30e6, 34e6), (34e6, 30e6)])
def test_chopped_trim_takes_the_mean_of_both_states(low, high, capsys):
    chopped = rig(True, low, high)
    assert chopped.frequency(9) == pytest.approx(32e6, rel=2e-3)
    alters = [text for text in chopped.session.commands if text.startswith("alter vchop")]
    assert alters == ["alter vchop dc = 0", "alter vchop dc = 1.8"]
    assert "chop low" in capsys.readouterr().err


def test_unchopped_trim_leaves_chop_low():
    plain = rig(False, 30e6, 34e6)
    assert plain.frequency(9) == pytest.approx(30e6, rel=2e-3)
    assert not any(text.startswith("alter vchop") for text in plain.session.commands)
