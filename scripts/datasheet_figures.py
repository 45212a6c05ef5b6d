#!/usr/bin/env python3
"""The datasheet's electrical characteristics and block currents from the last sign-off run and
make characterise."""

import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CORNERS = ("tt", "ss_cold", "ff_hot")
SIGNOFF = "sign-off"
EXTRACTED = "ring and DAC extracted"


def rows_of(config):
    """{row: [(where, value)]} from a sign-off run's values table."""
    path = BUILD / "signoff" / config / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"{path}: no sign-off run of signoff/{config}.toml")
    found = defaultdict(list)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            found[record["row"]].append((record["where"], float(record["value"])))
    return found


def logged(path, name):
    text = path.read_text() if path.exists() else ""
    match = re.findall(rf"^{name}=(\S+)$", text, re.M)
    if not match:
        raise SystemExit(f"{path}: no {name}")
    return float(match[-1])


def deck_figure(path, name):
    """A figure that a deck or its post script printed as 'name = number'."""
    text = path.read_text() if path.exists() else ""
    match = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
    if not match:
        raise SystemExit(f"{path}: no {name}")
    return float(match[-1])


def corner_figure(spec, bench, corner, name):
    return logged(spec / bench / corner / "command.log", name)


def spread(values, places):
    values = list(values)
    return f"{min(values):.{places}f}", f"{max(values):.{places}f}"


