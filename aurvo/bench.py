"""Command benches of the macro: each trims at 27 C first, then measures at the corner."""

import dataclasses
import os
import sys

import numpy as np

from aurvo import circuit, measure, trim

MID = 0.35
TRANSFER_INPUTS = np.round(np.linspace(0.1, 0.6, 21), 4)


def trimmed(setting):
    return trim_result(setting)[0]


def trim_result(setting):
    """The production trim's code and its frequency at 27 C; out of range keeps the best code."""
    try:
        return trim.search(setting)
    except trim.TrimError as exc:
        print(f"{exc}; measuring at the best code", file=sys.stderr)
        return exc.code, exc.frequency


# idd sequence: pd high with en low and then en high at each input, then pd falls with en low
# at 0.1 V and en rises 8 us later (the datasheet's wake-up order), then en low and en high at
# each input in turn
IDD_INPUTS = ("0.1", "0.35", "0.6", "vdda")
PD_STATES = (("pd", "pd_current_en_low_ua"), ("pd_en_high", "pd_current_en_high_ua"))
PD_HOLD = 1e-6
PD_FALL = (2 * len(IDD_INPUTS) + 0.5) * PD_HOLD
WAKE_DELAY = 8e-6
WAKE_RUN = 2e-6
STEP_SETTLE = 1.5e-6
RUN = 1.5e-6
# start-up: en rises from the operating point with en low, and the settled period is read at
# the end of the record
STARTUP_EN = 0.1e-6
STARTUP_RECORD = 1.5e-6
# a window starts this long after its en edge, so the loops have settled
WINDOW_DELAY = 0.5e-6
COUNT_WINDOW = 8e-6
CODE_OFFSET = 128


def label(vin):
    return vin.replace(".", "p")


def idd_schedule(vdd):
    """Input points, en edges, and the (state, input, start, stop) of each current window."""
    volts = {name: (vdd if name == "vdda" else float(name)) for name in IDD_INPUTS}
    points, windows, en_edges = [(0, volts["0.1"])], [], []

    def step_to(time, name):
        points.extend([(time, points[-1][1]), (time + 0.5e-9, volts[name])])

    for index, name in enumerate(IDD_INPUTS):
        start = 2 * index * PD_HOLD
        if index:
            step_to(start, name)
        windows.append(("pd", name, start + PD_HOLD / 2, start + PD_HOLD))
        en_edges.append(start + PD_HOLD)
        windows.append(("pd_en_high", name, start + 1.5 * PD_HOLD, start + 2 * PD_HOLD))
        en_edges.append(start + 2 * PD_HOLD)
    step_to(2 * len(IDD_INPUTS) * PD_HOLD, "0.1")

    wake = PD_FALL + WAKE_DELAY
    windows.append(("en_low", "0.1", wake - 1e-6, wake))
    windows.append(("en_high", "0.1", wake + WINDOW_DELAY, wake + WAKE_RUN))
    en_edges.append(wake)
    time = wake + WAKE_RUN
    for name in IDD_INPUTS[1:]:
        step_to(time, name)
        en_edges.append(time)
        rise = time + STEP_SETTLE
        windows.append(("en_low", name, rise - 0.5e-6, rise))
        en_edges.append(rise)
        windows.append(("en_high", name, rise + WINDOW_DELAY, rise + RUN))
        time = rise + RUN
    return points, en_edges, windows, wake, time


