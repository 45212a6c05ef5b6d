Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic at the typical corner unless a corner is named. The runs were short scratch benches
of one block or of the whole macro.

Delay cell and ring
-------------------

Common-mode oscillation
   The first ring oscillated with outp equal to outn. Each side of the cell holds a
   swing-enhancing inverter, so three cells also form an inverting common-mode ring, and a
   self-excited PMOS with its body on vdda cut off and let both outputs fall. The self-excited
   devices became lvt with vc near 0.2 V, so the load stays a diode, and the swing pair was made
   weak (PMOS lvt 0.42/0.5, NMOS 0.42/1.5) to hold the common-mode gain down.

Starved tails
   With regular PMOS loads the outputs sat near 0.8 V and the common source near 0.2 V, so the
   tail current fell short and the frequency was far from proportional to it. The loads and the
   swing PMOS are lvt devices, which lifts the low level to about 1.2 V.

Model check at -40 C
   An nfet of w=0.42, l=20 stopped ngspice at ss_cold with a parameter error (Pclm not
   positive). The keep-alive tail, the load sources and the vc diode are stacks of three l=6
   devices instead.

Weak preset
   An NMOS that pulled stage 1's outp low with the tails off also pulled outn low through the
   input pair and the common source, so the ring started from both sides low and slowly. The
   preset is now part of each cell (see the next entry).

Charge kick on the DAC line at en
   With the tail switches open the DAC legs fell into triode with their drains at 0 V. When en
   closed the switches, the legs' channel charge moved ictl up by 23 mV at 0.1 V input, which is
   nearly twice the current in weak inversion, and the line took about 200 ns to recover. The
   ring ran 30% fast for its first periods. Each cell now steers its DAC current into outp while
   en is low. The legs stay saturated, ictl moves by under 1 mV, and the cell holds the low
   level of its running swing, which presets the ring.

Slow load bias after en
   vc came from one stack of long PMOS diodes at 0.42 uA with a transconductance near 1 uS. The
   outputs' common-mode step at en pulled vc down by 25 mV and it took over 1 us to return, so
   the frequency drifted by 2% after en and the trim read a different frequency from the
   conversion. A 1.25 pF decoupling capacitor made the recovery slower. vc is now made by four
   units of the load stack in parallel, and the frequency settles within 0.2 us.

Converter
---------

Small ring swing
   At 10 uA a stage the converter could not follow the ring's swing of about 0.3 V. Its tail
   went from 2 to 3 uA and its gain PMOS to w=3, which gives a duty cycle of 0.47 to 0.54.

Input stage
-----------

Systematic OTA offset
   A one-stage OTA gave up to 7 mV of offset at 0.1 V (7% of the input), because the pass gate
   sits about 1 V from the mirror node and the gain was only 44 dB. A PMOS second stage with
   unit ratios matched to the mirror brings the offset under 0.65 mV.

Pass device in triode
   A regular PMOS diode at the pass device's drain needs about 1.1 V of source-gate voltage at
   these currents and left the pass device in triode at 0.6 V. The output mirror and the OTA
   load are lvt, and the pass device is two devices in parallel.

Output mirror nonlinearity
   At l=4 the 2:1 output mirror bent ictl by 2.5 to 3% over the span, from drain-induced error
   in weak inversion. It is l=8 with W/L near 1.25, which leaves about 1.3%. A narrower mirror
   would cost the pass device its headroom at ss_cold.

Falling input steps
   A falling step first drove the pass gate up and took 1.3 to 2.4 us to settle, because a
   1 uA second-stage sink was weaker than the 3 uA first-stage tail and the Miller capacitor
   pulled the gate the wrong way. The sink is 3 uA, the Miller capacitor 0.8 pF, and the zero
   resistor shorter, which brings settling to 0.61 to 0.71 us.

Compensation zero
   The first zero resistors gave 31 to 59 degrees of margin, or a gain shelf that crossed unity
   more than once, from a right-half-plane zero near the crossover and then a left-half-plane
   zero set too low. The zero resistor is now about 2/gm of the second stage.

Trim DAC
--------

Off-centre range
   With 24 diode units the typical corner trimmed at code 8. Trims at 27 C put ff at code 1 and
   ss at code 14 over 1.62 to 1.98 V, a spread of 1.45 rather than the 1.92 of the estimate,
   because the ring runs on its tail current and hardly on its supply. With 28 diode units the
   codes are about 5 (ff), 13 (tt) and 21 (ss), which leaves about 20% of range at each end for
   mismatch.

Counter and conversion bench
----------------------------

Reset never seen
   The first co-simulation read unknown codes. rst_n was low from time zero, so the logic
   simulator saw no falling edge, and the ring-side flip-flops were never reset because fout is
   still during reset. The benches start rst_n high and pull it low at 50 ns.

Edges counted twice
   With adc_bridge thresholds at 0.45 and 0.55 of the supply the bridge passed an unknown level
   between them, and the logic counted both 0 to x and x to 1 as rising edges. Both thresholds
   are at half the supply.

Unknown check in Icarus
   ``$isunknown`` of a concatenation of known vectors returned 1 in Icarus 13, which failed the
   reset case. The testbench checks each output on its own.