def main():
    rows = rows_of("aurvo")
    dac = rows_of("aurvo_dac")
    spec = BUILD / "signoff" / "aurvo" / "spec"
    characterise = BUILD / "characterise"

    def at(row, where):
        for place, value in rows[row]:
            if place == where:
                return value
        raise SystemExit(f"row {row} has no value at {where}")

    def every(row):
        if row not in rows:
            raise SystemExit(f"the sign-off run has no row {row}")
        return [value for _, value in rows[row]]

    table = []

    def add(quantity, condition, low, typical, high, unit, source):
        table.append([quantity, condition, low, typical, high, unit, source])

    # supply
    running = {corner: corner_figure(spec, "idd", corner, "ivdda_ua") for corner in CORNERS}
    idle = {corner: corner_figure(spec, "idd", corner, "ivdda_en_low_ua") for corner in CORNERS}
    add("vdda current, running", "0.35 V, after trim", spread(running.values(), 1)[0],
        f"{running['tt']:.1f}", spread(running.values(), 1)[1], "uA",
        f"idd, {SIGNOFF}, {EXTRACTED}")
    add("vdda current, en low", "iref flowing, 0.35 V", spread(idle.values(), 1)[0],
        f"{idle['tt']:.1f}", spread(idle.values(), 1)[1], "uA", f"idd, {SIGNOFF}, {EXTRACTED}")
    add("vdda current, pd high", "iref flowing, en low, any input", "",
        f"{at('pd_current', 'tt') * 1e3:.1f}", f"{max(every('pd_current')) * 1e3:.1f}", "nA",
        f"idd, {SIGNOFF}, {EXTRACTED}")
    absent = {corner: corner_figure(spec, "idd", corner, "iref_absent_ua") * 1e3 for corner in CORNERS}
    add("vdda current, iref open", "pd low, en high, 0.35 V", spread(absent.values(), 1)[0],
        f"{absent['tt']:.1f}", spread(absent.values(), 1)[1], "nA", f"idd, {SIGNOFF}, {EXTRACTED}")
    add("vdda current, vin at vdda", "over the current at 0.6 V", "",
        f"{at('over_range_current', 'tt'):.3f}", f"{max(every('over_range_current')):.3f}", "",
        f"idd, {SIGNOFF}, {EXTRACTED}")
    add("wake-up from pd", "en 8 us after pd falls, 0.1 V", *spread(every("wake"), 0)[:1],
        f"{at('wake', 'tt'):.0f}", spread(every("wake"), 0)[1], "ns",
        f"idd, {SIGNOFF}, {EXTRACTED}")

    # trim
    trims = every("midscale_after_trim")
    add("fout at 0.35 V after trim", "27 C, 1.62/1.8/1.98 V, each process", *spread(trims, 2)[:1],
        f"{at('midscale_after_trim', 'tt temp=27 vdd=1.8'):.2f}", spread(trims, 2)[1], "MHz",
        f"trim, {SIGNOFF}, {EXTRACTED}")
    mismatch = (every("midscale_after_trim_mismatch")
                + every("midscale_after_trim_mismatch_fast_low_supply")
                + every("midscale_after_trim_mismatch_slow_high_supply"))
    add("the same with mismatch", "10 samples each: tt, ff 1.62 V, ss 1.98 V",
        *spread(mismatch, 2)[:1], "", spread(mismatch, 2)[1], "MHz", f"trim, {SIGNOFF}, {EXTRACTED}")
    codes = [logged(path, "code") for path in sorted((spec / "trim").glob("*/command.log"))]
    add("trim code", "all trims of the sign-off", f"{min(codes):.0f}",
        f"{logged(spec / 'trim' / 'tt_temp_27_vdd_1.8' / 'command.log', 'code'):.0f}",
        f"{max(codes):.0f}", "", f"trim, {SIGNOFF}, {EXTRACTED}")
    ratios = [value for _, value in dac["dac_ratio_full_scale"]]
    add("DAC tail ratio, code 31 to code 0", "every corner", *spread(ratios, 3)[:1], "",
        spread(ratios, 3)[1], "", "dac_ratio, sign-off of the DAC, extracted")

    # transfer
    gains = every("gain")
    add("least local gain", "0.1 to 0.6 V after trim", spread(gains, 1)[0],
        f"{at('gain', 'tt'):.1f}", "", "MHz/V", f"transfer, {SIGNOFF}, {EXTRACTED}")
    swings = every("swing")
    add("swing variation", "0.1 to 0.6 V after trim", "", f"{at('swing', 'tt'):.1f}",
        spread(swings, 1)[1], "%", f"transfer, {SIGNOFF}, {EXTRACTED}")
    inl = every("linearity")
    add("INL", "unclamped codes, least-squares line", "", f"{at('linearity', 'tt'):.2f}",
        spread(inl, 2)[1], "% FS", f"model, {SIGNOFF} (model)")
    agreement = every("model_agreement")
    add("model against transistors", "six inputs, 0.11 to 0.59 V", "",
        f"{at('model_agreement', 'tt'):.2f}", spread(agreement, 2)[1], "%",
        f"model, {SIGNOFF}, {EXTRACTED}")

    # conversion
    mid = [at("conversion_midscale", "tt")] + every("conversion_drift")
    add("code at 0.35 V", "trimmed at 27 C, read at -40/27/85 C", f"{min(mid):.0f}",
        f"{at('conversion_midscale', 'tt'):.0f}", f"{max(mid):.0f}", "LSB",
        f"convert, {SIGNOFF}, {EXTRACTED}")
    add("code span, 0.1 to 0.6 V", "", f"{min(every('conversion_span')):.0f}", "", "", "LSB",
        f"convert, {SIGNOFF}, {EXTRACTED}")
    add("code at 1.0 V", "above the span", f"{min(every('conversion_over_range')):.0f}", "", "",
        "LSB", f"convert, {SIGNOFF}, {EXTRACTED}")
    sensitivity_supply = [corner_figure(characterise / "sensitivity" / "spec", "sensitivity", corner,
                                        "code_per_vdda_lsb_per_v") for corner in CORNERS]
    sensitivity_reference = [corner_figure(characterise / "sensitivity" / "spec", "sensitivity",
                                           corner, "code_per_iref_lsb_per_pct") for corner in CORNERS]
    add("code at 0.35 V against vdda", "vdda +-5%, trim held", *spread(sensitivity_supply, 1)[:1],
        f"{sensitivity_supply[0]:.1f}", spread(sensitivity_supply, 1)[1], "LSB/V",
        f"sensitivity, characterisation, {EXTRACTED}")
    add("code at 0.35 V against iref", "iref +-5%, trim held", *spread(sensitivity_reference, 2)[:1],
        f"{sensitivity_reference[0]:.2f}", spread(sensitivity_reference, 2)[1], "LSB/%",
        f"sensitivity, characterisation, {EXTRACTED}")

    # start-up and loops
    add("start-up after en", "0.1 V", spread(every("startup"), 0)[0],
        f"{at('startup', 'tt vin=0.1'):.0f}", spread(every("startup"), 0)[1], "ns",
        f"startup, {SIGNOFF}, {EXTRACTED}")
    add("the same with mismatch", "10 samples at tt", *spread(every("startup_mismatch"), 0)[:1], "",
        spread(every("startup_mismatch"), 0)[1], "ns", f"startup, {SIGNOFF}, {EXTRACTED}")
    cold = every("startup_slow_cold_high_supply") + every("startup_fast_cold_high_supply")
    add("the same at 1.98 V and -40 C", "ss and ff, 0.1 and 0.125 V", *spread(cold, 0)[:1], "",
        spread(cold, 0)[1], "ns", f"startup, {SIGNOFF}, {EXTRACTED}")
    add("V-to-I loop phase margin", "0.1 and 0.6 V, both chop states",
        f"{min(every('stability')):.1f}", "", "", "deg", f"stability, {SIGNOFF}, schematic")
    add("swing loop phase margin", "0.1 and 0.6 V, the ring as load",
        f"{min(every('stability_swing')):.1f}", "", "", "deg",
        f"swing_stability, {SIGNOFF}, {EXTRACTED}")
    duty = every("converter_duty_min") + every("converter_duty_max")
    add("fout duty cycle", "lowest ring frequency to 110 MHz", *spread(duty, 1)[:1], "",
        spread(duty, 1)[1], "%", f"duty, {SIGNOFF}, {EXTRACTED}")

    # chopped mode
    unchopped = [deck_figure(path, "offset_unchopped_mv") for path in sorted((spec / "chop_offset").glob("tt_sample_*/run.log"))]
    if not unchopped:
        raise SystemExit(f"{spec / 'chop_offset'}: no sample runs")
    add("V-to-I input offset, chop low", "0.35 V, 10 samples at tt", *spread(unchopped, 2)[:1], "",
        spread(unchopped, 2)[1], "mV", f"chop_offset, {SIGNOFF}, schematic")
    add("the same, both chop states averaged", "0.35 V, 10 samples at tt",
        *spread(every("chop_offset"), 3)[:1], "", spread(every("chop_offset"), 3)[1], "mV",
        f"chop_offset, {SIGNOFF}, schematic")
    add("ictl settling after a chop toggle", "to 1%, 0.1 and 0.6 V, 10 samples at tt",
        *spread(every("chop_settle_mismatch"), 0)[:1], "", spread(every("chop_settle_mismatch"), 0)[1],
        "ns", f"chop_settle, {SIGNOFF}, schematic")
    chopped_trims = every("midscale_after_trim_chopped")
    add("fout at 0.35 V after trim, chopped", "27 C, mean of both states, each corner's supply",
        *spread(chopped_trims, 2)[:1], f"{at('midscale_after_trim_chopped', 'tt chop_en=1'):.2f}",
        spread(chopped_trims, 2)[1], "MHz", f"convert, {SIGNOFF}, {EXTRACTED}")
    add("code at 0.35 V, chopped", "27 C", "", f"{at('conversion_midscale_chopped', 'tt chop_en=1'):.0f}",
        "", "LSB", f"convert, {SIGNOFF}, {EXTRACTED}")
    add("code span, chopped", "0.1 to 0.6 V", f"{min(every('conversion_span_chopped')):.0f}", "", "",
        "LSB", f"convert, {SIGNOFF}, {EXTRACTED}")
    add("INL, chopped", "unclamped codes, least-squares line", "",
        f"{at('linearity_chopped', 'tt chop_en=1'):.2f}", "", "% FS", f"model, {SIGNOFF} (model)")
    add("model against transistors, chopped", "six inputs, each chop state", "",
        f"{at('model_agreement_chopped', 'tt chop_en=1'):.2f}", "", "%",
        f"model, {SIGNOFF}, {EXTRACTED}")
    noise_spec = characterise / "input_noise" / "spec"
    for name, condition in (("noise_total_uv_rms", "10 Hz to 62.5 kHz, referred to vin"),
                            ("noise_white_uv_rms", "the same without 1/f noise")):
        values = [deck_figure(noise_spec / "input_noise" / corner / "post.log", name)
                  for corner in CORNERS]
        add("input stage noise estimate" if name == "noise_total_uv_rms" else "",
            condition, *spread(values, 1)[:1], f"{values[0]:.1f}", spread(values, 1)[1], "uV rms",
            "input_noise (.noise), characterisation, schematic")

    # counter
    add("counter routing violations", "stock OpenROAD flow, sky130hd", "",
        f"{every('logic_routing')[0]:.0f}", "", "", "counter_flow, sign-off")
    for kind in ("setup", "hold"):
        slow, fast = every(f"logic_{kind}_slow")[0], every(f"logic_{kind}_fast")[0]
        add(f"counter {kind} slack", "5% derate, fout at 150 MHz, slow and fast Liberty",
            f"{min(slow, fast):.2f}", "", "", "ns", "counter_flow, sign-off")

    header = ["quantity", "condition", "min", "typ", "max", "unit", "source"]
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *table)]
    rule = " ".join("=" * width for width in widths)
    lines = [".. generated by scripts/datasheet_figures.py (make datasheet) from the last sign-off",
             "   run and make characterise", "", rule,
             " ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(c).ljust(w) for c, w in zip(r, widths)).rstrip() for r in table]
    lines += [rule, ""]
    (ROOT / "doc" / "datasheet_figures.rst").write_text("\n".join(lines))
    print("\n".join(lines))
    block_table(spec)
    return 0


BLOCKS = ("bias", "input", "ring", "d2c", "total")
BLOCK_NAMES = {"bias": "bias", "input": "input stage", "ring": "ring and replica",
               "d2c": "converter", "total": "macro"}
STATES = (("en_high", "running"), ("en_low", "en low"), ("pd", "pd high"))
INPUTS = (("0p1", "0.1 V"), ("0p35", "0.35 V"), ("0p6", "0.6 V"), ("vdda", "vdda"))


def block_table(spec):
    """Each block's vdda current from the idd bench, one table per corner."""
    lines = [".. generated by scripts/datasheet_figures.py (make datasheet) from the idd bench of",
             "   the last sign-off run", ""]
    for corner in CORNERS:
        log = spec / "idd" / corner / "command.log"
        header = ["block", "state"] + [name for _, name in INPUTS]
        table = []
        for block in BLOCKS:
            for state, state_name in STATES:
                cells = []
                for vin, _ in INPUTS:
                    value = logged(log, f"{block}_{state}_{vin}_ua")
                    cells.append(f"{value * 1e3:.1f} nA" if state == "pd" else f"{value:.2f}")
                table.append([BLOCK_NAMES[block], state_name] + cells)
        widths = [max(len(str(cell)) for cell in column) for column in zip(header, *table)]
        rule = " ".join("=" * width for width in widths)
        lines += [f"{corner} (uA unless marked)", "", rule,
                  " ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
        lines += [" ".join(str(c).ljust(w) for c, w in zip(r, widths)).rstrip() for r in table]
        lines += [rule, ""]
    (ROOT / "doc" / "datasheet_blocks.rst").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
