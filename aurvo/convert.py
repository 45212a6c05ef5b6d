"""Whole-circuit conversion: the macro in ngspice, the counter RTL in Icarus on its logic edges.

The counter runs after each transistor run on the edges of fout, clk, rst_n and en taken at
half the supply, as a logic input would take them. Co-simulating it in the transient instead
cut every analog step at each edge and cost more than the macro itself. The one signal that
flows back, chop in the chopped mode, depends on clk, rst_n and en alone, so the bench drives
it on the clk edges where the counter toggles it, and the replay must then give the same edges.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from aurvo import bench, circuit, measure, ngspice, trim

CLOCK_PERIOD = 1e-6
CLOCK_START = 0.1e-6
# reset ends before en, which passes two flip-flops at the clk edges of 1.1 and 2.1 us, and the
# first window starts one clk cycle later. The ring starts within 0.2 us, so en rises 0.5 us
# before the ring's window.
RESET_RELEASE = 0.3e-6
EN_RISE = 0.6e-6
FIRST_WINDOW = CLOCK_START + 3 * CLOCK_PERIOD
WINDOW = 8 * CLOCK_PERIOD
# the count reaches the window arithmetic two clk cycles after the ring made it
SAMPLE_LAG = 2 * CLOCK_PERIOD
# the last window sits above the span, where a strong signal must read full scale
INPUTS = (0.35, 0.6, 0.1, 1.0)
# A chopped code is the mean of two windows, one in each chop state, so each input costs twice
# the run. Mid-scale is read only where the part runs at its trim temperature, and its drift
# over temperature is held by the unchopped runs.
CHOPPED_INPUTS = (0.35, 0.6, 0.1)
CHOPPED_INPUTS_AWAY_FROM_TRIM = (0.6, 0.1)
# chop leaves its driver just after clk does; the replayed counter's edge must lie this close
CHOP_LAG = 0.3e-9
CHOP_TOLERANCE = 1e-9
# once its window has closed, the input drops to the slowest ring
REST_V = 0.1
# The transistor run ends shortly after the clk edge that takes the last closing sample, since
# no later fout edge reaches the code. The counter's clk then runs on in the replay, as edges
# one period apart, until the code is out.
ANALOG_MARGIN = 0.1e-6
# each input is the first window of a run of its own. They run one after another, because the
# sign-off already fills every core and more processes than cores cost CPU time.
JOBS = int(os.environ.get("AURVO_CONVERT_JOBS", "1"))
CODE_LINE = re.compile(r"^code (\d+) at (\d+) ns$", re.M)
CHOP_LINE = re.compile(r"^chop ([01]) at (\d+) ps$", re.M)

COUNTER_LINES = """
* system clock and reset from logic drivers
vclock clk_drive 0 pulse(0 {{vdd}} {clock_start:g} 0.2n 0.2n {half:g} {period:g})
xclockdriver clk_drive 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
vreset reset_drive 0 pwl(0 {{vdd}} 50n {{vdd}} 50.2n 0 {release:g} 0 {release_end:g} {{vdd}})
xresetdriver reset_drive 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2
"""
# the counter's pins in the order of benches/replay_counter.sv; chop_en is a strap, signal 4
LOGIC_PINS = ("fbuf", "clk", "rst_n", "en")
CHOP_EN_SIGNAL = 4
# a logic input's delay
INPUT_DELAY_S = 20e-12


def compile_counter(folder):
    folder.mkdir(parents=True, exist_ok=True)
    sources = [circuit.ROOT / "rtl" / "aurvo_counter.sv", circuit.ROOT / "benches" / "replay_counter.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "replay_counter"),
                             *map(str, sources)], capture_output=True, text=True)
    if result.returncode != 0:
        raise ngspice.SimulationError(f"iverilog failed: {result.stderr.strip()}")


def logic_events(waves, level, chop_en=False):
    """Every edge of the counter's pins as (time in ps, pin, level), in time order."""
    events = [(0, CHOP_EN_SIGNAL, int(chop_en))]
    time = waves["time"]
    for pin, name in enumerate(LOGIC_PINS):
        for edge, value in (("rise", 1), ("fall", 0)):
            for at in measure.crossings(time, waves[f"v({name})"], level, edge):
                events.append((round((at + INPUT_DELAY_S) * 1e12), pin, value))
    events.sort()
    return events


def extend_clock(events, stop):
    """The events with clk's last rising and falling edges repeated every period up to stop."""
    last = {}
    for time, pin, level in events:
        if pin == LOGIC_PINS.index("clk"):
            last[level] = time
    if set(last) != {0, 1}:
        raise ngspice.SimulationError("no rising and falling clk edge to extend")
    period = round(CLOCK_PERIOD * 1e12)
    added = []
    for level, time in last.items():
        time += period
        while time <= stop * 1e12:
            added.append((time, LOGIC_PINS.index("clk"), level))
            time += period
    return sorted(events + added)


