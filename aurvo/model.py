"""Real-number model bench: block curves in ngspice, the model and the counter in Icarus."""

import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from aurvo import bench, circuit, fit, measure, ngspice

SPAN = (0.1, 0.6)
SWEEP_STEP = 0.025
MID = 0.35
# the whole chain is checked away from the input stage's sweep points
CHAIN_INPUTS = (0.11, 0.21, 0.31, 0.41, 0.51, 0.59)
RING_POINTS = 10
RAMP_WINDOWS = 2048
# the schematic's pass devices carry the resistor's current
PASS_DEVICES = ("xmn_pass_a", "xmn_pass_b")
PASS_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
STAGES = ("a", "b", "c")
SOURCES = [circuit.ROOT / "model" / "aurvo_model.sv", circuit.ROOT / "rtl" / "aurvo_counter.sv",
           circuit.ROOT / "benches" / "model_tb.sv"]


def _pass_current(name):
    return f"@m.xinput.{name}.m{PASS_MODEL}[id]"


def block_sweep(setting, code, sweep=None, name="blocks", chop=0):
    """ictl against vin into the dac at the trimmed code, with chop held at one state.

    sweep is (start, stop, step) of vin, from 0 V to vdda by default. Each input is held for
    1 ms of a transient and read at the end of its hold, where every curve must have stopped
    moving.
    """
    start, stop, step = sweep or (0, setting.vdd, SWEEP_STEP)
    inputs = start + step * np.arange(int((stop - start) / step + 1e-9) + 1)
    hold, edge = 1e-3, 1e-6
    ends = hold * np.arange(1, inputs.size + 1)
    points = [(0, inputs[0])]
    for end, value, following in zip(ends, inputs, inputs[1:]):
        points += [(end, value), (end + edge, following)]
    source = "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"
    vectors = (["v(vin)", "i(vmeter_ictl)", "v(xinput.top)"]
               + [_pass_current(device) for device in PASS_DEVICES])
    text = f"""aurvo block curves
{circuit.header_at(setting, setting.temp)}
.include {setting.netlist}

vsupply vdda 0 {{vdd}}
{circuit.REFERENCE_LINES}
vinput vin 0 {source}
vpd pd 0 0
vchop chop 0 {setting.vdd if chop else 0:g}
{circuit.trim_sources(code)}

xbias vdda 0 pd iref vbp aurvo_bias
xinput vdda 0 pd chop vin vbp iref ictl aurvo_input
vmeter_ictl ictl ictl_dac 0
xdac 0 ictl_dac trim4 trim3 trim2 trim1 trim0 tail_a tail_b tail_c tail_r aurvo_dac

* the ring and d2c are left off the dac's tails, because ictl does not depend on them.
* the input is stepped in a transient, not swept in dc. in the sign-off's compatibility mode (hs)
* ngspice solves each dc point from scratch, and most points then fell back to gmin stepping.
* gear, because trapezoidal steps rang from point to point through the holds.
.option klu method=gear

.control
set num_threads=1
set filetype=binary
save {' '.join(vectors)}
tran {hold / 4:g} {ends[-1]:.9g} 0 {hold / 4:g}
write bench.raw {' '.join(vectors)}
.endc
.end
"""
    folder = setting.folder / name
    ngspice.run(text, folder, "bench", timeout_s=600)
    waves = ngspice.read_raw(folder / "bench.raw")
    names = ["time"] + [f"i({vector.lower()})" if vector.startswith("@") else vector
                        for vector in vectors]
    missing = [vector for vector in names if vector not in waves]
    if missing:
        raise ngspice.SimulationError(f"{folder}: no {', '.join(missing)} in the rawfile")
    time = waves["time"]
    if np.abs(np.interp(ends, time, waves["v(vin)"]) - inputs).max() > 1e-9:
        raise ngspice.SimulationError(f"{folder}: vin is not at its steps at the ends of the holds")

    # each curve at the end of its holds and half a hold earlier
    passing = sum(waves[f"i({_pass_current(device).lower()})"] for device in PASS_DEVICES)
    curves = {"ictl": (waves["i(vmeter_ictl)"], 1e-13), "top": (waves["v(xinput.top)"], 1e-9),
              "pass": (passing, 1e-13)}
    results = {"vin": inputs}
    for key, (curve, floor) in curves.items():
        last = np.interp(ends, time, curve)
        earlier = np.interp(ends - hold / 2, time, curve)
        moving = np.abs(last - earlier) > 1e-4 * np.abs(last) + floor
        if moving.any():
            raise ngspice.SimulationError(f"{folder}: {key} still moves at the end of the hold "
                                          f"at {inputs[moving]} V")
        results[key] = last
    return results


