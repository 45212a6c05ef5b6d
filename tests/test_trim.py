import io

import pytest

from aurvo import trim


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
    assert len(calls) == len(set(calls)) <= 8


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