def count(folder, events, chop_edges=None):
    """The counter's codes on the given edges, as (code, ns) pairs.

    With chop_edges, the times at which the bench toggled chop, the counter's own chop must
    toggle at each of them and nowhere else.
    """
    (folder / "events.txt").write_text("".join(f"{t} {pin} {value}\n" for t, pin, value in events))
    ran = subprocess.run(["vvp", "-n", "replay_counter"], cwd=folder, capture_output=True,
                         text=True, timeout=300)
    (folder / "counter.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "done" not in ran.stdout.split() or "error" in ran.stdout:
        raise ngspice.SimulationError(f"counter replay failed; see {folder / 'counter.log'}")
    if chop_edges is not None:
        check_chop(folder, [int(time) * 1e-12 for _, time in CHOP_LINE.findall(ran.stdout)],
                   chop_edges)
    return [(int(value), int(time)) for value, time in CODE_LINE.findall(ran.stdout)]


def check_chop(folder, counter_edges, bench_edges):
    if len(counter_edges) != len(bench_edges):
        raise ngspice.SimulationError(
            f"{folder}: the counter toggled chop {len(counter_edges)} times, the bench "
            f"{len(bench_edges)} times")
    for ours, theirs in zip(bench_edges, counter_edges):
        if abs(ours - theirs) > CHOP_TOLERANCE:
            raise ngspice.SimulationError(
                f"{folder}: chop toggled at {ours * 1e9:.2f} ns, the counter's at "
                f"{theirs * 1e9:.2f} ns")


def chop_schedule(windows, stop):
    """Times at which chop toggles: each clk edge that takes the sample closing a window."""
    edges = []
    closing = FIRST_WINDOW - SAMPLE_LAG + WINDOW
    while closing < stop and len(edges) < windows:
        edges.append(closing + CHOP_LAG)
        closing += WINDOW
    return edges


def window(setting, code, vin, extra):
    """The first code of a run held at vin, and when it came out.

    In the chopped mode that code is the mean of the first two windows.
    """
    folder = setting.folder / "convert" / f"vin_{vin:g}"
    compile_counter(folder)
    windows = 2 if setting.chop_en else 1
    closing = FIRST_WINDOW - SAMPLE_LAG + windows * WINDOW
    points = circuit.steps((vin, REST_V), closing, WINDOW)
    stop = closing + ANALOG_MARGIN
    chop_edges = chop_schedule(windows, stop) if setting.chop_en else []
    save = [f"v({name})" for name in LOGIC_PINS]
    text = circuit.deck(setting, setting.temp, code, points, EN_RISE, stop, save,
                        step=1e-9, extra=extra, chop_edges=chop_edges)
    ngspice.run(text, folder, "bench", timeout_s=1800)
    waves = ngspice.read_raw(folder / "bench.raw")
    events = extend_clock(logic_events(waves, setting.vdd / 2, setting.chop_en),
                          FIRST_WINDOW + windows * WINDOW + 0.6 * CLOCK_PERIOD)
    codes = count(folder, events, chop_edges if setting.chop_en else None)
    if len(codes) != 1:
        raise ngspice.SimulationError(f"{folder}: {len(codes)} codes from the counter, 1 expected")
    return codes[0]


def convert(setting):
    code, frequency = bench.trim_result(setting)
    extra = COUNTER_LINES.format(clock_start=CLOCK_START, half=CLOCK_PERIOD / 2 - 0.2e-9,
                                 period=CLOCK_PERIOD, release=RESET_RELEASE,
                                 release_end=RESET_RELEASE + 0.2e-9)
    inputs = INPUTS
    if setting.chop_en:
        at_trim = abs(setting.temp - trim.TRIM_TEMP) < 0.5
        inputs = CHOPPED_INPUTS if at_trim else CHOPPED_INPUTS_AWAY_FROM_TRIM
    with ThreadPoolExecutor(max_workers=max(JOBS, 1)) as pool:
        codes = list(pool.map(lambda vin: window(setting, code, vin, extra), inputs))
    mode = "chopped" if setting.chop_en else "unchopped"
    for vin, (value, time) in zip(inputs, codes):
        print(f"code at {vin:.2f} V: {value} (valid at {time} ns, {mode})", file=sys.stderr)
    values = dict(zip(inputs, (value for value, _ in codes)))
    results = {"code_span": values[0.6] - values[0.1], "f_mid_mhz": frequency / 1e6}
    if 0.35 in values:
        results["code_mid"] = values[0.35]
    if 1.0 in values:
        results["code_over_range"] = values[1.0]
    return results


def main():
    setting = circuit.Setting.from_environment()
    for name, value in convert(setting).items():
        print(f"{name}={value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