def whole_periods(time, fbuf, level, start, stop):
    edges = measure.crossings(time, fbuf, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4:
        raise measure.MeasureError(f"ring not running from {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    return edges[0], edges[-1], (edges.size - 1) / (edges[-1] - edges[0])


def pd_figures(totals):
    """The pd-high current of each en state, largest over the inputs, and the larger of the two."""
    figures = {}
    for state, figure in PD_STATES:
        missing = [name for name in IDD_INPUTS if (state, name) not in totals]
        if missing:
            raise measure.MeasureError(f"no {state} current at {', '.join(missing)}")
        figures[figure] = max(totals[(state, name)] for name in IDD_INPUTS)
    figures["pd_current_ua"] = max(figures.values())
    return figures


def idd(setting):
    """Each block's current on a supply of its own, pd high in both en states, en low and running."""
    code = trimmed(setting)
    points, en_edges, windows, wake, stop = idd_schedule(setting.vdd)
    blocks = circuit.split_top(setting.folder)[1]
    save = ["v(fbuf)"] + [f"i(vsupply_{block})" for block in blocks]
    text = circuit.deck(setting, setting.temp, code, points, None, stop, save, step=1e-9,
                        en_edges=en_edges, pd_edges=[PD_FALL], pd_start=1, split=True)
    waves = circuit.simulate(setting, "idd", text)
    time, fbuf, level = waves["time"], waves["v(fbuf)"], setting.vdd / 2

    results, totals = {}, {}
    for state, name, start, end in windows:
        frequency = None
        if state == "en_high":
            # whole periods only, so the switching current averages exactly
            start, end, frequency = whole_periods(time, fbuf, level, start, end)
        total = 0.0
        for block in blocks:
            current = -measure.mean(time, waves[f"i(vsupply_{block})"], start, end) * 1e6
            results[f"{block}_{state}_{label(name)}_ua"] = current
            total += current
        totals[(state, name)] = total
        results[f"total_{state}_{label(name)}_ua"] = total
        if frequency is not None:
            results[f"f_{label(name)}_mhz"] = frequency / 1e6
            print(f"{state} at {name}: {total:.3f} uA, {frequency / 1e6:.3f} MHz", file=sys.stderr)
        else:
            print(f"{state} at {name}: {total:.4f} uA", file=sys.stderr)

    try:
        record = time <= wake + WAKE_RUN
        wake_s = measure.start_time(time[record], fbuf[record], level, wake)
    except measure.MeasureError as exc:
        print(f"no start-up inside the wake record ({exc})", file=sys.stderr)
        wake_s = WAKE_RUN

    count = int(results["f_vdda_mhz"] * 1e6 * COUNT_WINDOW)
    absent = iref_absent(setting, code)
    results.update({
        "ivdda_ua": totals[("en_high", "0.35")],
        "ivdda_en_low_ua": totals[("en_low", "0.35")],
        **pd_figures(totals),
        "wake_ns": wake_s * 1e9,
        "iref_absent_ua": absent,
        "iref_absent_ratio": absent / totals[("en_high", "0.35")],
        "over_range_ratio": totals[("en_high", "vdda")] / totals[("en_high", "0.6")],
        "code_at_vdda": min(max(count - CODE_OFFSET, 0), 255),
    })
    return results


def iref_absent(setting, code):
    """The macro's current with the iref pin open, pd low and en high, at 0.35 V."""
    settle, stop = 2e-6, 3e-6
    text = circuit.deck(setting, setting.temp, code, [(0, MID)], 0.1e-6, stop,
                        ["i(vsupply)"], step=1e-9, reference="* iref pin left open")
    waves = circuit.simulate(setting, "iref_absent", text)
    current = -measure.mean(waves["time"], waves["i(vsupply)"], settle, stop) * 1e6
    print(f"iref absent: {current:.3f} uA", file=sys.stderr)
    return current


def transfer(setting):
    code = trimmed(setting)
    settle, window = 0.4e-6, 0.8e-6
    span = settle + window
    start = 0.3e-6
    points = circuit.steps(TRANSFER_INPUTS, start + span, span)
    stop = start + len(TRANSFER_INPUTS) * span
    text = circuit.deck(setting, setting.temp, code, points, 0.2e-6, stop,
                        ["v(fbuf)", "v(xdut.outp)", "v(xdut.outn)"], step=1e-9)
    waves = circuit.simulate(setting, "transfer", text, timeout_s=1200)
    time = waves["time"]
    differential = waves["v(xdut.outp)"] - waves["v(xdut.outn)"]
    frequencies, swings = [], []
    for index, vin in enumerate(TRANSFER_INPUTS):
        begin = start + index * span + settle
        end = begin + window
        try:
            frequency = measure.frequency(time, waves["v(fbuf)"], setting.vdd / 2, begin, end)
        except measure.MeasureError as exc:
            # a stalled ring or converter is a measured zero, so the gain row fails on it
            print(f"vin {vin:.3f} V: no oscillation at fout ({exc})", file=sys.stderr)
            frequency = 0.0
        swing = measure.peak_to_peak(time, differential, begin, end)
        frequencies.append(frequency)
        swings.append(swing)
        print(f"vin {vin:.3f} V: {frequency / 1e6:.3f} MHz, swing {swing:.3f} V", file=sys.stderr)
    gains = measure.local_gains(TRANSFER_INPUTS, frequencies)
    return {"kvco_min_mhz_per_v": float(gains.min()) / 1e6,
            "swing_variation_pct": measure.variation_pct(swings)}


def startup(setting):
    vin = float(os.environ.get("SIGNOFF_VIN", "0.1"))
    code = trimmed(setting)
    stop = STARTUP_EN + STARTUP_RECORD
    text = circuit.deck(setting, setting.temp, code, [(0, vin)], STARTUP_EN, stop,
                        ["v(fbuf)"], step=0.5e-9)
    waves = circuit.simulate(setting, "startup", text)
    try:
        delay = measure.start_time(waves["time"], waves["v(fbuf)"], setting.vdd / 2, STARTUP_EN)
    except measure.MeasureError as exc:
        # no settled oscillation in the record: the record length is a lower bound
        print(f"no start-up inside the record ({exc})", file=sys.stderr)
        delay = STARTUP_RECORD
    return {"t_osc_ns": delay * 1e9}


def sensitivity(setting):
    """Mid-scale code against vdda and iref, 5% either side, at the corner's trim."""
    code = trimmed(setting)
    window = 8e-6

    def mid_frequency(name, vdd=setting.vdd, bandgap_v=circuit.BANDGAP_V):
        shifted = dataclasses.replace(setting, vdd=vdd)
        text = circuit.deck(shifted, setting.temp, code, [(0, MID)], 10e-9, 0.9e-6, ["v(fbuf)"],
                            step=0.5e-9, reference=circuit.reference_lines(bandgap_v))
        waves = circuit.simulate(setting, name, text)
        frequency = measure.frequency(waves["time"], waves["v(fbuf)"], vdd / 2, start=0.4e-6)
        print(f"{name}: vdda {vdd:.3f} V, bandgap {bandgap_v:.3f} V, {frequency / 1e6:.3f} MHz",
              file=sys.stderr)
        return frequency

    low_supply = mid_frequency("vdda_low", vdd=0.95 * setting.vdd)
    high_supply = mid_frequency("vdda_high", vdd=1.05 * setting.vdd)
    low_reference = mid_frequency("iref_low", bandgap_v=0.95 * circuit.BANDGAP_V)
    high_reference = mid_frequency("iref_high", bandgap_v=1.05 * circuit.BANDGAP_V)
    supply_step = 0.1 * setting.vdd
    return {"code_per_vdda_lsb_per_v": (high_supply - low_supply) * window / supply_step,
            "code_per_iref_lsb_per_pct": (high_reference - low_reference) * window / 10}


BENCHES = {"idd": idd, "transfer": transfer, "startup": startup, "sensitivity": sensitivity}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m aurvo.bench {{{','.join(BENCHES)}}}")
    setting = circuit.Setting.from_environment()
    results = BENCHES[argv[1]](setting)
    for name, value in results.items():
        print(f"{name}={value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
