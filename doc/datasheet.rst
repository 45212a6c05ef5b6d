AURVO datasheet
===============

AURVO is a trimmed ring-VCO quantizer for the received-signal-strength channel of a SKY130
radio. It converts an RSSI voltage of 0.1 to 0.6 V into an 8-bit code at 125 kS/s. The input
voltage sets a control current, a 5-bit trim DAC scales that current into the tails of a
three-stage differential ring, and a counter counts the ring's rising edges over windows of
8 us of the 1 MHz system clock. The code is the window count minus 128, clamped to 0..255, so
32 MHz reads 128. After the production trim, 0.35 V gives 32 MHz at 27 °C.

The macro is the analog subcircuit ``aurvo`` (spice/aurvo.spice), with the ports
``vdda vssa vin iref pd en chop trim4 trim3 trim2 trim1 trim0 fout`` in that order, beside the
counter module ``aurvo_counter`` (rtl/aurvo_counter.sv). The ring and the trim DAC are drawn
hard blocks. The bias, input stage and converter are schematics.

Block diagram
-------------

::

            vdda                                                                      vddd
   vin --> aurvo_input --ictl--> aurvo_dac --tail_a,b,c,r--> aurvo_ring --outp,outn--> aurvo_d2c --fout--> aurvo_counter --> code[7:0]
           followers, OTA,       NMOS diode, base          three delay cells,                                ^    ^    ^   ^  valid
           pass device, R,       and binary legs           replica and swing loop                            clk  rst_n en chop_en
           chopper
   iref -> aurvo_bias --vbp, vbn--> input stage, tail offsets, keep-alive tails, swing reference, converter
   en ---> ring preset, converter, counter windows
   pd ---> bias clamps, input stage, replica, converter (power-down)
   chop <-- aurvo_counter, to the input stage's chopper (chopped mode)

A PMOS source follower lifts the input, and an OTA drives an NMOS pass device so that the top
of a poly resistor R follows the input. The current vin/R is mirrored one to one into
the DAC as ictl. The DAC gives each ring stage and the replica a tail of
M0·(1 + code/28)·ictl. A replica of one cell's low side carries the fourth tail, and the swing
loop sets the load control line vc so that the replica drops 0.2 V, a copy of iref across a
poly resistor. The ring's swing is therefore held, and its frequency follows its tail. The
converter squares the ring output into fout, which clocks the counter.

Pins
----

======== ========= =============== ===============================================================
pin      direction level           function
======== ========= =============== ===============================================================
vdda     supply    1.62 to 1.98 V  analog supply
vssa     supply    0 V             analog ground, the only substrate tap of the analog blocks
vin      input     0.1 to 0.6 V    RSSI voltage, source impedance up to 10 kOhm
iref     input     2 uA typical    reference current sunk into the macro, the radio's bandgap
                                   voltage across a res_high_po, so it follows the poly sheet
pd       input     CMOS            power-down, active high; every current of the macro stops
en       input     CMOS            starts the ring, the converter and the counter's windows;
                                   low while pd is high, and for 8 us after power-up
chop     input     CMOS            chopper state of the input stage, from the counter's chop
trim4:0  input     CMOS            trim code, static after the production trim
fout     output    CMOS            ring clock, also the counter's clock
vddd     supply    as vdda         counter supply
vssd     supply    0 V             counter ground
clk      input     1 MHz           system clock, a window is 8 cycles
rst_n    input     CMOS            asynchronous reset, active low, released while en is low
chop_en  input     CMOS            chopped mode, a strap set before the production trim and
                                   never changed after it
code7:0  output    CMOS            latest code
valid    output    CMOS            high for one clk cycle with each new code
chop     output    CMOS            chopper state, to the macro's chop pin; low while chop_en is
                                   low
======== ========= =============== ===============================================================

Operating conditions
--------------------

================================ ============= ========================================
quantity                         range         note
================================ ============= ========================================
vdda, vddd                       1.62 to 1.98 V
temperature                      -40 to 85 °C
iref                             2 uA typical  1.2 V across 602 um of res_high_po_0p35
vin                              0.1 to 0.6 V  code 0 below 0.17 V, code 255
                                               above 0.53 to 0.54 V (model bench,
                                               sign-off, three corners)
clk                              1 MHz
trim code                        0 to 31       set once per part by the production trim
================================ ============= ========================================

Power-down
----------

With pd high every current of the macro stops, whether iref flows or not. The bias holds vbn at
vssa and vbp at vdda, the input stage holds the pass device's gate and ictl at vssa and opens
the path of R, the replica holds vc at vdda, and the converter, whose tail stops with vbn, holds
fout low whatever en does. iref, when it flows, then runs to vssa through the vbn clamp. The macro
draws leakage only.

