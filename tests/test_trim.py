import io

import pytest

from aurvo import trim


def fake_ring(monkeypatch, frequency_of_code):
    calls = []

    def ring_frequency(setting, code):
        calls.append(code)
        return frequency_of_code(code)

    monkeypatch.setattr(trim, "ring_frequency", ring_frequency)
    return calls


def linear(base_hz, step):
    return lambda code: base_hz * (1 + step * code)


@pytest.mark.parametrize("base", [22e6, 25e6, 28e6, 31.5e6])
def test_search_finds_closest_code(monkeypatch, base):
    law = linear(base, 1 / 28)
    calls = fake_ring(monkeypatch, law)
    code, frequency = trim.search(None, log=io.StringIO())
    best = min(range(32), key=lambda c: abs(law(c) - 32e6))
    assert code == best
    assert frequency == law(best)
    assert len(calls) == len(set(calls)) <= 8


def test_search_picks_upper_neighbour(monkeypatch):
    # 32 MHz lies just below code 9 and far above code 8
    law = lambda code: 32e6 * (1 + 0.03 * (code - 9)) + 0.1e6
    fake_ring(monkeypatch, law)
    code, _ = trim.search(None, log=io.StringIO())
    assert code == 9


def test_search_reports_too_fast(monkeypatch):
    fake_ring(monkeypatch, linear(34e6, 1 / 28))
    with pytest.raises(trim.TrimError) as caught:
        trim.search(None, log=io.StringIO())
    assert caught.value.code == 0
    assert caught.value.frequency == pytest.approx(34e6)
    assert "code 0" in str(caught.value) and "+6.25%" in str(caught.value)


def test_search_reports_too_slow(monkeypatch):
    fake_ring(monkeypatch, linear(14e6, 1 / 28))
    with pytest.raises(trim.TrimError) as caught:
        trim.search(None, log=io.StringIO())
    assert caught.value.code == 31
    assert caught.value.frequency < 32e6 * 0.98
