"""The bench circuit around the aurvo macro, shared by every command bench."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from aurvo import ngspice

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DRIVER_CELLS = ("sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__buf_2")

# fout wire to the counter's clock buffer, estimated
FOUT_WIRE_F = 10e-15

# The radio makes iref as its bandgap voltage across a res_high_po, so iref follows the
# poly sheet. 602 um of the 0.35 um resistor gives 2 uA at typical.
BANDGAP_V = 1.2


def reference_lines(bandgap_v=BANDGAP_V):
    return f"""vbandgap bandgap 0 {bandgap_v:g}
xrbandgap bandgap bandgap_return 0 sky130_fd_pr__res_high_po_0p35 l=602
vbandgap_return bandgap_return 0 0
firef 0 iref vbandgap_return 1"""


REFERENCE_LINES = reference_lines()


def chop_enabled(environment=None):
    """The chopped-mode strap as a row's at value gives it (SIGNOFF_CHOP_EN); absent is low."""
    environment = os.environ if environment is None else environment
    text = environment.get("SIGNOFF_CHOP_EN", "0").strip()
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise SystemExit(f"SIGNOFF_CHOP_EN={text!r}: the strap is 0 or 1")
    return value == 1.0


@dataclass
class Setting:
    """One operating point of the bench: what the corner and the row give."""

    corner: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    chop_en: bool = False

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"missing environment: {', '.join(missing)} (run through signoff)")
        return cls(corner=os.environ["SIGNOFF_CORNER"],
                   header=Path(os.environ["SIGNOFF_HEADER"]),
                   netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                   folder=Path(os.environ["SIGNOFF_DIR"]),
                   vdd=float(os.environ["SIGNOFF_VDD"]),
                   temp=float(os.environ["SIGNOFF_TEMP"]),
                   chop_en=chop_enabled())


def header_at(setting, temp):
    """The corner's model header with its temperature and supply set here."""
    text = setting.header.read_text()
    if not re.search(r"^\.temp\s", text, re.M) or not re.search(r"^\.param\s+vdd\s*=", text, re.M):
        raise ngspice.SimulationError(f"{setting.header}: no .temp or vdd line to set")
    text = re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M)
    text = re.sub(r"^\.param\s+vdd\s*=.*$", f".param vdd={setting.vdd:g}", text, flags=re.M)
    return text


def driver_cells(folder):
    """Copy the kit's driver and clock buffer cells into the run folder."""
    target = Path(folder) / "driver_cells.spice"
    if target.exists():
        return target
    text = STANDARD_CELLS.read_text()
    found = []
    for name in DRIVER_CELLS:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise ngspice.SimulationError(f"{STANDARD_CELLS}: no subcircuit {name}")
        found.append(match.group(0))
    target.write_text("\n\n".join(found) + "\n")
    return target


def trim_sources(code):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} outside 0..31")
    lines = []
    for bit in range(5):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit} 0 {level}")
    return "\n".join(lines)


def steps(values, first_step, spacing):
    """PWL points that hold each value and step to the next with a 0.5 ns edge."""
    points = [(0, values[0])]
    for index in range(1, len(values)):
        t0 = first_step + (index - 1) * spacing
        points += [(t0, values[index - 1]), (t0 + 0.5e-9, values[index])]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def logic_wave(edges, edge=0.2e-9, start=0):
    """PWL of a logic level that starts at start (0 or 1) and toggles at each time in edges."""
    high = "{vdd}"
    if not edges:
        return high if start else "0"
    points, level = [(0, high if start else 0)], start
    for time in edges:
        points += [(time, high if level else 0), (time + edge, 0 if level else high)]
        level = 1 - level
    return pwl(points)