en must be low while pd is high. The wake-up sequence is:

1. Hold en low and take pd low.
2. Wait at least 8 us, while the bias, the V-to-I loop, the DAC line and vc settle. The DAC line
   at 0.1 V is the slowest.
3. Raise en. The ring starts within the start-up time given below.

At power-up the same order applies. Hold en low while vdda rises, wait at least 8 us after vdda
is within its range with pd low, then raise en. With en high while vdda rises, the ring can stay
stopped for several microseconds after the supply is up, and the first codes are wrong.

The macro has safe states outside that sequence. With iref absent and pd low, the bias line of
the input stage's current limit rises to vdda and cuts the path of R, so no branch runs away
and the macro draws 6 nA at tt and 0.19 uA at ff_hot. An input above the span, up to vdda,
reads 255, and ictl is limited to about 1.10 to 1.16 times its value at 0.6 V (a DC sweep of the
input stage and the DAC, schematic), so the current stays within 1.15 times that at 0.6 V.

Chopped mode
------------

The input stage's offset (its followers, the OTA's pair and its mirror) shifts the transfer, and
after the trim at 0.35 V it moves the codes at the ends of the span. With the strap chop_en high
the counter drives the macro's chop pin, and the input stage's chopper swaps the gates of its two
followers (vin and the top of R) and the roles of the OTA's mirror (which drain is the diode and
which drives the second stage). The offset of each of those devices changes sign with chop, and
the loop keeps its sense in both states. chop toggles on the clk edge that takes the Gray sample
closing a window, so every window is counted in one chop state, and each code is the mean of the
last two windows' counts, rounded half up:

   code = clamp(((n\ :sub:`k` + n\ :sub:`k-1` + 1) >> 1) - 128, 0, 255)

The offset and the 1/f noise of the followers and the OTA cancel in the mean, and codes still
come every 8 us.
The first valid after en comes at the end of the second window. The OTA's systematic offset does
not change sign with chop and is held under 0.2 mV by the OTA itself.

chop_en is a strap like trim[4:0]. The offset that chopping removes is otherwise part of the
trimmed transfer, so one trim code does not serve both modes: chop_en must be set before the
production trim, which then runs in that mode, and it must never change afterwards. With
chop_en low chop stays low, and the counter and the macro behave exactly as without the mode.

After a toggle the V-to-I loop settles again within the time given in the electrical
characteristics, and the settling error of one window is returned by the next, because the
toggles alternate in direction. The input stage's noise in the table is an estimate from a
.noise analysis of the input stage with its loop closed, referred to vin and integrated from
10 Hz to 62.5 kHz, because ngspice has no periodic noise analysis. The 1/f part is the sum of the
flicker generators that ngspice reports, and the white part the rest. The estimate is taken
with chop held low. In the chopped mode the 1/f part of the followers and the OTA cancels in
the mean of two windows, but not that of the output mirror, which sits after the chopper. No
estimate of the chopped mode was run.

Electrical characteristics
--------------------------

Each figure names the bench that made it and the netlist it ran on. "Sign-off" is the run of
``signoff run signoff/aurvo.toml`` that the README reports: the ring and the DAC extracted
from their layouts (capacitance only), the bias, input stage and converter as schematics with
estimated wire loads. "Characterisation" is ``make characterise``, the sensitivity bench on
the same netlists, which no row of the sign-off uses. "Model" is the real-number model of
model/aurvo_model.sv with parameters from the block runs of the model bench at that corner.
The corners are tt (27 °C, 1.8 V), ss_cold (-40 °C, 1.62 V, high resistance and capacitance)
and ff_hot (85 °C, 1.98 V, low resistance and capacitance). Min and max are over those three
unless the row says otherwise.

.. include:: datasheet_figures.rst

Each block's current from vdda, measured on a supply of its own in the idd bench of the
sign-off (ring and DAC extracted), at the input voltages given, running (en high), with en low
and with pd high. iref flows in every case, and the DAC draws nothing from vdda.

.. include:: datasheet_blocks.rst

The supply current excludes iref. With en low the ring's tails keep flowing into the preset and
the converter's tail into vdda, so the macro draws most of its running current while iref
flows. At ff_hot the running current is 50.6 uA, over the 44 uA that the architecture budgets
there, and at tt 46.2 uA against its 38 uA budget (both open in signoff/pending). With pd high
the macro draws leakage, most of it in the converter's output mirror at ff_hot. The code at
0.35 V falls as iref rises, because the ring's swing is a copy of iref across a poly resistor,
and rises with vdda by 2.6 to 4.0 codes for each 0.1 V. The INL is the model's, over a slow ramp through the counter RTL, and the
model agrees with the whole macro in transistors within the figure given.

