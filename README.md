# AURVO

AURVO is a trimmed ring-VCO quantizer for the received-signal-strength channel of a low-power
SKY130 radio. It turns an RSSI voltage of 0.1 to 0.6 V into an 8-bit code at 125 kS/s. A
PMOS follower and a regulated transconductor turn the input into a control current, a 5-bit trim
DAC scales that current into the tails of a three-stage differential ring, and a counter counts
the ring's rising edges over 8 us windows of the 1 MHz system clock. The code is the count minus
128, clamped to 0..255, so 32 MHz at 0.35 V reads 128.

The ring holds its own swing. A replica of one cell's low side carries a fourth DAC tail, and an
amplifier sets the load control line vc so that the replica's whole tail drops 0.2 V, which is
a copy of iref across a poly resistor. Each load is an lvt PMOS on vc with a poly resistor in
parallel, so the swing stays near 0.2 V a side and the frequency follows the tail current.
iref is the radio's bandgap voltage across a res_high_po, so the swing does not depend on the
poly sheet.

The analog part is the hand-written SPICE subcircuit `aurvo` (spice/aurvo.spice and one file a
block). The counter is the SystemVerilog module `aurvo_counter` (rtl/aurvo_counter.sv). The
ring (with its replica) and the trim DAC are drawn by short Magic scripts from the kit's device
generators and signed off extracted. A real-number SystemVerilog model of the analog part
(model/aurvo_model.sv) takes its parameters from block runs at each corner and drives the
counter in Icarus. doc/datasheet.rst is the reference manual of the macro.

```
          vdda                                                                         vddd
 vin --> aurvo_input --ictl--> aurvo_dac --tail_a,b,c,r--> aurvo_ring --outp,outn--> aurvo_d2c --fout--> aurvo_counter --> code[7:0], valid
         followers, OTA,       diode, base and            three swing-enhanced                           ^    ^     ^
         pass device, R        binary legs, trim[4:0]     cells, replica and swing loop                  clk  rst_n en
 iref -> aurvo_bias --vbp, vbn--> input stage, keep-alive tails, tail offsets, swing reference, converter
 en ---> ring preset, converter, counter windows
```

| block | drawn | layout |
|---|---|---|
| aurvo_ring | yes, layout/aurvo_ring.tcl | ![ring](doc/aurvo_ring_layout.png) |
| aurvo_dac | yes, layout/aurvo_dac.tcl | ![dac](doc/aurvo_dac_layout.png) |
| aurvo_bias, aurvo_input, aurvo_d2c | no, schematics with estimated wire loads | |

## Results

All figures come from one `signoff run signoff/aurvo.toml` of this netlist, with the ring and the
DAC extracted from their layouts (capacitance only) and the bias, input stage and converter as
schematics with estimated wire loads. Rows not yet met stand in signoff/pending with their
figures, and doc/design_notes.rst gives their causes and the attempts made on them.

| row | limit | figure | corner | state |
|---|---|---|---|---|
| supply current | at most 60 uA (stretch 40 uA) | 54.8 uA | tt | met (stretch missed) |
| mid-scale after trim | 31.36 to 32.64 MHz | 31.79 to 32.37 MHz | nine process and supply points at 27 C | met |
| the same, mismatch | 31.36 to 32.64 MHz | 31.61 to 32.48 MHz | 10 samples each at tt, ff at 1.62 V, ss at 1.98 V | met |
| gain | at least 70 MHz/V | 80.2 MHz/V | tt (80.7 ss_cold, 79.0 ff_hot, 77.0 ss at 1.62 V and 85 C) | met |
| swing variation | under 15% | 3.6% | tt (6.3% ss_cold, 6.6% ff_hot, 3.6% ss at 1.62 V and 85 C) | met |
| start-up at 0.1 V | at most 200 ns | 127 ns | tt (128 ns ss_cold, 134 ns ff_hot) | met |
| start-up, mismatch | at most 200 ns | 123 to 140 ns | 10 samples at tt | met |
| V-to-I phase margin | at least 60° | 81° | tt (76° at least, ff_hot) | met |
| swing loop phase margin | at least 60° | 69.5° | least of the three corners at 0.1 and 0.6 V | met |
| swing loop from either rail of vc | within 2% | 0.69% | tt (1.57% at most, ff_hot) | met |
| code at 0.35 V | 122 to 134 | 130 | tt | met |
| code at 0.35 V over temperature | 108 to 148 | 133 (ss_cold), 121 (ff_hot) | trimmed at 27 C | met |
| code span 0.1 to 0.6 V | at least 255 | 255 | every corner, and ss at 1.62 V and 85 C | met |
| code at 1.0 V, above the span | 255 | 255 | every corner, and ss at 1.62 V and 85 C | met |
| converter duty cycle | 40 to 60% | 48.6 to 51.5% | every corner, over the ring's whole range | met |
| linearity | INL at most 2% FS | 1.13% FS | tt (1.78% ss_cold, 0.89% ff_hot), model | met |
| model agreement | within 3% | 0.66% | tt (0.86% ss_cold, 1.13% ff_hot), six inputs | met |
| counter bench | no failure, no unknown output | 0 and 0 | Icarus, counter around the model | met |
| counter flow | no routing violation, slack at least 0 | 0; setup 1.45 / 4.96 ns, hold 0.63 / 0.16 ns | slow / fast Liberty, 5% derate | met |

