import os
import re

import numpy as np
import pytest

from aurvo import circuit, fit, measure, model, ngspice
from aurvo.measure import MeasureError
from aurvo.model import CHAIN_INPUTS, parameters_text, parse_model_log


# inl

def test_inl_of_a_line_is_zero():
    vin = np.linspace(0.1, 0.6, 200)
    codes = np.clip(np.round(700 * (vin - 0.17)), 0, 255)
    assert measure.inl_pct_fs(vin, codes) < 0.25


def test_inl_known_bump():
    vin = np.linspace(0.2, 0.5, 301)
    codes = 10 + 800 * (vin - 0.2)
    codes[150] += 5.12
    # the bump pulls the line by a little, so the figure sits just under 2% of 256
    assert measure.inl_pct_fs(vin, codes) == pytest.approx(2.0, rel=0.02)


def test_inl_leaves_clamped_codes_out():
    vin = np.linspace(0.1, 0.6, 501)
    codes = np.clip(700 * (vin - 0.17), 0, 255)
    assert measure.inl_pct_fs(vin, codes) < 1e-6


def test_inl_order_of_points_does_not_matter():
    vin = np.linspace(0.2, 0.5, 31)
    codes = 5 + 700 * (vin - 0.2) + 3 * np.sin(20 * vin)
    forward = measure.inl_pct_fs(vin, codes)
    assert measure.inl_pct_fs(vin[::-1], codes[::-1]) == pytest.approx(forward)


def test_inl_refuses_too_few_codes():
    with pytest.raises(MeasureError):
        measure.inl_pct_fs([0.1, 0.2, 0.3], [0, 255, 255])
    with pytest.raises(MeasureError):
        measure.inl_pct_fs([0.1, 0.2], [1, 2, 3])


# mean

def test_mean_of_a_ramp_and_a_window():
    time = np.linspace(0, 1, 101)
    assert measure.mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        measure.mean(time, time, 0.5, 1.5)
    with pytest.raises(MeasureError):
        measure.mean(time, time, 0.5, 0.5)


# input stage

def test_input_stage_recovers_its_parameters():
    stage = fit.InputStage(73e3, 0.002, 0.5, 6.0e-6, 12.0)
    vin = np.arange(0, 1.8001, 0.025)
    ictl = stage.ictl(vin)
    found = fit.input_stage(vin, ictl, 73e3)
    assert found.mirror_ratio == pytest.approx(0.5, rel=2e-3)
    assert found.offset_v == pytest.approx(0.002, abs=3e-4)
    assert found.ictl_max_a == pytest.approx(ictl.max())
    assert np.abs(found.ictl(vin) - ictl).max() < 0.01 * ictl.max()


def chopped_curves(offset_low, offset_high, mirror_high=0.5):
    vin = np.arange(0, 1.8001, 0.025)
    low = fit.InputStage(73e3, offset_low, 0.5, 6.0e-6, 12.0).ictl(vin)
    high = fit.InputStage(73e3, offset_high, mirror_high, 6.0e-6, 12.0).ictl(vin)
    return vin, low, high


@pytest.mark.parametrize("offset_low, offset_high", [(-0.002, 0.0025), (0.003, -0.001)])
def test_chopped_input_stage_finds_both_offsets(offset_low, offset_high):
    vin, low, high = chopped_curves(offset_low, offset_high)
    stage, alone = fit.chopped_input_stage(vin, low, high, 73e3)
    assert stage.offset_v == pytest.approx(offset_low, abs=3e-4)
    assert stage.offset_chop_v == pytest.approx(offset_high, abs=3e-4)
    assert stage.offset_chop_v - stage.offset_v == pytest.approx(offset_high - offset_low, abs=1e-5)
    assert alone.offset_v == pytest.approx(offset_high, abs=3e-4)
    assert stage.mirror_ratio == pytest.approx(alone.mirror_ratio, rel=1e-3)
    inside = (vin >= 0.1) & (vin <= 0.6)
    assert np.abs(stage.ictl(vin[inside], chop=1) / high[inside] - 1).max() < 2e-3
    assert np.abs(stage.ictl(vin[inside]) / low[inside] - 1).max() < 2e-3


def test_chopped_input_stage_keeps_the_low_state_slope():
    vin, low, high = chopped_curves(0.001, 0.001, mirror_high=0.51)
    stage, alone = fit.chopped_input_stage(vin, low, high, 73e3)
    assert stage.mirror_ratio == pytest.approx(0.5, rel=2e-3)
    assert alone.mirror_ratio == pytest.approx(0.51, rel=2e-3)


def test_unchopped_stage_has_one_offset():
    stage = fit.InputStage(73e3, 0.002, 0.5, 6.0e-6, 12.0)
    assert stage.offset_chop_v == 0.002
    assert stage.ictl(0.35, chop=1) == stage.ictl(0.35)