def ring_curve(setting, code, controls):
    """fout frequency and mean stage tail, with the dac at the trimmed code fed from the bench.

    The tails come from the dac, so the ring sees its real source impedance and the dac
    its running tail voltages; each step's tail current is averaged over whole periods.
    """
    settle, window, start = 0.4e-6, 0.6e-6, 0.3e-6
    span = settle + window
    points = circuit.steps(list(controls), start + span, span)
    stop = start + len(controls) * span
    meters = "\n".join(f"vmeter_{stage} tail_{stage} ring_{stage} 0" for stage in STAGES)
    vectors = ["v(fbuf)"] + [f"i(vmeter_{stage})" for stage in STAGES]
    text = f"""aurvo ring curve
{circuit.header_at(setting, setting.temp)}
.include {setting.netlist}
.include {circuit.driver_cells(setting.folder)}

vsupply vdda 0 {{vdd}}
vlogic vddd 0 {{vdd}}
{circuit.REFERENCE_LINES}
venable en_drive 0 pwl(0 0 0.1u 0 0.1002u {{vdd}})
vpd pd 0 0
xendriver en_drive 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
{circuit.trim_sources(code)}
icontrol vdda ictl {circuit.pwl(points)}

xbias vdda 0 pd iref vbp aurvo_bias
xdac 0 ictl trim4 trim3 trim2 trim1 trim0 tail_a tail_b tail_c tail_r aurvo_dac
{meters}
xring vdda 0 pd en vbp iref ring_a ring_b ring_c tail_r outp outn aurvo_ring
xd2c vdda 0 pd en iref outp outn fout aurvo_d2c
xclock fout 0 0 vddd vddd fbuf sky130_fd_sc_hd__clkbuf_1
cwire fout 0 {circuit.FOUT_WIRE_F:g}

.tran 0.5n {stop:.6g}
.control
set num_threads=1
set filetype=binary
save {' '.join(vectors)}
run
write bench.raw {' '.join(vectors)}
.endc
.end
"""
    folder = setting.folder / "ring"
    ngspice.run(text, folder, "bench", timeout_s=900)
    waves = ngspice.read_raw(folder / "bench.raw")
    time = waves["time"]
    tail = -np.mean([waves[f"i(vmeter_{stage})"] for stage in STAGES], axis=0)
    edges = measure.crossings(time, waves["v(fbuf)"], setting.vdd / 2, "rise")
    tails, frequencies = [], []
    for index in range(len(controls)):
        begin = start + index * span + settle
        frequencies.append(measure.frequency(time, waves["v(fbuf)"], setting.vdd / 2,
                                             begin, begin + window))
        inside = edges[(edges >= begin) & (edges <= begin + window)]
        tails.append(measure.mean(time, tail, inside[0], inside[-1]))
    return np.array(tails), np.array(frequencies)


def chain(setting, code, chop=0):
    """fout of the whole macro in transistors at the check inputs, with chop held at one state."""
    settle, window, start = 1.0e-6, 0.8e-6, 0.3e-6
    span = settle + window
    points = circuit.steps(CHAIN_INPUTS, start + span, span)
    stop = start + len(CHAIN_INPUTS) * span
    text = circuit.deck(setting, setting.temp, code, points, 0.2e-6, stop, ["v(fbuf)"], step=1e-9,
                        chop_start=chop)
    name = f"chain_chop{chop}" if setting.chop_en else "chain"
    waves = circuit.simulate(setting, name, text, timeout_s=900)
    frequencies = []
    for index in range(len(CHAIN_INPUTS)):
        begin = start + index * span + settle
        frequencies.append(measure.frequency(waves["time"], waves["v(fbuf)"], setting.vdd / 2,
                                             begin, begin + window))
    return np.array(frequencies)


def parameters_text(stage, m0, dac_offset, ring, code, chop_en=False):
    values = [("RESISTANCE_OHM", stage.resistance_ohm), ("OFFSET_V", stage.offset_v),
              ("OFFSET_CHOP_V", stage.offset_chop_v), ("MIRROR_RATIO", stage.mirror_ratio),
              ("ICTL_MAX_A", stage.ictl_max_a),
              ("COMPRESSION_ORDER", stage.compression_order), ("DAC_M0", m0),
              ("DAC_OFFSET_A", dac_offset),
              ("RING_GAIN_HZ_PER_A", ring.gain_hz_per_a), ("RING_OFFSET_A", ring.offset_a),
              ("STAGE_DELAY_S", ring.stage_delay_s), ("DEFICIT_HZ", ring.deficit_hz),
              ("DEFICIT_TAIL_A", ring.deficit_tail_a), ("DEFICIT_CURRENT_A", ring.deficit_current_a),
              ("RAMP_START_V", SPAN[0]), ("RAMP_STOP_V", SPAN[1])]
    lines = [f"localparam real {name} = {value:.9g};" for name, value in values]
    lines += [f"localparam int TRIM_CODE = {code};", f"localparam int RAMP_WINDOWS = {RAMP_WINDOWS};",
              f"localparam bit CHOP_EN = 1'b{int(chop_en)};"]
    return "\n".join(lines) + "\n"


