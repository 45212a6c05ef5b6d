# AURVO

AURVO is a trimmed ring-VCO quantizer for the received-signal-strength channel of a low-power
SKY130 radio. It turns an RSSI voltage of 0.1 to 0.6 V into an 8-bit code at 125 kS/s. A
PMOS follower and a regulated transconductor turn the input into a control current, a 5-bit trim
DAC scales that current into the tails of a three-stage differential ring, and a counter counts
the ring's rising edges over 8 us windows of the 1 MHz system clock. The code is the count minus
128, clamped to 0..255, so 32 MHz at 0.35 V reads 128. A power-down pin, pd, stops every
current of the macro between receive slots. In the chopped mode, a strap set before the
production trim, the counter toggles the input stage's chopper at each window and each code is
the mean of the last two windows, so the input stage's offset cancels.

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
         followers, OTA,       diode, base and            three swing-enhanced                           ^    ^     ^   ^
         pass device, R,       binary legs, trim[4:0]     cells, replica and swing loop                  clk  rst_n en  chop_en
         chopper
 iref -> aurvo_bias --vbp, vbn--> input stage, keep-alive tails, tail offsets, swing reference, converter
 en ---> ring preset, converter, counter windows
 pd ---> bias clamps, input stage, replica, converter (power-down)
 chop <- aurvo_counter, to the input stage's chopper (chopped mode)
