"""Command benches of the macro: each trims at 27 C first, then measures at the corner."""

import dataclasses
import os
import sys

import numpy as np

from aurvo import circuit, measure, trim

MID = 0.35
TRANSFER_INPUTS = np.round(np.linspace(0.1, 0.6, 21), 4)


def trimmed(setting):
    try:
        code, _ = trim.search(setting)
    except trim.TrimError as exc:
        print(f"{exc}; measuring at the best code", file=sys.stderr)
        code = exc.code
    return code


def idd(setting):
    code = trimmed(setting)
    text = circuit.deck(setting, setting.temp, code, [(0, MID)], 0.3e-6, 1.5e-6,
                        ["v(fbuf)", "i(vsupply)"], step=0.5e-9)
    waves = circuit.simulate(setting, "idd", text)
    edges = measure.crossings(waves["time"], waves["v(fbuf)"], setting.vdd / 2, "rise")
    edges = edges[edges > 0.7e-6]
    if edges.size < 10:
        raise measure.MeasureError("ring not running for the supply current window")

    # whole periods only, so the switching current averages exactly
    time, current = waves["time"], -waves["i(vsupply)"]
    running = measure.mean(time, current, edges[0], edges[-1])
    idle = measure.mean(time, current, 0.1e-6, 0.28e-6)
    return {"ivdda_ua": running * 1e6, "ivdda_en_low_ua": idle * 1e6}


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
    en_rise, stop = 0.5e-6, 2.5e-6
    text = circuit.deck(setting, setting.temp, code, [(0, vin)], en_rise, stop,
                        ["v(fbuf)"], step=0.5e-9)
    waves = circuit.simulate(setting, "startup", text)
    try:
        delay = measure.start_time(waves["time"], waves["v(fbuf)"], setting.vdd / 2, en_rise)
    except measure.MeasureError as exc:
        # no settled oscillation in the record: the record length is a lower bound
        print(f"no start-up inside the record ({exc})", file=sys.stderr)
        delay = stop - en_rise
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
