"""Real-number model bench: block curves in ngspice, the model and the counter in Icarus."""

import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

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


def block_sweep(setting, code, sweep=None, name="blocks"):
    """ictl against vin into the dac at the trimmed code, with the ring held by en low.

    sweep is (start, stop, step) of vin, from 0 V to vdda by default.
    """
    start, stop, step = sweep or (0, setting.vdd, SWEEP_STEP)
    vectors = ["i(vmeter_ictl)", "v(xinput.top)"] + [_pass_current(name) for name in PASS_DEVICES]
    text = f"""aurvo block curves
{circuit.header_at(setting, setting.temp)}
.include {setting.netlist}

vsupply vdda 0 {{vdd}}
{circuit.REFERENCE_LINES}
vinput vin 0 {MID}
venable en 0 0
vpd pd 0 0
vchop chop 0 0
{circuit.trim_sources(code)}

xbias vdda 0 pd iref vbp aurvo_bias
xinput vdda 0 pd chop vin vbp iref ictl aurvo_input
vmeter_ictl ictl ictl_dac 0
xdac 0 ictl_dac trim4 trim3 trim2 trim1 trim0 tail_a tail_b tail_c tail_r aurvo_dac
xring vdda 0 pd en vbp iref tail_a tail_b tail_c tail_r outp outn aurvo_ring
xd2c vdda 0 en iref outp outn fout aurvo_d2c

.control
set num_threads=1
set filetype=binary
save {' '.join(vectors)}
dc vinput {start:g} {stop:g} {step:g}
write bench.raw {' '.join(vectors)}
.endc
.end
"""
    folder = setting.folder / name
    ngspice.run(text, folder, "bench", timeout_s=600)
    waves = ngspice.read_raw(folder / "bench.raw")
    vin = waves.get("v(v-sweep)", waves.get("v-sweep"))
    if vin is None:
        raise ngspice.SimulationError(f"{folder}: no sweep vector in the rawfile")
    passing = sum(waves[f"i({_pass_current(name).lower()})"] for name in PASS_DEVICES)
    return {"vin": vin,
            "ictl": waves["i(vmeter_ictl)"],
            "top": waves["v(xinput.top)"],
            "pass": passing}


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
xd2c vdda 0 en iref outp outn fout aurvo_d2c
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


def chain(setting, code):
    """fout of the whole macro in transistors at the check inputs."""
    settle, window, start = 1.0e-6, 0.8e-6, 0.3e-6
    span = settle + window
    points = circuit.steps(CHAIN_INPUTS, start + span, span)
    stop = start + len(CHAIN_INPUTS) * span
    text = circuit.deck(setting, setting.temp, code, points, 0.2e-6, stop, ["v(fbuf)"], step=1e-9)
    waves = circuit.simulate(setting, "chain", text, timeout_s=900)
    frequencies = []
    for index in range(len(CHAIN_INPUTS)):
        begin = start + index * span + settle
        frequencies.append(measure.frequency(waves["time"], waves["v(fbuf)"], setting.vdd / 2,
                                             begin, begin + window))
    return np.array(frequencies)


def parameters_text(stage, m0, dac_offset, ring, code):
    values = [("RESISTANCE_OHM", stage.resistance_ohm), ("OFFSET_V", stage.offset_v),
              ("MIRROR_RATIO", stage.mirror_ratio), ("ICTL_MAX_A", stage.ictl_max_a),
              ("COMPRESSION_ORDER", stage.compression_order), ("DAC_M0", m0),
              ("DAC_OFFSET_A", dac_offset),
              ("RING_GAIN_HZ_PER_A", ring.gain_hz_per_a), ("RING_OFFSET_A", ring.offset_a),
              ("STAGE_DELAY_S", ring.stage_delay_s), ("DEFICIT_HZ", ring.deficit_hz),
              ("DEFICIT_TAIL_A", ring.deficit_tail_a), ("DEFICIT_CURRENT_A", ring.deficit_current_a),
              ("RAMP_START_V", SPAN[0]), ("RAMP_STOP_V", SPAN[1])]
    lines = [f"localparam real {name} = {value:.9g};" for name, value in values]
    lines += [f"localparam int TRIM_CODE = {code};", f"localparam int RAMP_WINDOWS = {RAMP_WINDOWS};"]
    return "\n".join(lines) + "\n"


def run_model(folder, parameters):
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
    return parse_model_log(ran.stdout)


