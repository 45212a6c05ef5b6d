# AURVO

AURVO is a trimmed ring-VCO quantizer for the received-signal-strength channel of a low-power
SKY130 radio. It turns an RSSI voltage of 0.1 to 0.6 V into an 8-bit code at 125 kS/s. A
PMOS follower and a regulated transconductor turn the input into a control current, a 5-bit trim
DAC scales that current into the tails of a three-stage differential ring, and a counter counts
the ring's rising edges over 8 us windows of the 1 MHz system clock. The code is the count minus
128, clamped to 0..255, so 32 MHz at 0.35 V reads 128.

The analog part is the hand-written SPICE subcircuit `aurvo` (spice/aurvo.spice and one file a
block). The counter is the SystemVerilog module `aurvo_counter` (rtl/aurvo_counter.sv).

```
          vdda                                                                       vddd
 vin --> aurvo_input --ictl--> aurvo_dac --tail_a,b,c--> aurvo_ring --outp,outn--> aurvo_d2c --fout--> aurvo_counter --> code[7:0], valid
         followers, OTA,       diode, base and          three swing-enhanced                             ^    ^     ^
         pass device, R        binary legs, trim[4:0]   symmetric-load cells                             clk  rst_n en
 iref -> aurvo_bias --vbp, vbn, vc--> input stage, keep-alive tails, loads, converter
 en ---> ring tails and preset, converter, counter windows
```

## Results

No block is drawn yet, so every figure below is from the schematic with estimated wire loads.
All come from one `signoff run signoff/aurvo.toml` of this netlist. Rows not yet met stand in
signoff/pending with their figures, and doc/design_notes.rst gives their causes and the attempts
made on them.

| row | limit | figure | corner | state |
|---|---|---|---|---|
| supply current | at most 60 uA (stretch 40 uA) | 35.4 uA | tt | met |
| mid-scale after trim | 31.36 to 32.64 MHz | 31.70 to 32.15 MHz | nine process and supply points at 27 C | met |
| the same, mismatch | 31.36 to 32.64 MHz | 31.62 to 32.41 MHz | 10 samples each at tt, ff at 1.62 V, ss at 1.98 V | met |
| gain | at least 70 MHz/V | 58.3 MHz/V | tt (59.1 ss_cold, 52.0 ff_hot) | missed |
| swing variation | under 15% | 27.3% | tt (46.6% ss_cold, 174% ff_hot) | missed |
| start-up at 0.1 V | at most 200 ns | 132 ns | tt (100 ns ff_hot, 546 ns ss_cold) | missed at ss_cold |
| V-to-I phase margin | at least 60° | 80.9° | tt (74.0° at least, ff_hot) | met |
| code at 0.35 V | 122 to 134 | 128 | tt | met |
| code span 0.1 to 0.6 V | at least 255 | 255 | tt and ss_cold (233 ff_hot) | missed at ff_hot |
| linearity, model agreement, counter bench and flow | | not built yet | | pending |

## Set-up

Two commands do everything from a fresh clone. The first converts 0.35, 0.6 and 0.1 V at the
typical corner and prints the codes. The second runs the tests.

```
make convert
make test
```

Both need the `signoff` command, which is a required tool of this project: it runs every bench
at each corner, holds each figure to the specification and gives the verdict. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending. The machine also needs ngspice 45 with its Icarus co-simulation library,
Icarus Verilog, the sky130A PDK under $PDK_ROOT and Python 3 with NumPy. `make setup` makes a
virtual environment in build/ with pytest.

| command | does |
|---|---|
| `make sim BENCH=transfer CORNER=ss_cold` | one bench at one corner |
| `make trim CORNER=ff_hot` | the production trim |
| `make test` | measurement, trim and counter tests |
| `make signoff` | the whole sign-off |
| `make pending` | the open items |

## Run time

`.ci/run` took 440 to 596 s of wall time in five runs from clean clones on 8 cores, almost all
of it in `signoff run`. The longest bench is the conversion, about 6 minutes a corner on one
thread, which is over its budget of 180 s. A trim step takes 5 to 6 s.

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
| aurvo/ | trim, benches and measurement code in Python |
| benches/ | the loop-gain deck and the counter's co-simulation wrapper |
| scripts/ | the DAC netlist generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests and the counter testbench |
| doc/ | design review and design notes |