def test_chopped_input_stage_refuses_bad_curves():
    vin, low, high = chopped_curves(0.0, 0.0)
    with pytest.raises(MeasureError):
        fit.chopped_input_stage(vin, low, high[:-1], 73e3)
    high[10] = np.nan
    with pytest.raises(MeasureError):
        fit.chopped_input_stage(vin, low, high, 73e3)
    with pytest.raises(MeasureError):
        fit.chopped_input_stage(vin, low, 1e-6 - low, 73e3)


def test_input_stage_refuses_a_falling_curve():
    vin = np.linspace(0, 1, 41)
    with pytest.raises(MeasureError):
        fit.input_stage(vin, 1e-6 - 1e-6 * vin, 73e3)
    with pytest.raises(MeasureError):
        fit.input_stage(vin, vin * 1e-5, -1.0)


# dac

def test_dac_recovers_ratio_and_offset():
    ictl = np.linspace(0.7e-6, 4.1e-6, 10)
    tail = 1.5 * (1 + 17 / 28) * ictl + 90e-9
    m0, offset = fit.dac(ictl, tail, 17, (0, 1))
    assert m0 == pytest.approx(1.5)
    assert offset == pytest.approx(90e-9, rel=1e-6)


def test_dac_code_matters():
    ictl = np.linspace(1e-6, 4e-6, 5)
    low, _ = fit.dac(ictl, 2 * ictl, 0, (0, 1))
    high, _ = fit.dac(ictl, 2 * ictl, 28, (0, 1))
    assert low == pytest.approx(2 * high)
    with pytest.raises(MeasureError):
        fit.dac(ictl, 2 * ictl, 32, (0, 1))


# ring

def test_ring_recovers_the_held_swing_law():
    truth = fit.Ring(5.5e12, -0.15e-6, 0.2e-9)
    tail = np.geomspace(1.8e-6, 11e-6, 10)
    found = fit.ring(tail, truth.held(tail))
    assert found.gain_hz_per_a == pytest.approx(5.5e12, rel=0.01)
    assert found.offset_a == pytest.approx(-0.15e-6, abs=0.01e-6)
    assert found.stage_delay_s == pytest.approx(0.2e-9, rel=0.05)
    assert found.deficit_hz == 0.0


def test_ring_finds_the_low_tail_deficit():
    truth = fit.Ring(5.5e12, -0.15e-6, 0.2e-9, 0.8e6, 1.8e-6, 0.5e-6)
    tail = np.geomspace(1.8e-6, 11e-6, 10)
    frequency = truth.frequency(tail)
    found = fit.ring(tail, frequency)
    assert np.abs(found.frequency(tail) / frequency - 1).max() < 0.005
    assert found.deficit_hz == pytest.approx(0.8e6, rel=0.3)


def test_ring_refuses_bad_curves():
    with pytest.raises(MeasureError):
        fit.ring([1e-6, 2e-6], [1e6, 2e6])
    tail = np.geomspace(1.8e-6, 11e-6, 8)
    with pytest.raises(MeasureError):
        fit.ring(tail, -tail * 5e12)


# model log

def model_log(windows=((0, 0.1), (128, 0.35), (255, 0.6)), states=(0,)):
    lines = [f"point {state} {vin:.6f} {30e6 + vin * 1e7 + state * 1e5:.9e}"
             for vin in CHAIN_INPUTS for state in states]
    lines += [f"window {code} {vin:.6f}" for code, vin in windows]
    lines += ["done", "benches/model_tb.sv:107: $finish called at 1 (1ps)"]
    return "\n".join(lines) + "\n"


def test_model_log_reads_points_and_windows():
    points, windows = parse_model_log(model_log())
    assert list(points) == [0]
    assert points[0][0.31] == pytest.approx(30e6 + 3.1e6)
    assert windows == [(0, 0.1), (128, 0.35), (255, 0.6)]


def test_model_log_reads_both_chop_states():
    points, _ = parse_model_log(model_log(states=(0, 1)), states=(0, 1))
    assert points[0][0.51] == pytest.approx(30e6 + 5.1e6)
    assert points[1][0.51] == pytest.approx(30e6 + 5.1e6 + 1e5)
    swapped, _ = parse_model_log(model_log(states=(1, 0)), states=(0, 1))
    assert swapped == points


def test_model_log_refuses_a_missing_or_stray_chop_state():
    with pytest.raises(ngspice.SimulationError):
        parse_model_log(model_log(), states=(0, 1))
    with pytest.raises(ngspice.SimulationError):
        parse_model_log(model_log(states=(0, 1)))
    with pytest.raises(ngspice.SimulationError):
        parse_model_log(model_log().replace("point 0 0.310000", "point x 0.310000"))


def test_model_log_refuses_garbled_or_short_logs():
    with pytest.raises(ngspice.SimulationError):
        parse_model_log(model_log().replace("window 128", "window x"))
    with pytest.raises(ngspice.SimulationError):
        parse_model_log(model_log(windows=()))
    with pytest.raises(ngspice.SimulationError):
        parse_model_log("\n".join(model_log().splitlines()[1:]))
    with pytest.raises(ngspice.SimulationError):
        parse_model_log(model_log().replace("point 0 0.110000", "point 0.110000"))