def run_model(folder, parameters, states=(0,)):
    """Compile and run the model with the counter; return (points, windows)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_parameters.svh").write_text(parameters)
    (folder / "model_points.txt").write_text("".join(f"{vin}\n" for vin in CHAIN_INPUTS))
    image = folder / "model_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image),
                               *map(str, SOURCES)], capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        raise ngspice.SimulationError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                         timeout=600)
    (folder / "model_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "done" not in ran.stdout.split():
        raise ngspice.SimulationError(f"model run did not finish; see {folder / 'model_tb.log'}")
    return parse_model_log(ran.stdout, states)


def parse_model_log(text, states=(0,)):
    """Frequencies at the check inputs by chop state, {state: {vin: hz}}, and the windows."""
    points, windows = {state: {} for state in states}, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] in ("done", "VCD") or line.startswith(("VCD", "WARNING")):
            continue
        if "$finish" in line:
            continue
        try:
            if words[0] == "point" and len(words) == 4 and int(words[1]) in points:
                points[int(words[1])][round(float(words[2]), 6)] = float(words[3])
                continue
            if words[0] == "window" and len(words) == 3:
                windows.append((int(words[1]), float(words[2])))
                continue
        except ValueError:
            pass
        raise ngspice.SimulationError(f"model log: unreadable line {line!r}")
    for state in states:
        missing = [vin for vin in CHAIN_INPUTS if round(vin, 6) not in points[state]]
        if missing:
            raise ngspice.SimulationError(f"model log: no frequency at {missing} with chop {state}")
    if not windows:
        raise ngspice.SimulationError("model log: no windows")
    return points, windows


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


class Done:
    """A result computed on the spot, read like a future."""

    def __init__(self, function, *args):
        self.value = function(*args)

    def result(self):
        return self.value


def spare_cores(loadavg="/proc/loadavg"):
    """Cores that no other task is running on now, from the kernel's count of runnable tasks.

    The count of this moment, not the last minute's load, because the sign-off's fault runs
    start on a machine that its specification rows have just filled.
    """
    fields = Path(loadavg).read_text().split()
    running, _, total = fields[3].partition("/") if len(fields) == 5 else ("", "", "")
    if not (running.isdigit() and total.isdigit()):
        raise ValueError(f"{loadavg}: no count of runnable tasks in {' '.join(fields)!r}")
    # the count holds this process too
    return (os.cpu_count() or 1) - (int(running) - 1)


def model(setting):
    code = bench.trimmed(setting)
    states = (0, 1) if setting.chop_en else (0,)

    # the whole chain and the ring's curve run beside the input sweeps where cores are idle, as
    # in the sign-off's fault runs; on a full machine another process only costs CPU time
    workers = len(states) + 1 if spare_cores() > len(states) + 2 else 0
    with ThreadPoolExecutor(max_workers=max(workers, 1)) as pool:
        later = pool.submit if workers else Done
        chains = {state: later(chain, setting, code, state) for state in states}
        return fitted_model(setting, code, chains, later)


def fitted_model(setting, code, chains, later=Done):
    states = tuple(chains)

    # the ring's curve spans the control currents at the ends of the span
    ends = []
    for state in states:
        name = f"span_ends_chop{state}" if setting.chop_en else "span_ends"
        ends.append(block_sweep(setting, code, (SPAN[0], SPAN[1], SPAN[1] - SPAN[0]), name, state))
        if not np.allclose(ends[-1]["vin"], SPAN):
            raise ngspice.SimulationError(f"span end points at {ends[-1]['vin']} V")
    lowest = min(end["ictl"][0] for end in ends)
    highest = max(end["ictl"][1] for end in ends)
    controls = np.geomspace(lowest, 1.03 * highest, RING_POINTS)
    ring_run = later(ring_curve, setting, code, controls)
    sweeps = {state: block_sweep(setting, code, None,
                                 f"blocks_chop{state}" if setting.chop_en else "blocks", state)
              for state in states}
    tails, frequencies = ring_run.result()

    # input stage
    sweep = sweeps[0]
    vin = sweep["vin"]
    inside = (vin >= SPAN[0] - 1e-9) & (vin <= SPAN[1] + 1e-9)
    resistance = float(np.mean(sweep["top"][inside] / sweep["pass"][inside]))
    if setting.chop_en:
        if not np.array_equal(vin, sweeps[1]["vin"]):
            raise ngspice.SimulationError("the chop states were swept at different inputs")
        stage, high = fit.chopped_input_stage(vin, sweep["ictl"], sweeps[1]["ictl"], resistance, SPAN)
        print(f"chop high on its own: offset {high.offset_v * 1e3:+.3f} mV, "
              f"mirror {high.mirror_ratio:.4f} ({100 * (high.mirror_ratio / stage.mirror_ratio - 1):+.3f}%), "
              f"ictl max {high.ictl_max_a * 1e6:.3f} uA (order {high.compression_order:g})",
              file=sys.stderr)
    else:
        stage = fit.input_stage(vin, sweep["ictl"], resistance, SPAN)

    # dac and ring over the control currents that the span gives at this corner
    m0, dac_offset = fit.dac(controls, tails, code, (0, np.inf))
    ratio = m0 * (1 + code / fit.DAC_STEPS)
    ring = fit.ring(tails, frequencies)
    kappa = (ring.offset_a + dac_offset) / (ratio * stage.ictl(MID) + dac_offset + ring.offset_a)

    chopped = f" ({stage.offset_chop_v * 1e3:+.2f} mV with chop high)" if setting.chop_en else ""
    print(f"trim code {code}; R {resistance / 1e3:.2f} kOhm, offset {stage.offset_v * 1e3:+.2f} mV{chopped}, "
          f"mirror {stage.mirror_ratio:.4f}, ictl max {stage.ictl_max_a * 1e6:.2f} uA "
          f"(order {stage.compression_order:g}); dac ratio {ratio:.4f} (M0 {m0:.4f}), "
          f"offset {dac_offset * 1e9:+.0f} nA; "
          f"ring {ring.gain_hz_per_a / 1e12:.4f} MHz/uA, offset {ring.offset_a * 1e9:+.0f} nA "
          f"(kappa {100 * kappa:+.2f}%), stage delay {ring.stage_delay_s * 1e12:.0f} ps, "
          f"deficit {ring.deficit_hz / 1e6:.3f} MHz at {ring.deficit_tail_a * 1e6:.3f} uA "
          f"over {ring.deficit_current_a * 1e6:.3f} uA",
          file=sys.stderr)
    for tail, frequency in zip(tails, frequencies):
        print(f"ring {tail * 1e6:.3f} uA: {frequency / 1e6:.3f} MHz, "
              f"fit {ring.frequency(tail) / frequency * 100 - 100:+.2f}%", file=sys.stderr)

    # model with the counter, in the chopped mode when the strap is high
    parameters = parameters_text(stage, m0, dac_offset, ring, code, setting.chop_en)
    points, windows = run_model(setting.folder / "model", parameters, states)
    codes = np.array([value for value, _ in windows])
    ramp = np.array([volts for _, volts in windows])
    inl = measure.inl_pct_fs(ramp, codes)

    # whole chain in transistors, each chop state against its own model curve
    errors, rows = [], []
    for state in states:
        measured = chains[state].result()
        for vin_point, frequency in zip(CHAIN_INPUTS, measured):
            predicted = points[state][round(vin_point, 6)]
            errors.append(100 * (predicted / frequency - 1))
            rows.append((vin_point, frequency, predicted) + ((state,) if setting.chop_en else ()))
            label = f" chop {state}" if setting.chop_en else ""
            print(f"vin {vin_point:.3f} V{label}: transistors {frequency / 1e6:.3f} MHz, "
                  f"model {predicted / 1e6:.3f} MHz ({errors[-1]:+.2f}%)", file=sys.stderr)

    # records for the datasheet's plots
    write_csv(setting.folder / "model_windows.csv", ["vin_v", "code"], zip(ramp, codes))
    write_csv(setting.folder / "model_chain.csv",
              ["vin_v", "transistors_hz", "model_hz"] + (["chop"] if setting.chop_en else []), rows)
    write_csv(setting.folder / "model_ring.csv", ["ictl_a", "tail_a", "frequency_hz"],
              zip(controls, tails, frequencies))

    return {"inl_pct_fs": inl, "freq_error_max_pct": float(np.abs(errors).max())}


def main():
    setting = circuit.Setting.from_environment()
    for name, value in model(setting).items():
        print(f"{name}={value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