The model's record (doc/model_record.rst, ``make model-record``) repeats the model bench at
-40, 27 and 85 °C at each process and supply corner, trimmed at 27 °C, with chop_en low. Over
those nine points the code at 0.35 V lies between 121.5 and 133.8, the INL between 1.07% and
1.87% of full scale, and the model agrees with the transistors within 2.18%.

Timing
------

The counter runs its windows on clk. en passes two flip-flops on clk, and on the next clk
rising edge the first window starts. Each window lasts exactly 8 clk cycles and the next one
starts where it ends, so no ring edge is lost. A window's count is the difference of two
samples of the ring's Gray count taken 8 clk cycles apart, and each sample is two clk cycles
old when it is used. The code is written on the clk rising edge that ends the window, and
valid is high for that one clk cycle. code holds until the next valid.

============================================ ========================================== ==================
quantity                                     value                                      source
============================================ ========================================== ==================
en rising to the first window's start        3rd clk rising edge                        RTL
en rising to the first valid                 11th clk rising edge                       RTL
valid high time                              1 clk cycle (1000 ns)                      counter_tb
valid period while en is high                8 clk cycles (8 us)                        counter_tb
en falling to the last valid                 up to the 2nd clk rising edge              RTL
en rising to the first chop toggle           9th clk rising edge, then every 8 cycles   RTL, counter_tb
en rising to the first valid, chopped mode   19th clk rising edge                       RTL, counter_tb
rst_n                                        asynchronous to both clock domains,        RTL
                                             released while en is low
highest fout at the counter                  110 MHz (880 counts), timed at 150 MHz     counter_tb,
                                                                                        counter_flow
============================================ ========================================== ==================

"RTL" rows are read from rtl/aurvo_counter.sv. The counter testbench (counter_tb, Icarus, the
counter driven by the real-number model) checks every window's code against the model's
frequency, the valid pulse width and spacing, a window over the count's wrap at 1024, 110 MHz,
en rising 1.5 windows after reset, en falling mid-window, reset during a run, and every output
bit for unknown values in reset. In the chopped mode it checks chop's level at every clk edge
and its toggle at the edge that takes each window's closing sample, every code exactly against
the rounded mean of its two windows' counts (an odd sum and both clamps among them), the first
valid after two windows, en falling mid-window and reset during a run.

The counter's flow (counter_flow, the kit's stock OpenROAD flow on sky130hd) routes with no
violation and closes with positive setup and hold slack at the slow (ss, 100 °C, 1.60 V) and
fast (ff, -40 °C, 1.95 V) Liberty corners with a 5% derate. Its figures are in the
electrical characteristics.

Production trim
---------------

The trim sets the ring to 32 MHz at mid-scale once per part, at 27 °C and the part's own
supply, with 0.35 V at vin. ``make trim`` runs it (aurvo/trim.py).

1. Hold the part at 27 °C, apply its supply and iref, and drive vin with 0.35 V.
2. Search trim[4:0] from the most significant bit down: set the bit, raise en, measure fout,
   and keep the bit when fout is at or below 32 MHz.
3. Measure the codes on both sides of the search's last step and keep the code whose fout is
   closest to 32 MHz.
4. When that code misses 32 MHz by more than 2%, the part is out of trim range and is
   rejected, with its code, frequency and error reported.

In the chopped mode chop_en is set first, and step 2 measures fout with chop held low and then
high and uses the mean of the two frequencies. ``make trim CHOP_EN=1`` runs the trim in that mode.

Each DAC step changes the tail by 1/28 of the unit ratio M0, which is 3.6% of the frequency at
code 0 and 1.7% at code 31, so the closest code lies within about 1.8% of 32 MHz at the fast
end of the range and 0.9% at the slow end. The sign-off trims every corner at 27 °C at 1.62,
1.8 and 1.98 V and ten mismatch samples at tt, at ff with 1.62 V and at ss with 1.98 V.

Plots
-----

The plots are drawn by ``make plots`` (scripts/datasheet_plots.py) from the sign-off run.

.. figure:: datasheet_transfer.png

   Code against vin: the model (lines, a slow ramp through the counter RTL) and the whole
   macro in transistors at six inputs (points), at each corner. Model bench, sign-off.

.. figure:: datasheet_inl.png

   INL of the model's codes against a least-squares line over the unclamped codes. Model
   bench, sign-off.

.. figure:: datasheet_startup.png

   fout after en at 0.1 V, with the end of the first period within 5% of the settled one
   marked. Start-up bench, sign-off, ring and DAC extracted.

.. figure:: aurvo_ring_layout.png

   Drawn ring: three delay cells and the replica with its swing loop (layout/aurvo_ring.tcl).

.. figure:: aurvo_dac_layout.png

   Drawn trim DAC: common-centroid unit legs with dummies (layout/aurvo_dac.tcl).