def split_top(folder):
    """The top subcircuit with each block's vdda on a pin of its own, as aurvo_split.

    Returns the file and the blocks in pin order.
    """
    source = (ROOT / "spice" / "aurvo.spice").read_text()
    header = re.search(r"^\.subckt\s+aurvo\s+vdda\s+(.*)$", source, re.M)
    if not header:
        raise ngspice.SimulationError("spice/aurvo.spice: no '.subckt aurvo vdda ...' line")
    blocks, body = [], []
    for line in source[header.end():].splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and "vdda" in tokens[1:-1]:
            block = tokens[0][1:]
            blocks.append(block)
            line = " ".join(f"vdda_{block}" if token == "vdda" else token for token in tokens)
        body.append(line)
    pins = " ".join(f"vdda_{block}" for block in blocks)
    target = Path(folder) / "aurvo_split.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f".subckt aurvo_split {pins} {header.group(1)}\n" + "\n".join(body) + "\n")
    return target, blocks


def deck(setting, temp, code, vin_points, en_rise, stop, save, step=None, extra="",
         reference=REFERENCE_LINES, en_edges=None, pd_edges=None, pd_start=0, split=False,
         chop_edges=None, chop_start=0):
    """A transient deck of the whole macro, writing the saved vectors to bench.raw.

    With nothing to save the deck has no control section, for a Session to run.

    vin_points is a PWL list of (time, volts) for the source behind 10 kOhm.
    en rises at en_rise with a 0.2 ns edge into a kit buffer; en_edges and pd_edges give
    every toggle of en and pd instead, from low at time zero (pd from pd_start). chop_edges
    gives every toggle of chop from chop_start.
    With split, each block draws from a supply of its own, vsupply_BLOCK.
    """
    step = step or stop / 2000
    top, dut, supplies = "", "vdda", "vsupply vdda 0 {vdd}"
    if split:
        path, blocks = split_top(setting.folder)
        top = f".include {path}\n"
        dut = " ".join(f"vdda_{block}" for block in blocks)
        supplies = "\n".join(f"vsupply_{block} vdda_{block} 0 {{vdd}}" for block in blocks)
    if en_edges is None:
        en_edges = [en_rise] if en_rise is not None else []
    return f"""aurvo bench
{header_at(setting, temp)}
.include {setting.netlist}
.include {ROOT / 'spice' / 'aurvo.spice'}
{top}.include {driver_cells(setting.folder)}

* supplies and reference
{supplies}
vlogic vddd 0 {{vdd}}
{reference}

* input through the rssi source impedance
vinput vin_source 0 {pwl(vin_points)}
rsource vin_source vin 10k

* en from a logic driver
venable en_drive 0 {logic_wave(en_edges)}
xendriver en_drive 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* power-down from a logic driver
vpowerdown pd_drive 0 {logic_wave(pd_edges or [], start=pd_start)}
xpddriver pd_drive 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

* chopper state from a logic driver, as the counter gives it
vchop chop_drive 0 {logic_wave(chop_edges or [], start=chop_start)}
xchopdriver chop_drive 0 0 vddd vddd chop sky130_fd_sc_hd__buf_2

* trim pins
{trim_sources(code)}

xdut {dut} 0 vin iref pd en chop trim4 trim3 trim2 trim1 trim0 fout {'aurvo_split' if split else 'aurvo'}

* counter clock pin
xclock fout 0 0 vddd vddd fbuf sky130_fd_sc_hd__clkbuf_1
cwire fout 0 {FOUT_WIRE_F:g}
{extra}
* klu is about an eighth faster than the default solver on this circuit, with equal results
.option klu
.tran {step:.4g} {stop:.6g}
{CONTROL.format(save=' '.join(save)) if save else ''}.end
"""


CONTROL = """.control
set num_threads=1
set filetype=binary
save {save}
run
write bench.raw {save}
.endc
"""


def simulate(setting, name, text, timeout_s=900):
    folder = setting.folder / name
    ngspice.run(text, folder, "bench", timeout_s=timeout_s)
    return ngspice.read_raw(folder / "bench.raw")