# model parameters

def test_parameters_carry_the_strap_and_both_offsets():
    ring = fit.Ring(5.5e12, -0.15e-6, 0.2e-9)
    unchopped = fit.InputStage(73e3, -0.002, 0.5, 6.0e-6, 12.0)
    text = parameters_text(unchopped, 1.5, 90e-9, ring, 17)
    assert "localparam real OFFSET_CHOP_V = -0.002;" in text
    assert "localparam bit CHOP_EN = 1'b0;" in text
    chopped = fit.InputStage(73e3, -0.002, 0.5, 6.0e-6, 12.0, 0.0015)
    text = parameters_text(chopped, 1.5, 90e-9, ring, 17, chop_en=True)
    assert "localparam real OFFSET_V = -0.002;" in text
    assert "localparam real OFFSET_CHOP_V = 0.0015;" in text
    assert "localparam bit CHOP_EN = 1'b1;" in text


# input sweep

def sweep_setting(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    return circuit.Setting(corner="tt", header=header, netlist=tmp_path / "cells.spice",
                           folder=tmp_path, vdd=1.8, temp=27)


def fake_transient(monkeypatch, tau, leave_out=()):
    """A stage that follows vin/R with one pole, in place of ngspice."""
    decks = []

    def run(text, folder, name, timeout_s):
        decks.append(text)

    def read_raw(path):
        words = re.search(r"^vinput vin 0 pwl\((.*)\)$", decks[-1], re.M)[1].split()
        times, values = np.array(words[::2], float), np.array(words[1::2], float)
        stop = float(re.search(r"^tran \S+ (\S+)", decks[-1], re.M)[1])
        time = np.linspace(0, stop, int(stop / 1e-6) + 1)
        vin = np.interp(time, times, values)
        top = np.empty_like(vin)
        top[0] = vin[0]
        share = 1 - np.exp(-(time[1] - time[0]) / tau)
        for index in range(1, time.size):
            top[index] = top[index - 1] + share * (vin[index] - top[index - 1])
        waves = {"time": time, "v(vin)": vin, "v(xinput.top)": top, "i(vmeter_ictl)": top / 147e3}
        for device in model.PASS_DEVICES:
            waves[f"i({model._pass_current(device).lower()})"] = top / 294e3
        return {name: wave for name, wave in waves.items() if name not in leave_out}

    monkeypatch.setattr(model.ngspice, "run", run)
    monkeypatch.setattr(model.ngspice, "read_raw", read_raw)
    return decks


def test_block_sweep_reads_each_input_at_the_end_of_its_hold(tmp_path, monkeypatch):
    decks = fake_transient(monkeypatch, tau=20e-6)
    sweep = model.block_sweep(sweep_setting(tmp_path), 13)
    assert "\ntran " in decks[-1] and "\ndc " not in decks[-1]
    assert sweep["vin"] == pytest.approx(np.arange(73) * 0.025, abs=1e-12)
    assert sweep["ictl"] == pytest.approx(sweep["vin"] / 147e3, rel=1e-6, abs=1e-15)
    assert sweep["pass"] == pytest.approx(sweep["vin"] / 147e3, rel=1e-6, abs=1e-15)
    ends = model.block_sweep(sweep_setting(tmp_path), 13, (0.1, 0.6, 0.5), "span_ends")
    assert ends["vin"] == pytest.approx([0.1, 0.6])
    assert ends["top"] == pytest.approx([0.1, 0.6], rel=1e-6)


def test_block_sweep_refuses_an_unsettled_stage_or_a_missing_vector(tmp_path, monkeypatch):
    fake_transient(monkeypatch, tau=200e-6)
    with pytest.raises(ngspice.SimulationError, match="still moves"):
        model.block_sweep(sweep_setting(tmp_path), 13)
    fake_transient(monkeypatch, tau=20e-6, leave_out=("v(xinput.top)",))
    with pytest.raises(ngspice.SimulationError, match="no v\\(xinput.top\\)"):
        model.block_sweep(sweep_setting(tmp_path), 13)


def test_spare_cores_from_the_count_of_runnable_tasks(tmp_path):
    loadavg = tmp_path / "loadavg"
    loadavg.write_text("7.95 7.60 5.12 3/412 81234\n")
    assert model.spare_cores(loadavg) == (os.cpu_count() or 1) - 2
    loadavg.write_text("0.10 0.20 0.30 9/412 81234\n")
    assert model.spare_cores(loadavg) == (os.cpu_count() or 1) - 8
    for garbled in ("", "7.95 7.60 5.12 412 81234\n", "7.95 7.60 5.12 x/412 81234\n", "3/412\n"):
        loadavg.write_text(garbled)
        with pytest.raises(ValueError):
            model.spare_cores(loadavg)