def parse_model_log(text):
    points, windows = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] in ("done", "VCD") or line.startswith(("VCD", "WARNING")):
            continue
        if "$finish" in line:
            continue
        try:
            if words[0] == "point" and len(words) == 3:
                points[round(float(words[1]), 6)] = float(words[2])
                continue
            if words[0] == "window" and len(words) == 3:
                windows.append((int(words[1]), float(words[2])))
                continue
        except ValueError:
            pass
        raise ngspice.SimulationError(f"model log: unreadable line {line!r}")
    missing = [vin for vin in CHAIN_INPUTS if round(vin, 6) not in points]
    if missing:
        raise ngspice.SimulationError(f"model log: no frequency at {missing}")
    if not windows:
        raise ngspice.SimulationError("model log: no windows")
    return points, windows


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def model(setting):
    code = bench.trimmed(setting)

    # the whole chain in transistors needs only the trim, so it runs beside the block curves
    with ThreadPoolExecutor(max_workers=1) as pool:
        chain_run = pool.submit(chain, setting, code)
        results = fitted_model(setting, code, chain_run)
    return results


def fitted_model(setting, code, chain_run):
    # the ring's curve spans the control currents at the ends of the span, so those two points
    # come first and the ring runs beside the input stage's whole sweep
    ends = block_sweep(setting, code, (SPAN[0], SPAN[1], SPAN[1] - SPAN[0]), "span_ends")
    if not np.allclose(ends["vin"], SPAN):
        raise ngspice.SimulationError(f"span end points at {ends['vin']} V")
    controls = np.geomspace(ends["ictl"][0], 1.03 * ends["ictl"][1], RING_POINTS)
    # the input sweep converges slowly point by point, so its two halves run side by side too
    steps = int(round(setting.vdd / SWEEP_STEP))
    middle = (steps // 2) * SWEEP_STEP
    with ThreadPoolExecutor(max_workers=2) as pool:
        ring_run = pool.submit(ring_curve, setting, code, controls)
        upper_run = pool.submit(block_sweep, setting, code,
                                (middle + SWEEP_STEP, setting.vdd, SWEEP_STEP), "blocks_upper")
        lower = block_sweep(setting, code, (0, middle, SWEEP_STEP), "blocks_lower")
        upper = upper_run.result()
        tails, frequencies = ring_run.result()
    sweep = {key: np.concatenate([lower[key], upper[key]]) for key in lower}

    # input stage
    vin = sweep["vin"]
    inside = (vin >= SPAN[0] - 1e-9) & (vin <= SPAN[1] + 1e-9)
    resistance = float(np.mean(sweep["top"][inside] / sweep["pass"][inside]))
    stage = fit.input_stage(vin, sweep["ictl"], resistance, SPAN)

    # dac and ring over the control currents that the span gives at this corner
    m0, dac_offset = fit.dac(controls, tails, code, (0, np.inf))
    ratio = m0 * (1 + code / fit.DAC_STEPS)
    ring = fit.ring(tails, frequencies)
    kappa = (ring.offset_a + dac_offset) / (ratio * stage.ictl(MID) + dac_offset + ring.offset_a)

    print(f"trim code {code}; R {resistance / 1e3:.2f} kOhm, offset {stage.offset_v * 1e3:+.2f} mV, "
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

    # model with the counter
    points, windows = run_model(setting.folder / "model", parameters_text(stage, m0, dac_offset, ring, code))
    codes = np.array([value for value, _ in windows])
    ramp = np.array([volts for _, volts in windows])
    inl = measure.inl_pct_fs(ramp, codes)

    # whole chain in transistors
    measured = chain_run.result()
    errors = []
    for vin_point, frequency in zip(CHAIN_INPUTS, measured):
        predicted = points[round(vin_point, 6)]
        errors.append(100 * (predicted / frequency - 1))
        print(f"vin {vin_point:.3f} V: transistors {frequency / 1e6:.3f} MHz, "
              f"model {predicted / 1e6:.3f} MHz ({errors[-1]:+.2f}%)", file=sys.stderr)

    # records for the datasheet's plots
    write_csv(setting.folder / "model_windows.csv", ["vin_v", "code"], zip(ramp, codes))
    write_csv(setting.folder / "model_chain.csv", ["vin_v", "transistors_hz", "model_hz"],
              [(v, f, points[round(v, 6)]) for v, f in zip(CHAIN_INPUTS, measured)])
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