The model's record over temperature (doc/model_record.rst, `make model-record`, outside CI)
meets linearity, model agreement and the drift band at -40, 27 and 85 °C at each corner.

The two drawn blocks are signed off on their own by signoff/aurvo_ring.toml and
signoff/aurvo_dac.toml, each with zero DRC errors in KLayout's deck and Magic's full rules, an
LVS match, and one row on the block alone: the ring's frequency with every tail at 4 uA
(19.3 to 23.1 MHz) and the DAC's tail ratio at code 31 (3.20 to 3.25, design ratio 59/18).
The DAC's planted fault, one unit leg drawn narrow, is caught by its LVS, and the ring's, the
preset pair left out of the delay cell, by the start-up row. In signoff/aurvo.toml the
counter's fault, one bit dropped from the Gray-to-binary conversion, is caught by the counter
bench. The V-to-I pass device drawn at a tenth of its width is not caught by linearity,
because the input stage's loop absorbs it over the whole span (design notes, Narrow pass
device), and it stands in signoff/pending as a listed miss.

## Set-up

Two commands do everything from a fresh clone. The first draws the ring and the DAC, trims,
converts 0.35, 0.6, 0.1 and 1.0 V at the typical corner and prints the codes. The second runs
the tests.

```
make convert
make test
```

Both need the `signoff` command, which is a required tool of this project: it runs every bench
at each corner, holds each figure to the specification and gives the verdict. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending. The machine also needs ngspice 45,
Icarus Verilog, Magic, netgen and KLayout, the sky130A PDK under $PDK_ROOT, OpenROAD, Yosys and
the OpenROAD flow scripts under $FLOW_HOME for the counter's flow, and Python 3 with NumPy.
`make setup` makes a virtual environment in build/ with pytest; `make plots` adds matplotlib
to it.

| command | does |
|---|---|
| `make sim BENCH=transfer CORNER=ss_cold` | one bench at one corner |
| `make trim CORNER=ff_hot` | the production trim |
| `make layout` | the GDS of the ring and the DAC in build/layout |
| `make layout-png` | the layout pictures in doc/ |
| `make test` | measurement, model fitting, trim and counter bench tests |
| `make signoff` | the whole sign-off, every configuration in signoff/ |
| `make crossings` | each block's shortest bench at the corners beyond the sign-off's, outside CI |
| `make model-record` | the model's transfer at every corner and temperature into doc/model_record.rst, outside CI |
| `make characterise` | supply current at the outer corners and the code's sensitivity to vdda and iref, outside CI |
| `make datasheet` | the datasheet's table and plots from the last sign-off run and `make characterise` |
| `make pending` | the open items |

## Run time

`.ci/run` took 1913 s of wall time from a clean clone on 8 cores, a little over the 30 minutes
aimed at. Almost all of it is `signoff run signoff/aurvo.toml`: 1432 s for the specification
rows and 444 s for the three planted faults. The drawn blocks' configurations take under 15 s
each. The longest bench is the conversion, 679 to 804 s a corner on one thread (trim included),
which is over its budget of 180 s. The model bench takes 217 to 233 s a corner, within its
budget of 300 s, and a trim step takes 5 to 6 s.

## Production trim

The trim is a binary search on trim[4:0] at 27 C, with 0.35 V at the input and the supply and
process of the part (aurvo/trim.py). Each step is one short transient of the whole macro that
measures fout. After the search the codes on both sides of its last step are measured too, and
the code closest to 32 MHz is kept. When that code misses 32 MHz by more than 2% the trim
reports it as out of range, with the code, its frequency and the error. Every bench that needs
a trimmed part runs this same search first, on the same netlist with only parameter values
changed, so a mismatch sample is trimmed on its own devices.

## Layout of the repository

| folder | holds |
|---|---|
| spice/ | the blocks and the top subcircuit |
| rtl/ | the counter |
| model/ | the real-number model of the analog part |
| aurvo/ | trim, benches, model fitting and measurement code in Python |
| layout/ | the Magic scripts of the drawn ring and DAC |
| flow/ | the counter's settings and constraints for the stock OpenROAD flow |
| benches/ | the loop-gain and block decks, the counter's replay wrapper and the model and counter testbenches |
| scripts/ | the DAC netlist generator, the layout picture script and the datasheet and model record scripts |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run outside CI |
| tests/ | pytest tests, their inputs in tests/cases and the planted faults |
| doc/ | datasheet, design review, design notes, model record and pictures |