```

| block | drawn | layout |
|---|---|---|
| aurvo_ring | yes, layout/aurvo_ring.tcl | ![ring](doc/aurvo_ring_layout.png) |
| aurvo_dac | yes, layout/aurvo_dac.tcl | ![dac](doc/aurvo_dac_layout.png) |
| aurvo_bias, aurvo_input, aurvo_d2c | no, schematics with estimated wire loads | |

## Results

All figures come from the `signoff run signoff/aurvo.toml` of the clean-clone CI run reported
under Run time, with the ring and the DAC extracted from their layouts (capacitance only) and the
bias, input stage and converter as schematics with estimated wire loads. Rows not yet met stand
in signoff/pending with their figures, and doc/design_notes.rst gives their causes and the
attempts made on them.

| row | limit | figure | corner | state |
|---|---|---|---|---|
| supply current | at most 60 uA (stretch 40 uA) | 46.2 uA | tt | met (stretch missed) |
| supply current budget | at most 38 uA | 46.2 uA | tt | missed, pending after three attempts |
| supply current budget, fast | at most 44 uA | 50.6 uA | ff_hot | missed, pending after three attempts |
| current with pd high, en low or high | at most 1 uA | 3.8 nA | tt (1.8 nA ss_cold, 0.28 uA ff_hot) | met |
| wake-up from pd at 0.1 V | at most 200 ns | 130 ns | tt (127 ns ss_cold, 135 ns ff_hot) | met |
| current with iref open | under the running current | 0.0001 of it | tt (0.00003 ss_cold, 0.0037 ff_hot) | met |
| current with vin at vdda | at most 1.15 times that at 0.6 V | 1.115 | tt (1.062 ss_cold, 1.090 ff_hot) | met |
| code with vin at vdda | 255 | 255 | every corner | met |
| mid-scale after trim | 31.36 to 32.64 MHz | 31.57 to 32.15 MHz | nine process and supply points at 27 C | met |
| the same, mismatch | 31.36 to 32.64 MHz | 31.42 to 32.47 MHz | 10 samples each at tt, ff at 1.62 V, ss at 1.98 V | met |
| gain | at least 70 MHz/V | 79.9 MHz/V | tt (77.7 ss_cold, 81.7 ff_hot, 78.4 ss at 1.62 V and 85 C) | met |
| swing variation | under 15% | 5.0% | tt (5.8% ss_cold, 11.0% ff_hot, 5.7% ss at 1.62 V and 85 C) | met |
| start-up at 0.1 V | at most 200 ns | 129 ns | tt (127 ns ss_cold, 136 ns ff_hot) | met |
| start-up, mismatch | at most 200 ns | 113 to 148 ns | 10 samples at tt | met |
| start-up at 1.98 V and -40 C | at most 200 ns | 128 ns at 0.1 V, 94 ns at 0.125 V | ss with passives high (142 and 102 ns ff with passives low), each trimmed at 27 C at its process and supply | met |
| V-to-I phase margin, worse chop state | at least 60° | 79.9° | tt (79.3° ss_cold, 71.1° ff_hot) | met |
| swing loop phase margin | at least 60° | 66.8° | least of the three corners at 0.1 and 0.6 V | met |
| swing loop from either rail of vc | within 2% | 1.02% | tt (1.84% at most, ff_hot) | met |
| code at 0.35 V | 122 to 134 | 127 | tt | met |
| code at 0.35 V over temperature | 108 to 148 | 133 (ss_cold), 124 (ff_hot) | trimmed at 27 C | met |
| code span 0.1 to 0.6 V | at least 255 | 255 | every corner, and ss at 1.62 V and 85 C | met |
| code at 1.0 V, above the span | 255 | 255 | every corner, and ss at 1.62 V and 85 C | met |
| converter duty cycle | 40 to 60% | 50.1 to 52.3% | every corner, over the ring's whole range | met |
| converter duty cycle, mismatch | 40 to 60% | 43.9 to 59.1% | 10 samples at ff_hot | met |
| linearity | INL at most 2% FS | 1.33% FS | tt (1.87% ss_cold, 1.07% ff_hot), model | met |
| model agreement | within 3% | 0.81% | tt (0.87% ss_cold, 1.36% ff_hot), six inputs | met |
| counter bench | no failure, no unknown output | 0 and 0 (23 cases, 11 of them chopped) | Icarus, counter around the model | met |
| counter flow | no routing violation, slack at least 0 | 0; setup 1.41 / 4.95 ns, hold 0.59 / 0.14 ns | slow / fast Liberty, 5% derate | met |
| chopped input offset | within ±0.2 mV | -0.036 to +0.079 mV (chop low alone -5.6 to +6.2 mV) | 10 samples at tt, schematic input stage | met |
| settling after a chop toggle | at most 1 us | 104 to 319 ns | 10 samples at tt (under 1 ns at every corner without mismatch) | met |
| mid-scale after trim, chopped | 31.36 to 32.64 MHz | 31.78 MHz | tt (32.15 ss_cold, 32.13 ff_hot), trimmed in the chopped mode | met |
| code at 0.35 V, chopped | 122 to 134 | 127 | tt | met |
| code span, chopped | at least 255 | 255 | every corner | met |
| linearity, chopped | INL at most 2% FS | 1.15% FS | tt, model | met |
| model agreement, chopped | within 3% | 0.81% | tt, six inputs in each chop state | met |

Linearity at ss_cold is met by 0.13% FS. The input stage's wider output mirror, which the
current limit above the span needs for headroom, raised it from 1.78% (design notes, Input stage
at 9 uA). The model's record over temperature (doc/model_record.rst, `make model-record`, outside
CI, run on this netlist with chop_en low) meets linearity (1.87% FS at most), model agreement
(2.18% at most) and the drift band (codes 121.5 to 133.8 at 0.35 V) at -40, 27 and 85 °C at
each corner.

Without mismatch both chop states give the same transfer, so the chopped rows at the corners show
that the mode converts, trims and settles, and the offset's cancellation is shown by the chopped
offset row over ten mismatch samples. The input stage's noise, estimated from .noise of the
schematic input stage (`make characterise`), is 43 to 45 uV rms referred to vin from 10 Hz to
62.5 kHz, of which 38 to 41 uV rms is white.

The two drawn blocks are signed off on their own by signoff/aurvo_ring.toml and
signoff/aurvo_dac.toml, each with zero DRC errors in KLayout's deck and Magic's full rules, an
LVS match, and one row on the block alone: the ring's frequency with every tail at 4 uA
(21.8 to 25.4 MHz) and the DAC's tail ratio at code 31 (3.20 to 3.25, design ratio 59/18).
The DAC's planted fault, one unit leg drawn narrow, is caught by its LVS, and the ring's, the
preset pair left out of the delay cell, by the start-up row (229 ns at tt, 231 ns at ss_cold
and 219 ns at ff_hot). In signoff/aurvo.toml the counter's two faults, one bit dropped from the
Gray-to-binary conversion and the chopped mean without its rounding, are caught by the counter
bench (17 and 4 failing cases), and the V-to-I output mirror drawn at l=1 in place of l=6 by
model agreement (5.5 to 7.4% at the three corners). The V-to-I pass device drawn at a tenth of
its width is not caught by linearity, because the input stage's loop absorbs it over the whole
span (design notes, Narrow pass device), and it stands in signoff/pending as a listed miss.

## Set-up

Two commands do everything from a fresh clone. The first draws the ring and the DAC, trims,
converts 0.35, 0.6, 0.1 and 1.0 V at the typical corner and prints the codes. From a fresh
clone on a quiet 8-core machine it took 306 s of wall time and 5.1 CPU-minutes, because the
four conversion windows run one after another. `make convert CHOP_EN=1` trims and converts in
the chopped mode instead, 0.35, 0.6 and 0.1 V, each code the mean of two windows. The second
runs the tests.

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
| `make trim CORNER=ff_hot` | the production trim (`CHOP_EN=1` for the chopped mode) |
| `make layout` | the GDS of the ring and the DAC in build/layout |
| `make layout-png` | the layout pictures in doc/ |
| `make test` | measurement, model fitting, trim and counter bench tests |
| `make signoff` | the whole sign-off, every configuration in signoff/ |
| `make crossings` | each block's shortest bench at the corners beyond the sign-off's, outside CI |
| `make model-record` | the model's transfer at every corner and temperature into doc/model_record.rst, outside CI |
| `make characterise` | the code's sensitivity to vdda and iref at the three corners, outside CI |
| `make datasheet` | the datasheet's table and plots from the last sign-off run and `make characterise` |
| `make pending` | the open items |

## Run time

`.ci/run` from a clean clone with an empty HOME, on 8 cores and timed with
`/usr/bin/time -v bash .ci/run`, took 1665 s of wall time (27.7 minutes) and 11041 s of user
and system time (184 CPU-minutes), inside the 30 minutes and the 200 CPU-minutes allowed.
Almost all of it is `signoff run signoff/aurvo.toml`: 1181 s for the specification rows and
447 s for the five planted faults. Set-up, tests and the drawn blocks' two configurations
take the remaining 37 s.

The conversion bench is the largest part (seven runs, each input a whole 8 us window of the
macro, two windows in the chopped mode), then the 39 production trims of the trim bench and the
trims that open every other command bench. Each bench runs its simulations one after another
while the sign-off fills the cores, because more processes than cores cost CPU time. The model
bench runs its whole chain and ring curve beside its sweeps when the kernel's count of runnable
tasks leaves cores idle, which happens in the fault runs, where the sign-off takes a fault's
corners in turn. Two earlier clean-clone runs on the same machine, before the last cuts, took
1862 s with 206 CPU-minutes and 1803 s with 202. The design notes (Run time of the sign-off)
give the profile and what was tried.

## Production trim

The trim is a binary search on trim[4:0] at 27 C, with 0.35 V at the input and the supply and
process of the part (aurvo/trim.py). Each step is one short transient of the whole macro that
measures fout. After the search the codes on both sides of its last step are measured too, and
the code closest to 32 MHz is kept. When that code misses 32 MHz by more than 2% the trim
reports it as out of range, with the code, its frequency and the error. In the chopped mode
each code is measured with chop held low and then high, and the mean of the two frequencies is
trimmed, because the chopped codes are means of one window in each state. Every bench that needs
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
