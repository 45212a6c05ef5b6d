import numpy as np
import pytest

from aurvo import convert


def square(time, period, start, stop, vdd=1.8):
    """A logic wave that is high for the first half of each period from start to stop."""
    phase = np.mod(time - start, period) < period / 2
    return np.where((time >= start) & (time < stop) & phase, vdd, 0.0)


def bench_waves(fout_hz, stop=14e-6, step=0.25e-9):
    time = np.arange(0, stop, step)
    clk = square(time, convert.CLOCK_PERIOD, convert.CLOCK_START, stop)
    reset_low = (time >= 50e-9) & (time < convert.RESET_RELEASE)
    return {
        "time": time,
        "v(fbuf)": square(time, 1 / fout_hz, convert.EN_RISE + 0.1e-6, stop),
        "v(clk)": clk,
        "v(rst_n)": np.where(reset_low, 0.0, 1.8),
        "v(en)": np.where(time >= convert.EN_RISE, 1.8, 0.0),
    }


def test_logic_events_are_ordered_edges():
    events = convert.logic_events(bench_waves(32e6), 0.9)
    times = [t for t, _, _ in events]
    assert times == sorted(times)
    en = [(t, level) for t, pin, level in events if pin == 3]
    assert len(en) == 1 and en[0][1] == 1
    # the crossing lies within one sample of the step, plus the input delay
    assert abs(en[0][0] - (convert.EN_RISE + convert.INPUT_DELAY_S) * 1e12) <= 250
    reset = [level for _, pin, level in events if pin == 2]
    assert reset == [0, 1]


def test_replay_counts_the_first_window(tmp_path):
    convert.compile_counter(tmp_path)
    # 32 MHz gives 256 edges in a window, so the first code is 128
    codes = convert.count(tmp_path, convert.logic_events(bench_waves(32e6), 0.9))
    assert [code for code, _ in codes] == [128]
    # 40 MHz gives 320 edges, code 192; a stopped ring reads 0
    assert [c for c, _ in convert.count(tmp_path, convert.logic_events(bench_waves(40e6), 0.9))] == [192]
    assert [c for c, _ in convert.count(tmp_path, convert.logic_events(bench_waves(1e3), 0.9))] == [0]


def test_chop_schedule_toggles_where_each_window_closes():
    closing = convert.FIRST_WINDOW - convert.SAMPLE_LAG + convert.WINDOW
    edges = convert.chop_schedule(2, 22e-6)
    assert edges == pytest.approx([closing + convert.CHOP_LAG,
                                   closing + convert.WINDOW + convert.CHOP_LAG])
    assert abs(edges[0] - 9.1e-6) < 1e-9
    assert convert.chop_schedule(2, closing - 1e-9) == []


def test_chop_check_needs_every_edge_in_place(tmp_path):
    bench = [11.1e-6, 19.1e-6]
    convert.check_chop(tmp_path, [11.1002e-6, 19.1001e-6], bench)
    for counter in ([11.1e-6], [11.1e-6, 19.1e-6, 27.1e-6], [12.1e-6, 19.1e-6],
                    [11.1e-6, 18.1e-6], [19.1e-6, 11.1e-6]):
        with pytest.raises(convert.ngspice.SimulationError):
            convert.check_chop(tmp_path, counter, bench)


def test_replay_on_a_run_cut_after_the_closing_sample(tmp_path):
    convert.compile_counter(tmp_path)
    closing = convert.FIRST_WINDOW - convert.SAMPLE_LAG + convert.WINDOW
    code_out = convert.FIRST_WINDOW + convert.WINDOW + 0.6 * convert.CLOCK_PERIOD
    for fout_hz, expected in ((32e6, 128), (40e6, 192)):
        full = convert.logic_events(bench_waves(fout_hz), 0.9)
        cut = convert.logic_events(bench_waves(fout_hz, stop=closing + convert.ANALOG_MARGIN), 0.9)
        extended = convert.extend_clock(cut, code_out)
        assert [c for c, _ in convert.count(tmp_path, extended)] == [expected]
        assert convert.count(tmp_path, extended) == convert.count(tmp_path, full)[:1]
        # the fixture's edges lie on a 0.25 ns grid
        clk = [(t, level) for t, pin, level in extended if pin == 1 and t > closing * 1e12]
        reference = [(t, level) for t, pin, level in full
                     if pin == 1 and closing * 1e12 < t <= code_out * 1e12]
        assert [level for _, level in clk] == [level for _, level in reference]
        assert np.allclose([t for t, _ in clk], [t for t, _ in reference], atol=300, rtol=0)


def test_clock_extension_needs_both_clk_edges():
    events = [(t, pin, level) for t, pin, level in convert.logic_events(bench_waves(32e6), 0.9)
              if not (pin == 1 and level == 0)]
    with pytest.raises(convert.ngspice.SimulationError):
        convert.extend_clock(events, 12e-6)
    with pytest.raises(convert.ngspice.SimulationError):
        convert.extend_clock([], 12e-6)
