Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are at the
typical corner unless a corner is named. They come from short scratch benches of one block or
of the whole macro on the schematic, unless an entry names a project bench or says that the
ring and the DAC were extracted. "The full sign-off run" is the ``signoff run
signoff/aurvo.toml`` whose figures the README gives, with the ring and the DAC extracted.

Swing loop
----------

The figures in this section come from scratch runs of the ring subcircuit alone, on the
schematic, with ideal tail currents and an ideal 2 uA into vbn, unless a run is named. The
ideal iref does not follow the poly sheet, so vsw reads 0.225 V at tt, 0.247 V at ss_cold and
0.202 V at ff_hot there, against about 0.2 V at every corner with the bench's bandgap model.

Replica load
   An lvt PMOS alone (w=0.84, l=1, held at a 0.2 V drop) left triode at low current. A DC sweep
   of the load at the drop gave an incremental resistance of 3.6 times vsw/I at 0.8 uA and 1.21
   times at 10 uA at ss_cold (vc from 0.81 to 0.14 V), and 2.2 to 1.12 times at ff_hot. In the
   ring this load made the swing grow with the tail, by 33% from 1.3 to 8 uA at ss_cold, because
   the last part of each transition settled more slowly at low current. A res_high_po of about
   200 kOhm (l=190) now sits in parallel with each load. The final load's sweep gives 1.36 to
   1.17 times vsw/I from 1.5 to 10 uA at ss_cold (vc 0.84 to 0.08 V), 1.27 to 1.13 at tt and
   1.19 to 1.10 at ff_hot. Below about 1 uA (0.98 uA ss_cold, 1.16 uA ff_hot) the resistor
   alone drops more than vsw, and the loop loses its hold. The lowest cell current in operation
   is estimated at about 1.4 uA (0.1 V input, lowest trim code, offset and keep-alive tail
   included), so the loop keeps control over the span.
   These sweeps were of the 0.7/1 load. The loads are now 1/1, for the top of the span at ss,
   1.62 V and 85 °C (see Slow and hot at the low supply).

Partial switching
   With the swing-enhancing pair driven from the stage input, as in the first netlist, the ring
   ran as a near-linear oscillator whose amplitude followed its excess gain. The differential
   swing was 0.1 to 0.3 V against 2 vsw, and it varied by 25 to 53% across the tail range. The
   swing-enhancing NMOS of each side is now driven from the other output and shares the tail,
   so it adds positive feedback that scales with the tail current and every transition
   completes. Its width sets the balance. At 3/11 of the tail the swing still varied by 28% at
   tt, at 6/14 the ring held its state at ff_hot with vsw near 0.13 V, and 4/12 is kept. The
   input pair must stay at twice the width of that NMOS. By a weak-inversion estimate this
   leaves about 19 mV of threshold mismatch at -40 C before a stage could hold against its
   input. The mismatch rows, which hold, are the test of it.

Swing at ff_hot
   With vsw near 0.135 V the cell's gain, vsw/(2 n kT/q), fell to about 1.7 at 85 C, and the
   ring at ff_hot ran at a swing of 0.05 V with beating between two modes. vsw was raised to
   0.2 V (eleven 17.5 um pieces of res_high_po at 1 uA), where the ring runs at a swing of 0.28
   to 0.3 V at ff_hot.

Compression at the top of the span
   The ring's frequency per tail current falls by about 9% from 1.1 to 8 uA, and the input stage
   and the DAC compress the tail by another 4% (a DC sweep of input stage and DAC: slope ratio
   0.954 to 0.963 from 0.1 to 0.6 V). Wider or shorter input pairs, a weaker self-excited gate
   and a smaller load PMOS did not change the ring's share. The first runs of the transfer bench
   on the schematic gave 71.2, 72.0 and 70.7 MHz/V at tt, ss_cold and ff_hot. Each tail now
   receives 0.45 uA from vdda through a PMOS on vbp ahead of its cell, which makes the frequency
   that the tail does not scale slightly negative. A transfer run with the ring and DAC
   extracted, before the last preset change, then gave 80.8, 82.2 and 82.5 MHz/V. A full
   sign-off run with the 0.7/1 loads gave 81.9, 78.2 and 79.8 MHz/V, and the full sign-off run
   with the 1/1 loads gives 80.2, 80.7 and 79.0 MHz/V. A first attempt used an NMOS on vbn from the
   tail node to vssa, which adds to the cell current instead of taking from it, and lowered the
   gain to 66 MHz/V at tt on the schematic.

Frequency not scaled by the tail
   A fit of f = a I + b over tails of 3 to 8 uA gives b/32 MHz, which counts as kappa, of
   2.7% at tt, 3.5% at ss_cold and 1.5% at ff_hot, with the tail offsets included. Removing
   the swing-enhancing PMOS raises the frequency at 3 uA by 7% at tt and moves kappa to 3.9%.
   Removing the self-excited devices raises it by 10% and moves kappa to 4.0%. Both therefore
   act mostly as capacitance on the outputs, and the current that they draw from vdda at a gate
   drive of vsw is too small to show in kappa.

Loop speed
   With 1 uA in the swing amplifier and 1.8 pF on vc, vc moved at about 0.5 V/us, took 2.5 us
   to settle from either rail and lagged each input step of the transfer bench, so the swing
   rose by up to 20% for 0.6 us after a step (0.405 against 0.335 V at ff_hot). With 0.3 pF the
   phase margin fell to 50 degrees at tt, 0.1 V. The amplifier now runs at 2 uA with an
   18 x 18 um MIM (0.65 pF with the wiring). The swing_stability bench gave a unity-gain
   frequency of 2 to 4 MHz at the time, and the full sign-off run gives 69.5 to 80.6 degrees of
   margin.

Enable coupled into vc
   In the first drawn ring, the en track ran beside the vc track along the whole row. 14 fF
   between them kicked vc by 28 mV at enable. en and en_b now run at the far side of the PMOS
   channel, and the largest coupling to vc is 4.5 fF from vbp.

Ring slow after extraction
   Each ring net of the drawn ring carries 30 to 55 fF of wiring, against 3 to 5 fF in the
   schematic's estimates, and the extracted ring ran about 40% slower at the same tail (19.5
   against 31.9 MHz at 4 uA at tt). The 2.5 um timing MIMs were removed, so the drawn wiring and
   the devices are the timing capacitance, and the DAC diode went from 28 to 18 units, which
   raises every tail by 1.56. With the preset of the next entry and the 1/1 loads the trim
   codes are 11 to 12 (ff), 16 to 18 (tt) and 20 to 23 (ss) over 1.62 to 1.98 V, and the
   mismatch samples trim to 11 to 24 (the full sign-off run). With the larger tails, the 2 uA
   swing amplifier, the tail offsets and the new converter the macro draws 54.8 uA at tt (idd
   bench, the same run), under the 60 uA limit and over the 40 uA stretch.

Start-up from a switched tail
   With each cell's tail switched off while en was low, the ring started in 253 to 259 ns at
   the three corners. The first period after enable was 9 to 16% short, the next ones about 4%
   long, and they settled over about 0.5 us. While the tail was off only the keep-alive tail
   flowed through the pair, so the pair's source node sat about 80 mV above its running level,
   and the charge that it released at enable sped up the first transitions. The tail switch
   is gone, and the preset pair now takes most of the tail from that same node while en is
   low, which holds the node at its running level and the ring still. The preset's split sets
   the first period. At l=0.5, 24 against 8, 14 and 18 um gave +14%, +5% and -1% (a 24 um device
   broke the latch-up rule LU.2 in the drawn cell). At l=0.25, 12 against 9, 7 and 6 um gave
   -12%, -4% and -2% at tt, and 12 against 6 um is kept. The full sign-off run gives 127, 128 and
   134 ns at tt, ss_cold and ff_hot, and 123 to 140 ns over ten mismatch samples at tt. The
   attempts that came before are listed under Start-up in the history below.

Delay cell and ring
-------------------

The entries of this section were met on the first netlist, and the sizes they give are that
netlist's.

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
   preset is now part of each cell (see the next two entries).

Charge kick on the DAC line at en
   With the tail switches open the DAC legs fell into triode with their drains at 0 V. When en
   closed the switches, the legs' channel charge moved ictl up by 23 mV at 0.1 V input, which is
   nearly twice the current in weak inversion, and the line took about 200 ns to recover. The
   ring ran 30% fast for its first periods. Each cell now steers its DAC current into its outputs
   while en is low. The legs stay saturated, ictl moves by under 1 mV, and the cell holds levels
   near those of its running swing, which presets the ring.

Slow load bias after en
   vc came from one stack of long PMOS diodes at 0.42 uA with a transconductance near 1 uS. The
   outputs' common-mode step at en pulled vc down by 25 mV and it took over 1 us to return, so
   the frequency drifted by 2% after en and the trim read a different frequency from the
   conversion. A 1.25 pF decoupling capacitor made the recovery slower. vc is now made by four
   units of the load stack in parallel, and the frequency settles within 0.2 us.

Start-up from the preset
   With the whole DAC current steered into outp, the outn sides sat at the rail, above their
   running level, and the first ring periods at 0.1 V were 148, 123 and 117 ns against 114.5 ns
   settled. Holding vc with 50 pF changed nothing, so the bias was not the cause. The preset now
   splits the current between the two sides, and stage 1 is wired so that it is the only stage
   whose preset disagrees with its input. The split sets the first period: preset widths of 1.0,
   1.15, 1.25, 1.35 and 1.53 um against 0.42 um gave first periods of -10%, -2%, +3%, +7% and
   +14% at tt (with en_b pulled up to outn). With 1.2 um and en_b from vdda the first period at
   tt was within 2%. At ss_cold it was still 64% long (see Earlier open rows).

First swing loop (tried, not kept)
----------------------------------

The load diode works in weak inversion, so the swing grows with the logarithm of the tail
current and with absolute temperature, and the frequency rises less than the current. A loop
was designed to hold the swing: every output had an lvt follower, six regular followers shared
one node that followed the highest output, and a weak-inversion PMOS pair compared the lowest
shifted output with that node. The loop settled when the gap between the highest and lowest
outputs equalled the difference between the regular and lvt NMOS thresholds, about 0.135 V,
and its output drove a diode that triode lvt loads in every cell mirrored. A full sign-off run
of that netlist met swing at every corner (5.6% at tt, 4.2% ss_cold, 5.4% ff_hot) and start-up
at every corner (106, 189 and 114 ns), raised the gain to 68.2 MHz/V at tt (74.7 ss_cold, 62.6
ff_hot) and the span at ff_hot to 247, at 39.3 uA. It was not kept, because mismatch broke it:
in one sample of ten the ring stopped at tt and ss, 1.98 V, and the same sample trimmed to
34.1 MHz at code 0 at ff, 1.62 V, so both mismatch trim rows failed. The reference is the
threshold difference of single 0.42/1 followers, whose mismatch is several percent of 0.135 V
for every device. Followers and sense devices of 1.68/2 with 4.8 um timing capacitors, tried in
scratch runs on the same mismatch sample, trimmed at tt (code 13) and at ff, 1.62 V (code 6),
but at ss, 1.98 V the ring dropped to 11.4 MHz from code 24 upward, a second mode that the
loop must be made to leave before it can be used. The entries below were met while designing
it.

Latched at a large swing
   Sensing the output common mode with a weak-inversion NMOS pair latched the ring into a very
   large swing, because the pair follows the highest output and not the mean. The lowest and
   highest outputs were then sensed separately through followers.

Replica on a tail tap
   A replica cell fed by a tap on each tail took about 36% of the tail instead of 14%. The en
   switch works deep in triode (17 mV across it), so the split did not follow the widths. The
   replica was dropped.

Loop oscillation at low current
   With the load gates driven directly, the loop oscillated at low current, where the loads work
   in weak inversion and the loop gain is about six times higher. The loads were made to mirror a
   diode, which kept the gain even from weak to strong inversion.

Operating point at ff_hot
   With the self-excited gates on a high vc, their drains floated and the operating point
   failed at 85 C (gmin and source stepping both failed). The self-excited gates were moved to vssa.

Second operating point
   At ff_hot and low current the frozen ring sat with the loads off, held by the load diodes
   and the swing-enhancing PMOS, a state the loop could not leave. The diode and the swing PMOS
   were made weaker, and a floor current of about 0.09 uA kept the load gate on.

First period after the loop
   With a 23:1 preset split the first period came out 26% short, because the frozen state set
   a load strength different from the running one. A 4:1 split and a faster loop brought it to
   3.5% at tt.

Follower sinks
   Follower sinks copied from the load current latched the loop with the load gate at 0 V. The
   sinks became fixed copies on vbn. Because the threshold difference depends on current density,
   the shared follower sinks must scale with the per-output sinks.

Drawn blocks
------------

DAC latch-up distance
   The first DAC layout had 228 Magic full-rule markers (LU.2, N-diff more than 15 um from a
   P-tap), because the tap ring was the only tap and the bus field kept the lower rows too far
   from it. Every row's vssa rail is now drawn over a substrate tap strip, which keeps vssa as
   the one ground.

Planted DAC fault
   A narrowed unit inside a 28-unit leg shifts the merged width by 0.5%, inside LVS's 1%
   tolerance, and would not be caught. The planted fault narrows the single-unit bit-0 leg of
   group a instead, a 14% error.

DAC ratio below its design value
   With 28 diode units the dac_ratio bench read 2.05 to 2.10 at code 31 against 2.107, and 0.975
   to 0.995 at code 0, with the tails held at 0.5 V. The diode sits near 0.6 V, so the output
   conductance of the l=4 units leaves the tails 1 to 2.5% low. With 18 units it reads 3.20 to
   3.25 against 59/18 = 3.28 (signoff/aurvo_dac.toml, extracted). The trim absorbs it.

Keep-alive stack shorts
   The l=6 keep-alive devices are drawn upright. A wrong rotation step put their metal1 links
   against a gate contact, which LVS found. The rotation was corrected.

Via enclosure
   Via pads centred half-way between grid points rounded unevenly on their two edges and broke
   the enclosure rules. Pad centres are snapped to the 5 nm grid first.

Converter
---------

The first two entries were met on the first netlist's converter.

Small ring swing
   At 10 uA a stage the converter could not follow the ring's swing of about 0.3 V. Its tail
   went from 2 to 3 uA and its gain PMOS to w=3, which gives a duty cycle of 0.47 to 0.54.

No output at ff_hot
   At ff_hot and 0.1 V the ring ran with its outputs at 1.8 to 1.9 V, and the converter's
   regular PMOS mirror needed about 1 V of gate drive, so its input pair sat in triode and fout
   stayed high. The mirror, the amplifier and the gain PMOS are lvt.

Duty cycle at high frequency
   The converter of the first netlist pulled its second stage down with a fixed 2 uA mirror
   against a strong lvt pull-up, so the falling edge was slew-limited. Its duty cycle rose with
   frequency (72% at 55 MHz), and fout stopped at about 98 MHz at tt and from 85 MHz at ff_hot.
   The pair's two sides are now mirrored onto one node, one mirror pulling up and a second
   mirror through an NMOS mirror pulling down, so the node is driven by equal currents both
   ways.

Mirror length
   At l=0.35 drain-induced gain made the turn mirror deliver 1.4 times its diode's current, and
   at l=1 the mirrors were too slow and the duty cycle drifted with frequency. At l=0.5 the
   pull-down is about 13% strong, which offsets the extra mirror's delay at 110 MHz at the cost
   of 4 to 12 mV of input offset.

Turn branch at half current
   Running the pull-down branch at half the tail current slowed its node, the duty cycle rose to
   78% at 98 MHz and fout stopped at ff_hot. The branch runs at the full tail current.

Converter mismatch
   With a 1.5 uA tail the converter's node no longer reached the rails at 110 MHz, so a 10 mV
   threshold shift in one mirror device moved the duty cycle by 4 to 10%. With ideal sine inputs
   the spread was 13% at one sigma, and one sample's fout stopped. A 3 uA tail brings this to
   4.7%. Ten mismatch samples of the duty bench, run in a scratch configuration on the ring's
   schematic of the time, then read 41.1 to 57.2% at tt, 42.4 to 58.6% at ss_cold and 39.7 to
   56.4% at ff_hot, with one sample under 40% near 110 MHz. The same runs put the converter's
   current at about 7.6 uA at mid-scale at tt, over the architecture's 5 uA budget. The row
   converter_duty_mismatch now covers it (see Converter current against mismatch).

Duty bench windows
   With the ring extracted the tails run slower, and the first windows of the duty bench held
   fewer than five periods, so its measures failed. The windows were lengthened. The bench steps
   the tail in separate transients, because the swing loop takes several hundred ns to follow a
   step within one. In the full sign-off run the drawn ring spans 7.1 to 97.6 MHz at tt, 6.8 to
   82.4 MHz at ss_cold and 7.7 to 109.4 MHz at ff_hot for tails of 1.6 to 24 uA. Near the top a
   higher tail slows it again, because vc reaches its floor (ss_cold falls to 78.6 MHz at
   24 uA), so the bench does not reach 110 MHz with the ring. With the 0.7/1 loads it spanned
   7.1 to 72.5, 6.7 to 58.8 and 7.6 to 81.8 MHz. Scratch runs
   with ideal sine inputs gave 47.8 to 53.2% at 5 and 110 MHz at tt, ss_cold, ff_hot, ss at
   1.62 V and 85 C, and ff at 1.98 V and -40 C.

Converter current against mismatch
   The ten-sample duty row at ff_hot (converter_duty_mismatch, duty bench with the ring drawn
   and the converter as a schematic) read 40.70 to 58.58% with the 3 uA tail, met by 0.7%. The
   worst sample sits near 100 MHz, and the ring's own differential duty in the two worst
   samples was 50.2 to 51.9%, so the spread is the converter's, about 5.7% at one sigma. A
   scratch sensitivity run (a one-sigma threshold shift in each device in turn at ff_hot) put
   3.1% of it at 8 MHz and 3.8% at 108 MHz, mostly in the lvt PMOS loads and their two output
   copies, whose threshold mismatch in the kit is about three times the NMOS's. The cut to
   5 uA was tried and not taken, because no variant held the row:

   1. A 2 uA tail (5.55 uA at tt, 32 MHz): 48.7 to 50.8% at ff_hot without mismatch, but 37.4
      to 63.1% over the ten samples, four of them outside. The spread at low frequency did not
      change; at the top it doubled, as the design review predicted.
   2. A 2 uA tail with 3:1 output mirrors: 3.2% at 8 MHz and 5.2% at 108 MHz in the
      sensitivity run, worse than the 3 uA converter.
   3. A tail that follows the ring's (scratch only, the ring's tail over 8, about 0.2 to 3 uA):
      43.0 to 63.4% over the ten samples. The top held at 51 to 53%, but at 8 MHz the starved
      converter reached 60 to 63%.

   Larger devices did not help either. All devices at about four times the area halved the
   static offset (20 to 10 mV at one sigma over 40 scratch seeds) but widened the ten-sample
   duty to 37.7 to 62.0%, because the extra gate capacitance slows the mirror nodes and delay
   mismatch dominates at 100 to 110 MHz. Regular-threshold PMOS loads at twice the width left
   the pair in triode (0.01 V of drain-source voltage at ss_cold). A floor from vbn plus a part
   that follows the ring's tail may reach 5 uA, but needs a bias line that the converter's
   ports do not carry.

   The ring's capacitance cut then made it faster, so every sample at ff_hot reached 110 MHz,
   and the same row read 38.76 to 58.20%. A one-sigma threshold shift in each device at the
   ring's 20 and 24 uA tails put 4.25 and 3.96% of spread on the duty, mostly in xmp_turn
   (2.07%), the diode loads (1.78% each) and xmp_up (1.45%), and each millivolt costs time in
   proportion to a node's capacitance over its current. Smaller PMOS or NMOS devices and
   longer, wider mirrors widened the spread (4.1 to 5.2%). A 4 uA tail brings it to 3.6 and
   3.2% but moves the nominal duty to 48.4%, and xmn_down at w=1.075 (7.5% over 2:1) centres
   it: ten samples at ff_hot read 42.2 to 58.0% (41.7 to 57.5% at w=1.05, 42.7 to 58.4% at
   w=1.1, and 41.6 to 58.7% with a 3.5 uA tail). With the 4.8 um balance device in the ring the
   clean-clone CI run read 44.1 to 59.1%. The converter draws 10.2 uA at tt, 32 MHz, and
   12.9 uA at ff_hot (idd bench).

Power-down with en high
   With pd high the bias holds vbn at vssa, so the converter's tail stops and its pair and
   mirrors carry no current. The hold kept amp at vdda only while en was low, so with pd and en
   both high nothing drove amp, which drifted from where the hold had left it and took the first
   inverter through mid-rail. The idd bench held pd high with en low only and did not see it.
   Run with en also high during pd, the same bench read 2.48 uA at tt and 0.1 V on that
   converter, nearly all of it in the converter, before amp reached a rail (0.21 uA at ff_hot).

   The converter now has a pd pin. Its tail switch and hold take run, which is en and not pd, from
   a local gate (an inverter on en and a NOR of en_b and pd) in place of en. With pd high the tail
   is open and amp is held at vdda whatever en does, and with pd low run follows en, so the signal
   path is exactly as it was. A second PMOS hold on pd and a pd switch in series with the tail
   were tried first. They loaded amp and the tail and lowered the duty by up to 0.07% each and
   0.11% together (duty bench at tt). The gate is placed after the signal path in the netlist,
   because the kit draws mismatch in netlist order and ahead of the path it moved every sample of
   converter_duty_mismatch (46.6 to 54.9% in place of 44.1 to 59.1%).

   The idd bench now holds pd high at each of its four inputs with en low and then with en high,
   and pd_current is the larger of the two. The figures below come from ``signoff sim
   signoff/aurvo.toml idd --corner tt,ss_cold,ff_hot --at chop_en=0 --samples 0`` with the
   converter as a schematic and the ring and the DAC extracted. Each figure is the macro's
   current, for pd high the largest over the four inputs. At ff_hot the converter leaks 0.23 uA in
   both en states, as before the change, and en high adds 7 nA in the gate and 12 nA in the ring.

   .. list-table::
      :header-rows: 1

      * - Corner
        - pd high, en low
        - pd high, en high
        - Running at 0.35 V
      * - tt
        - 3.7 nA
        - 3.4 nA
        - 46.23 uA
      * - ss_cold
        - 1.9 nA
        - 1.2 nA
        - 44.38 uA
      * - ff_hot
        - 260 nA
        - 277 nA
        - 50.80 uA

   The running current at tt was 46.22 uA before the change, and a scratch run of the converter
   alone with sine inputs and a 5 ps step gave the same supply current within 0.1 nA at 32 and
   105 MHz. The duty bench reads 50.23 to 51.74% at tt before and after, each tail within 0.01%,
   and converter_duty_mismatch reads 44.03 to 59.11% over its ten samples at ff_hot against
   44.07 to 59.07% before, each sample within 0.05%.

Tail switch kicked the bias at en
   At 1.98 V and -40 °C the startup bench missed 200 ns at two crossings of the specification's
   ranges: 256.6 ns at 0.1 V at ss with passives high (trim code 16, first periods 5.5%, 3.8%
   and 0.6% long) and 202.3 ns at 0.125 V at ff with passives low (code 8). The three corners
   and the crossings run before take 1.98 V only at 85 °C. The converter's tail switch was open
   while en was low, so its tail device sat in triode with its drain at vssa. When en closed the
   switch the device went into saturation, and its channel charge went into vbn, which rose by
   9 mV and took about 100 ns to return. vbn also sets the swing reference and the swing
   amplifier's tail, so vdda - vsw fell by 25 mV, vc rose by 13 mV over 100 ns and took about
   300 ns more to return, and the loads stayed weak meanwhile (scratch copies of the startup
   bench's deck at ss, 1.98 V, -40 °C, ring and DAC extracted). The drain's step follows the
   supply, and at ss_cold (1.62 V) start-up took 132 ns. With the tail switch held closed in
   the same deck, vbn moved by 2.7 mV, vc by 5 mV, and start-up took 126.1 ns.

   The tail now runs while en is low, into vdda through an NMOS switch on en_b, and the switch
   into the pair closes as that one opens, so the tail device stays saturated through en. The
   new device is placed after the rest of the converter, so the kit's mismatch draws of the
   signal path are unchanged. ``signoff sim signoff/aurvo.toml startup`` (ring and DAC
   extracted) then gives 127.8 and 94.4 ns at ss (0.1 and 0.125 V), 142.0 and 101.5 ns at ff,
   129.1, 127.2 and 136.0 ns at tt, ss_cold and ff_hot (133, 132 and 138 ns before), and 113.4
   to 147.7 ns over the ten samples at tt. The planted fault without the preset pair still
   misses, at 218.9 ns at ff_hot (173.4 and 181.5 ns at tt and ss_cold). With en low the converter now draws its tail, so the macro's
   en-low current at 0.35 V rose from 36.3 to 40.7 uA at tt and from 38.2 to 42.9 uA at ff_hot,
   and the running and pd-high currents moved by under 0.2 uA (idd bench at tt and ff_hot). The
   duty bench's ten samples at ff_hot read 43.9 to 59.1%, and the startup bench at the seven
   corners of crossings/crossings.toml reads 119.5 to 137.1 ns.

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

Chopped input
-------------

The chopper swaps the follower gates through minimum CMOS transmission gates and the mirror's
roles through minimum PMOS switches, and leaves the pair's gates on their own followers, so the
loop keeps its sense in both states (design review, R20). Figures below come from scratch runs
of the project's benches on the schematic input stage with the extracted DAC, unless the
sign-off run is named.

Systematic offset left by the chopper
   With the chopper on the OTA of the time the offset without mismatch was 0.28 mV at tt and
   0.73 mV at ff_hot (0.35 V), and chopping does not remove it. The second-stage PMOS units
   (lvt, l=1) sit about 1 V further from their drain than the mirror diode, so drain-induced
   barrier lowering let them carry about 7% more than their ratio. That held first 10 mV above
   the mirror node, and the first stage's gain of 37 divided it only to 0.28 mV. The mirror and
   second-stage units are now w=4 l=2, the same gate area: the gain is 67 and the offset
   0.03 mV at tt (-0.58 mV at ff_hot, 0.1 V, where the tail has little drain voltage). Units of
   w=8 l=2 halved the mirror pole and left 53 degrees at ff_hot, and a pair at l=4 left 32 to
   47 degrees, so neither was kept.

Margin after the longer mirror
   The longer mirror moved its pole down, and the V-to-I loop kept 56.5 degrees at ff_hot,
   0.6 V. The Miller zero resistor went from l=60 to l=90 (about 2/gm of the second stage),
   which restored 71 degrees or more. A larger Miller capacitor also served but slowed the loop.

Slow full-span step
   With PMOS switches alone on the mirror's roles, a step of vin from 0.1 to 0.6 V took about
   4 us to settle at ss_cold, against 0.5 us before the chopper (chop_settle deck, ss_cold, and
   the same deck with the earlier netlist). During the step first falls far below the mirror
   node, where a PMOS switch with its gate at vssa stops near its threshold and starves the
   discharge of first and of the Miller capacitor. The four switches are transmission gates, and
   the step settles within 0.5 us again, with the offset and the margins unchanged.

Loop gain below the first point
   With 71 dB of loop gain the dominant pole fell below 1 kHz, the first point of the sweep, and
   the phase margin script refused the curve. The sweep now starts at 1 Hz.

False slow settling
   The first settling runs showed ictl creeping back over microseconds by up to 4% after a
   toggle, with tens of nA in the gates of the chop driver. It was the trapezoidal integration
   ringing on the current into the DAC line's capacitance, and gear integration removes it, so
   the settling deck uses gear. Without mismatch both chop states give the same ictl, so the
   settling row at the three corners only sees the toggle's glitch (0.5 ns). A settling row over
   ten mismatch samples at tt shows the loop re-settling by the offset that chopping cancels
   (104 to 319 ns in the sign-off).

Settling deck shortened too far
   The settling deck was first shortened from 24 to 13 us with the input step at 5 us, inside the
   second chop state that the script measures, and every run read about 1.66 us of settling
   that belonged to the step. The step now comes after that state ends (6.5 us), with 2.5 us of
   settling before the next toggle, and the deck runs 14.5 us.

Floating strap in the model testbench
   The first model run after the counter gained chop_en read unknown codes, because the model
   testbench left the new input floating. The testbench now drives chop_en from its parameter.

Unchopped offset
   The architecture puts the loop's offset at about 2 mV at one sigma. Ten samples of the
   chop_offset bench at tt read 3.8 mV at one sigma with chop low (4.4 mV before the chopper),
   inside the 5 mV budget, and -0.015 to +0.127 mV with the two states averaged.

Chop timing at the counter
   chop toggles at the clk edge where the sample that closes a window enters the first
   synchroniser flip-flop, two clk edges before that sample reaches the window arithmetic. Every
   ring edge of a window then falls in one chop state, apart from the synchroniser's one-edge
   uncertainty and the half period that the ring finishes at the old frequency. A count checked
   only to one edge cannot show a missing rounding term, so the counter bench's odd-sum case sets
   the two states' mean to 256.5 counts and checks every code exactly against the rounded mean of
   its two counts.

Chop in the conversion bench
   The conversion bench replays the counter on the logic edges of each transistor run. chop is
   the one signal that flows back from the counter into the macro, and it depends on clk, rst_n
   and en alone, so the bench drives chop on the clk edges where the counter toggles it, and the
   run fails unless the replayed counter toggles chop within 1 ns of each of them and nowhere
   else. A chopped code needs two windows, so a chopped run costs about twice an unchopped one.
   The chopped mid-scale code is read only where the part runs at its trim temperature (tt),
   and the span at every corner.

Trim DAC
--------

Off-centre range
   With 24 diode units the typical corner trimmed at code 8. Trims at 27 C put ff at code 1 and
   ss at code 14 over 1.62 to 1.98 V, a spread of 1.45 rather than the 1.92 of the estimate,
   because the ring runs on its tail current and hardly on its supply. With 28 diode units the
   codes are about 5 (ff), 14 (tt) and 21 (ss), which leaves about 20% of range at each end for
   mismatch. Ten mismatch samples trim to codes 4 to 7 at ff, 1.62 V and 20 to 24 at ss, 1.98 V.
   With the drawn ring the diode has 18 units (see Ring slow after extraction).

Counter and conversion bench
----------------------------------

Reset never seen
   The first co-simulation read unknown codes. rst_n was low from time zero, so the logic
   simulator saw no falling edge, and the ring-side flip-flops were never reset because fout is
   still during reset. The benches start rst_n high and pull it low at 50 ns.

Co-simulation cost
   With the counter co-simulated in the transient (d_cosim with Icarus behind an adc_bridge),
   one conversion window at 0.35 V took 145 s on one core, and 60 s with the counter lines
   removed from the same deck. Each logic edge restarted the analog time step. The counter
   drives nothing in the macro, so it now runs in Icarus after each transistor run, on the
   edges of fout, clk, rst_n and en taken at half the supply with the bridge's 20 ps delay.

Edges counted twice
   With adc_bridge thresholds at 0.45 and 0.55 of the supply the bridge passed an unknown level
   between them, and the logic counted both 0 to x and x to 1 as rising edges. Both thresholds
   are at half the supply.

Mid-scale case of the counter bench
   The counter bench first set 0.35 V and asked for code 128 +-1. With the model's typical
   parameters the trimmed ring runs at 31.7 MHz there, as the transistors do (code 126 in the
   conversion bench at the time), so the case failed on the trim's own 2% and not on the
   counter. The mid-scale cases now search the input that gives 32 MHz in the model and ask for
   128 +-1 there.

Unknown check in Icarus
   ``$isunknown`` of a concatenation of known vectors returned 1 in Icarus 13, which failed the
   reset case. The testbench checks each output on its own.

Real-number model
-----------------

The model bench trims, sweeps the input stage in DC, steps the DAC and ring in one transient,
fits the model's parameters, runs the model with the counter RTL over a ramp of 2048 windows
and runs the whole macro in transistors at 0.11, 0.21, 0.31, 0.41, 0.51 and 0.59 V. Each
figure below comes from ``signoff sim signoff/aurvo.toml model`` at the corner named, with the
ring and the DAC extracted and the 0.7/1 loads, unless the full sign-off run is named. The full
sign-off run gives an INL of 1.13%, 1.78% and 0.89% at tt, ss_cold and ff_hot, against 1.13%,
1.62% and 0.67% from a line through the 21 points of its transfer bench, and a largest model
error of 0.66%, 0.86% and 1.13%. The ss_cold figure leaves the least margin to 2%.

Ring curve from ideal tails
   The first bench fed the ring's tails from ideal current sources and took the DAC's ratio
   from the DC sweep with the ring held by en low. The model then read 2.5 to 5.0% fast
   against the transistors (4.25% at tt, 5.02% at ss_cold, 4.57% at ff_hot). The DAC's legs
   load each tail node with their drain capacitance and move the tail current while the ring
   runs, which ideal sources do not. The DAC now sits in the ring curve's transient at the
   trimmed code, fed from a stepped bench ictl, and each step's tail current is the mean of
   zero-volt meters over whole periods. The ratio is the line of those tails against ictl, so
   the DAC's offset of 64 to 103 nA is kept as a parameter. The error fell to 1.40% at tt.

Held-swing law alone
   A fit of 1/f = 1/(g (I + I_offset)) + 6 t_stage over every point left an S-shaped error of
   ±1.2 to 1.6%, and the model's INL read 1.85% (tt) and 2.79% (ss_cold) of full scale against
   0.98% and 1.20% from the 21 points of the transfer bench in the sign-off run with the 0.7/1
   loads. Fitted to the points above 3 uA the law holds within 0.2%. Below them the ring runs slower than the law by
   a deficit that falls by e for each 0.5 to 0.57 uA of tail, 0.76 MHz at tt at the lowest
   point, where the loads' PMOS nears cut-off. The bench fits the law to the seven upper points
   and the deficit to the three lower ones, which leaves 0.45% at most. The INL then reads
   0.92%, 1.49% and 0.86%.

Settling after an input step
   The whole-macro run first read each input 0.4 us after its step. At 0.21 V, the step from
   0.11 V that doubles the tail, the frequency was then 1.7% below its settled value at tt and
   3.8% below at tt and 85 °C (model bench with --at temp=85, outside the sign-off), and the
   model seemed to disagree by 3.39% there. Each input is now read 1 us after its step, which
   brought the largest difference to 0.54% at tt and 0.75% at tt and 85 °C. The slow part of
   the step response lasts about 1 us, so by an estimate from these figures it moves the
   count of an 8 us window that starts with such a step by well under one code.

Floor of the ring
   Below about 1.8 uA of tail the ring's frequency stops falling near 7.4 MHz (tt), where the
   poly resistors alone set the load. This is from a scratch run of the extracted ring with the
   0.7/1 loads, its tails fed from ideal current sources. The ring curve therefore starts at the tail of 0.1 V at
   the corner and ends 3% above that of 0.6 V, and the model is not used below the span.

Narrow pass device
   The planted fault draws the V-to-I pass device at a tenth of its width. A scratch DC sweep
   of the input stage (schematic) into the extracted DAC, its tails held at 0.6 V, shows that the OTA drives the gate 0.13
   to 0.15 V higher and holds ictl within 0.1% of the healthy stage up to 0.6 V at tt, ss_cold
   and ff_hot. The loop loses the pass device's headroom only above the span: ictl stops at
   4.32 uA from 0.7 V at ss_cold, where the healthy stage stops at 4.48 uA from 0.8 V, and at
   6.28 uA against 6.67 uA from 1.0 V at tt.
   The fault therefore cannot move the model's linearity, and it stands as a listed miss in
   signoff/pending. The design was not changed to let it show.

Faults that stop the ring
   Three slips were tried on the drawn ring as candidates for a second fault that moves the
   model, at tt. With the delay cell's load resistors at a tenth of their length the ring did
   not run during the trim. With the delay cell's load resistors left out, or the replica's,
   the ring gave fewer than four edges in 0.6 us at the tail of 0.1 V. In each case the model
   bench ended with an error and gave no figure. None of them is kept.

Counter flow
------------

The counter goes through the kit's stock OpenROAD flow on sky130hd with fout at 150 MHz and clk
at 1 MHz as asynchronous clocks, CORNERS of slow and fast, and a 5% derate in the SDC, so the
flow's repair sees it too. Each corner is then timed in its own OpenSTA session on the final
database with the flow's OpenRCX SPEF, which uses one nominal rule set for both corners.

Synthesis period
   The flow reads the first -period of the SDC with sed for synthesis, which picked the wrong
   clock. ABC_CLOCK_PERIOD_IN_PS is set to 6667.

Clock group read twice
   Reading the SDC again after the clock tree left two unnamed clock groups in the written SDC.
   The group is named (ring_system).

Flow writes where make starts
   The extraction step writes a file into the folder that make is started from, which was the
   flow's own folder. make now starts in the run folder with WORK_HOME under it.

Benches
-------

Trim step run time
   The first trim step took 36 s, against a budget of 10 s, because en rose at 0.3 us and the
   transient ran to 1.4 us with a 0.1 ns maximum step. The bias is settled at the operating
   point, so en now rises at 10 ns, the frequency is read from 0.3 to 0.7 us, and the maximum
   step is 0.5 ns. A step takes 5 to 6 s, and the frequency moves by under 0.3% against the
   0.1 ns step.

Transfer run time
   The 21-point transfer ran for over 20 minutes at a 0.1 ns maximum step. At 1 ns it takes
   about 2 minutes, and the frequency differs by about 0.2% from a 0.2 ns run.

Transfer bench stopped at ff_hot
   When the converter gave no fout edges at ff_hot, the frequency measurement raised an error
   and the gain and swing rows had no value. A window with no edges is now read as 0 Hz and
   reported, so the gain row fails on a measured figure.

Crossings
---------

``make crossings`` ran each block's shortest bench once, outside CI, at the corners of
crossings/crossings.limits.toml: slow_cold (ss, 1.62 V, -40 C, passives high),
fast_hot_low_supply (ff, 1.62 V, 85 C, passives low), slow_hot (ss, 1.62 V, 85 C, passives
high), sf and fs (1.8 V, 27 C), slow_passives_low (ss devices with res and cap low) and
fast_passives_high (ff devices with res and cap high), both at 1.8 V and 27 C. The ring and the
DAC were extracted, and the netlist was the one with the power-down pin and the current cuts
(the 9.6 uA input stage, the ring's lighter cells with the 4.8 um balance device, and the 4 uA
converter), which the README's clean-clone run signed off. Every block kept working and every
row was met on those benches. The least margins are 66.8 degrees for the V-to-I loop at
slow_passives_low, 0.6 V, and 64.6 degrees for the swing loop at sf, 0.1 V (68.4 degrees before
the cuts). A run before the start-up fix of the first netlist had missed start-up at every
crossing (223 to 358 ns). These benches do not reach the top of the span, which the entry below
covers.

.. list-table::
   :header-rows: 1

   * - Corner
     - V-to-I margin (0.1 / 0.6 V)
     - Swing loop margin (0.1 / 0.6 V)
     - Start-up at 0.1 V
     - DAC ratio at code 31
   * - slow_cold
     - 78.0 / 76.9°
     - 72.0 / 75.0°
     - 131 ns
     - 3.197
   * - fast_hot_low_supply
     - 75.6 / 69.8°
     - 74.5 / 82.3°
     - 138 ns
     - 3.254
   * - slow_hot
     - 76.3 / 73.2°
     - 71.9 / 83.2°
     - 122 ns
     - 3.237
   * - sf
     - 78.8 / 77.4°
     - 64.6 / 80.4°
     - 137 ns
     - 3.246
   * - fs
     - 75.9 / 70.3°
     - 72.5 / 79.5°
     - 131 ns
     - 3.220
   * - slow_passives_low
     - 70.1 / 66.8°
     - 65.9 / 82.5°
     - 133 ns
     - 3.222
   * - fast_passives_high
     - 81.2 / 80.7°
     - 69.4 / 78.1°
     - 123 ns
     - 3.242

Every start-up run trimmed first, and every trim found a code within 2% of 32 MHz.

Slow and hot at the low supply
   The model's record over temperature (make model-record) read INL of 3.47% and 4.25% and a
   model error of 8.1% and 7.1% at ss and 1.62 V at 27 °C and 85 °C. The shortest benches of
   the crossings do not reach the top of the span there, so the transfer and conversion benches
   were run at ss, 1.62 V, 85 °C with passives high (``signoff sim`` with ``--corner ss_cold
   --at temp=85``). The gain fell to 13.3 MHz/V between 0.575 and 0.6 V, the swing varied by
   17%, the code span was 250 and 1.0 V read 221. A rerun of the model bench's ring curve with
   vc saved showed the cause: at a tail of 10.6 uA vc reached 0.054 V, where the swing OTA can
   pull it no lower, and the replica's drop grew from 0.22 to 0.25 V, so the loop no longer
   held the swing. The loads of the cells and the replica were 0.7/1 lvt PMOS. At 1/1 vc stays
   near 0.26 V at 10.6 uA, the transfer there gives 77.0 MHz/V and 3.6%, and the model bench
   gives 1.04% INL and 0.69% agreement. The case is kept as four rows of the sign-off (gain,
   swing, code span and the code at 1.0 V at ss, 1.62 V, 85 °C). These scratch runs had the
   ring and the DAC extracted. With the 1/1 loads make model-record meets linearity, model
   agreement and the drift band at all nine process and temperature points (doc/model_record.rst).

Earlier open rows
-----------------

Start-up, gain and swing were missed by earlier netlists and are met now. Their recorded
attempts are kept here. The start-up figures from attempt 5 on are from the startup bench with
the ring and the DAC extracted.

Start-up (at most 200 ns at 0.1 V)
   1. An NMOS on stage 1's outp, with the tails switched off while en is low: 577 ns at tt.
   2. The DAC current steered into outp of every cell while en is low: 435 ns at tt.
   3. The current split between outp and outn and stage 1 the only unbalanced stage, with the
      split set for tt: 132 ns at tt, 100 ns at ff_hot, 546 ns at ss_cold (the full sign-off
      run of the first netlist). Pulling en_b up to outn instead of vdda gave
      123 ns at tt and 542 ns at ss_cold, so the supply of en_b is not what holds ss_cold back.
   4. The first swing loop (see First swing loop, tried and not kept): 106 ns at tt, 189 ns at
      ss_cold, 114 ns at ff_hot, but one mismatch sample in ten stopped the ring.

   At ss_cold the high sides of the preset sit about 0.18 V above their running level and the
   first period is 64% long, and no single split serves both tt and ss_cold. Two more cells
   were tried in scratch runs and not kept. Cross-coupled lvt loads with a fixed 0.65 uA
   pull-up in place of the self-excited devices and the swing pair started in 103 ns (153 ns at
   ss_cold, 65 ns at ff_hot), but the trim missed 2% at tt and ss at 1.98 V, and the cell was no
   longer the swing-enhanced symmetric-load cell. The same cell with the swing pair and the
   self-excited devices restored started in 113 ns at tt (code 16, before its capacitors were
   set), but its trim codes ran from 0 (ff, 1.98 V) to 28 (ss, 1.62 V), which leaves no room
   for mismatch, and at ss, 1.62 V the frequency fell with code above 28 because the tail ran
   out of headroom.

   With the swing loop and the tail still switched by en, the ring started in 253 to 259 ns at
   the three corners (a full sign-off run) and in 128 to 359 ns over ten mismatch samples at tt. At 0.1 V the settled
   period is about 123 ns, so the first period after enable must already be good. It was 9 to
   16% short, and the next periods were about 4% long and settled over about 0.5 us. Each
   stage's delay started near 14 ns and grew to 21 ns over the first five transitions. The
   preset held the outputs at about half of their running swing, and vc rose by 25 mV within
   150 ns of enable and settled back over 0.5 us. These attempts were made at tt (and ss_cold
   where named), each a full startup run with the drawn ring:

   5. Preset widths of 0.8, 1.5, 2.5 and 4 um against the 0.42 um balance device: first
      periods of 104, 112, 115 and 113 ns against about 123 ns settled, 248 to 265 ns.
   6. The balance device weakened to l=1.5 and l=4 with a 4 um preset, so that the preset
      holds nearly the whole swing: 111 and 113 ns first periods at tt, 95 and 97 ns at
      ss_cold, 252 to 264 ns.
   7. Preset and balance devices at l=1 and l=2, which lowers the tail node in the preset state
      toward its running level: 113 ns first period, 261 ns.
   8. The tail offsets removed: the same pattern at a shorter period (94 ns first against
      104 ns settled), 218 ns.
   9. 0.45 pF MIMs decoupling vbn and vbp, and the self-excited gates made fast (l=0.5): no
      change, 258 and 263 ns. Moving en away from vc in the layout (see Enable coupled into vc)
      did not change it either.

   The pair's source node of each stage sat about 80 mV above its running level while en was
   low, because only the keep-alive tail flowed through the pair, and the tail node about 30 mV
   above. Holding that node at its running level with the preset, and no longer switching the
   tail, fixed it (see Start-up from a switched tail).

Gain (at least 70 MHz/V) and swing (under 15%)
   Both are met with the present swing loop (see Swing loop). The attempts recorded for the
   first netlist were:

   1. Diode load widths of 1, 1.4 and 3 um, ring alone over 1.2 to 7 uA a stage: the swing
      varied by 21.6% at best (1.4 um, kept).
   2. A swing pair five times stronger (lvt PMOS 1/0.35, NMOS 1/0.5) with smaller timing
      capacitors: the swing grew to about 0.8 V differential, but its low level is held above
      the common source, and the ring slowed to a third of its frequency at the same code.
   3. The cross-coupled loads above: 71.7 MHz/V and 9.3% at tt, not kept for the reasons given.
   4. The first swing loop (see First swing loop, tried and not kept): 68.2 MHz/V and 5.6% at
      tt, but one mismatch sample in ten stopped the ring.

   The first netlist's full sign-off run gave 58.3 MHz/V and 27.3% at tt. The load diode works in weak
   inversion, so the swing grows with the logarithm of the tail current and with absolute
   temperature. Frequency therefore rises less than current (104 MHz/V at 0.1 V, 59 MHz/V at
   0.6 V), and the trimmed mid-scale code moved to 168 at -40 C and 120 at 85 C. The present
   swing loop, whose reference holds under mismatch, fixed both.

Planted faults
--------------

Second circuit fault
   The model's blocks are parametric fits. The input stage is vin/R with an offset, a mirror
   ratio and a soft compression, the DAC a ratio and an offset, and the ring a gain, an offset
   and a deficit at low current. A slip that bends one block's curve outside its fitted form
   should move model agreement, a slip that bends the whole chain should move linearity, and a
   slip inside a loop or ahead of the trim moves neither, as the narrow pass device shows (see
   Narrow pass device). The candidates considered were:

   * the V-to-I output mirror at l=1 in place of its long devices: the diode sits at its own
     source-gate voltage and the output leg at the DAC diode's voltage, so drain-induced error
     bends ictl by several percent at the bottom of the span, outside the fitted form (model
     agreement, several percent);
   * the replica's load typed as a regular PMOS in place of lvt: vc must fall by the threshold
     difference, about 0.2 V, to hold the drop, and the loop runs out of range at high tails
     (linearity, or a stopped ring);
   * the replica's parallel resistor at half its length: the replica sets vc for a load that is
     not the ring's, so the ring's swing departs from vsw by a tail-dependent amount (linearity
     and the ring's fit, a few percent);
   * the swing amplifier's inputs crossed: positive feedback sends vc to a rail and stops the
     ring, which is a crash rather than a figure;
   * the DAC diode typed as lvt, or R of the wider poly: the trim or the fitted R absorbs it,
     and nothing moves.

   The first three were run on the model bench at tt (scratch copies, ring and DAC extracted):

   1. Replica load as a regular PMOS (netlist of the 16 uA input stage): the ring did not
      oscillate at the first trim code, and the trim search stopped with no figure. A crash is
      no catch.
   2. Replica resistor at l=95 in place of l=190 (same netlist): the trim moved to code 28, and
      the ring stopped at the next code, so the search again stopped with no figure.
   3. Output mirror at l=1 (the 16 uA stage's 2:1 mirror, l=8): model agreement 4.71% at tt
      (+4.71% at 0.11 V), INL 1.09%, against 0.68% and 1.15% without the fault. On the 9 uA
      stage (1:1 mirror at l=6, fault at l=1), the model bench at the three corners gave model
      agreement 6.22% at tt, 5.84% at ss_cold and 6.94% at ff_hot, each at 0.11 V, with the
      fitted offset at -29.8 mV in place of about -2 mV, and INL 1.15, 1.86 and 1.37%.

   The third is planted as tests/faults/output_mirror_short.patch and is caught by
   model_agreement at every corner. In the clean-clone CI run of the final netlist the patched
   copy read 6.29% at tt, 5.48% at ss_cold and 7.44% at ff_hot.

Power-down and current cuts
---------------------------

The architecture's power table starts from 54.1 uA at tt (bias 0.9, input stage 16.0, ring 29.7,
converter 7.6 uA). The entries below give each cut that was tried, kept or not. Figures of the
ring come from the project benches with the ring and the DAC extracted, and the ring's own
current from a scratch deck on those netlists.

Ring timing capacitance
   The swing-enhancing PMOS and the self-excited drain devices of each cell and of the replica
   went from l=4 to l=1. They act mostly as capacitance at this swing, and the ring at the same
   tail runs about 8% faster (ring_frequency_at_4ua 23.3, 21.8 and 25.4 MHz at tt, ss_cold and
   ff_hot in the clean-clone CI run's aurvo_ring sign-off, extracted, against 21.4, 19.9 and
   23.3 MHz before the cut). Shortening the poly loads to l=140 or the devices
   to l=0.5 changed the frequency by under 1% and was not kept. The trim codes at 27 C moved
   down by about three (12 to 14 at tt over 1.62 to 1.98 V, 9 at ff with 1.62 V and 16 at ss
   with 1.98 V in the clean-clone CI run). Recentring them with 19 or 20 DAC diode units failed the DAC's own ratio row (3.03
   to 3.08 at 19 units against at least 3.1), so the diode keeps 18 units.

Swing at ff_hot after the cut
   With the lower tails the 0.1 V point at ff_hot fell under the floor that the parallel
   resistor sets (vsw/R), and vc recovered slowly at the next input step. The swing variation
   rose to 24.4% at ff_hot with the 1 uA amplifier, and still 16.0% with the 2 uA amplifier and
   17.2% with a 13 um vc capacitor. The poly loads went to l=210 (about 210 kOhm), which gives
   10.1% (11.1% in the clean-clone CI run, after the balance-device change below). Loads of l=230 gave 4.9% but cost the swing loop its margin (35 to 49 degrees with a
   10 um capacitor), so 210 is the compromise, with the amplifier's pair narrowed to 3/2 to
   take its capacitance off the replica's low node.

Swing amplifier
   The amplifier's tail went from 2 to 1 uA and its vc capacitor from 18 to 13 um. The
   amplifier and its reference drew about 5 uA rather than the 3 uA of the power table, because
   its output branches carry current too. With the keep-alive tails the loop's fixed currents
   are now 3.3 uA (5.5 uA before).

Start-up over mismatch after the cut
   With the lighter cells, one of the ten mismatch samples at tt (startup_mismatch, sample 3,
   a slow sample with a settled period of 150.3 ns at 0.1 V) started in 307.8 ns: its first
   period was 7.7% short, so the end of the second period counted. The first-period errors of
   the ten samples ran from -7.7 to +0.8%. A narrower balance device lengthens the first period
   by about 1.5% for each 0.2 um, and at any one split the samples still spread over about
   7%, so the split can only centre the spread. Single-sample scratch runs of the extracted
   netlist gave, for samples 3 and 5: -3.7 and +3.1% at 12/5, -3.0 and +3.3% at 12/4.8, -0.7
   and +4.8% at 12/4 (sample 5 too close to 5%), and -3.4 and +3.9% at 16/6.7, which adds
   capacitance without narrowing the spread. The balance device is 4.8 um against the 12 um
   preset, and the ten samples start in 108.9 to 165.4 ns (first periods -3.1 to +2.7%).

Replica at half a tail (tried, not kept)
   The replica's DAC group was stacked two high (its layout passed DRC and LVS), with its load,
   resistor, pair, swing-enhancing devices, tail offset and keep-alive scaled. The stacked legs
   carried 0.46 to 0.53 of a tail over the range on the schematic rather than half, and the
   swing rose to about 0.46 V until vsw was trimmed to 0.19 V. The swing loop then needed the
   18 um capacitor for 69 to 84 degrees, and with it the swing at ff_hot varied by 20.4%. A 13 um
   capacitor with a 3/2 pair gave 62 degrees and 15.5%, and an 11 um one with a 2/2 pair 57
   degrees. The doubled resistor and the amplifier's input capacitance lower the low node's
   pole, as the design review expected, and the replica stays at a full tail.

Input stage at 9 uA
   The followers run at about 1 uA each and the OTA's stages at 1.5 uA each, and R is 147 kOhm
   (four pieces of l=36) with a 1:1 output mirror, so ictl is what it was. The stage draws 9.1
   uA at tt, 8.1 uA at ss_cold and 10.4 uA at ff_hot at 0.35 V (idd bench). Four sizes failed on
   the way (scratch decks of the stage, bias and DAC, schematic):

   1. One w8 l4 source per follower gave 6.1 mV of offset at one sigma. Two w8 l8 sources per
      side give 4.2 mV over 60 mismatch samples at tt (4.18 mV for the 16 uA stage).
   2. The 0.8 pF Miller capacitor of the 16 uA stage left the loop 0.41 to 0.90 us from 1% after
      a step between 0.1 and 0.6 V. At 0.5 pF it takes 0.23 to 0.71 us with 69 to 77 degrees.
   3. The output mirror at w16 l8 took 0.93 to 1.13 us to bring ictl within 1% on a falling
      step. At w12 l6 it takes 0.38 to 0.82 us.
   4. With pd high and before the clamp of the node first, ss_cold drew 366 nA at 0.35 V and
      17.6 uA with vin at vdda, because a floating first turned the second stage on into the
      gate clamp. first is now held at vdda with pd.

   The model bench at tt then gave 1.01% INL (1.15% before) and 0.90% model agreement. The
   mirror's W/L of 2, which the current limit needs for headroom at ss_cold, leaves ictl 0.95%
   higher than the 16 uA stage at 0.1 V and 0.13% at 0.6 V. With the final current limit and
   the lighter ring, the clean-clone CI run of that netlist gave an INL of 1.28% at tt and 1.99%
   at ss_cold (1.13% and 1.78% before the cuts), so linearity at ss_cold was met by 0.015% FS.
   With the chopper's OTA the sign-off reads 1.32% at tt and 1.96% at ss_cold.

DAC line after pd
   The DAC line carries 254 unit gates on ictl (18 diode units and 59 for each of the four
   tails), about 3.6 pF, and 3.9 pF with 10% for wiring. At 0.1 V, ss_cold, an ictl of 0.64 uA
   charges it to the diode's 0.645 V in about 4.0 us, and it settles to 1% with a time constant
   of about 0.16 us. A scratch transient of the whole macro at ss_cold with en low (schematic
   input stage with the first current limit, whose gates still hung on vbp) put the line within
   1% of its current 6.6 us after pd falls, about 2.5 us of which is vbp coming off vdda, so no
   kick into ictl is needed for the 8 us between pd and en. The final limit has a line of its
   own, which takes about 3 pF off vbp, and the wake row reads 131 to 137 ns at the three
   corners in the clean-clone CI run.

Pass device with iref absent
   A detector that pulls the pass gate low when vbn is missing needs a weak always-on pull-up.
   A pfet of w0.42 l20 is outside the kit's model bins at ss, and at l=8 to 15 it pulled 0.4 to
   1.6 uA. The R path is instead fed through the current limit, whose gates hang on a line
   copied from iref (see Current limit above the span), so with iref absent that line rises to
   vdda and the limit cuts the path whatever the floating pass gate does. The macro then draws 9 nA at tt to 0.19 uA at ff_hot (idd bench of the clean-clone CI
   run).

Current limit above the span
   Above the span ictl is limited by PMOS units between vdda and the output mirror's sources.
   Below the limit they sit in triode and the loop still forces vin/R, so the span does not
   move (ictl within 0.06% of the unlimited stage from 0.1 to 0.6 V at every corner). The
   attempts, each a scratch sweep of the input stage with the bias and the DAC (schematic) and
   then the idd bench:

   1. 9 units of w8 l4 on vbp: each carried 0.88 uA rather than 1 uA, and ictl was already
      limited at 0.6 V (6.3% low at tt).
   2. 11.5 units on vbp: ictl(vdda)/ictl(0.6 V) of 1.236 at tt, 1.068 at ss_cold and 1.305 at
      ff_hot, and over_range_current 1.163, 1.050 and 1.211. The spread came mostly from the
      bias's NMOS copy (xmn_bp, w1) of the w2 iref diode, which gives 0.408, 0.442 and 0.467 of
      iref at ss_cold, tt and ff_hot. vdda adds about 1% for each 0.18 V.
   3. An lvt limit fed from its own NMOS reference: the unit-to-ictl ratio spread by 19% over the
      corners, and ss_cold limited inside the span.
   4. Long units (12 of w16 l8) on vbp: 1.124, 1.045 and 1.153, so ss_cold fell under the ratio
      of about 1.05 that the code 255 at vdda needs, and about 13 pF on vbp put the wake near
      14 us. At ss_cold and 1.62 V the limit has only about 0.1 V across it, which leaves no
      room for a cascode.

   The limit now has a gate line of its own: four NMOS in series, each like the iref diode, on
   vbn copy iref/4.5 (0.44 uA at tt) into a PMOS diode, and 22 units of w8 l4 mirror it. The
   four-high stack copies 0.226, 0.219 and 0.215 of iref at the three corners. The ictl ratio is
   1.158, 1.097 and 1.139 (scratch sweep), and over_range_current 1.118, 1.069 and 1.097 at tt,
   ss_cold and ff_hot (idd bench, with the earlier balance device), and 1.110, 1.062 and 1.087 in
   the clean-clone CI run. With iref absent or pd high the line rises to vdda and the units cut the
   R path, as before. It costs 0.44 uA (9.56 uA for the stage at tt).

Supply current against its budget
   The architecture's budget is at most 38 uA at tt and 44 uA at ff_hot. The cuts that kept
   every met row bring the macro from 54.6 uA to 46.5 uA at tt, and from 59.8 to 50.9 uA at
   ff_hot (idd bench of the clean-clone CI run, ring and DAC extracted). At tt the input stage
   went from 16.0 to 9.6 uA and the ring with its replica and swing loop from 30.2 to 25.9 uA,
   while the converter rose from 7.5 to 10.2 uA to hold its ten-sample duty row with the faster
   ring (see Converter current against mismatch). The bias draws 0.9 uA. Both budget rows stay
   open. The three attempts at the cuts that the budget needs were:

   1. The replica at half a tail (see Replica at half a tail): the swing loop kept 60 degrees
      only with a capacitor that left the swing at ff_hot at 15.5 to 20.4%, over the swing row.
   2. The converter at 5 uA, with a 2 uA tail and with a tail that follows the ring's: 37.4 to
      63.1% and 43.0 to 63.4% over the ten samples at ff_hot, so the duty row failed.
   3. More of the ring's timing capacitance, with the loads at l=230 or l=140 and the devices at
      l=0.5: the loads at l=230 cost the swing loop its margin (35 to 49 degrees), and the
      others changed the frequency by under 1%. Recentring the DAC's codes for lower tails
      with 19 or 20 diode units failed the DAC's ratio row.

   The remaining gap is about the converter's 10.2 uA and the replica's full tail (5.8 uA).

Run time of the sign-off
------------------------

The first clean-clone CI run of the drawn ring and DAC took 36.4 minutes and 153 CPU-minutes,
over the 30 minutes allowed. These cuts were made, each keeping every row, corner, sample and
fault:

* The production trim loads the macro once into ngspice's shared library and alters only the
  trim sources between its transients, with KLU and a 1 ns step: 22 s for a trim at tt, against
  about 65 s. A 1 ns step moves the trimmed frequency by 0.02%. A 2 ns step (0.5%), device
  bypass (0.55%) and a looser truncation tolerance (0.3%) were tried and not kept.
* The conversion bench runs each input as the first window of a run of its own, the four side
  by side, and the counter after the run on its logic edges (see Co-simulation cost).
* The model bench runs the whole chain, the ring curve and the two halves of the input sweep
  side by side. With the 9.6 uA input stage the sweep needs gmin stepping at most points under
  the sign-off's ngspice settings (compatibility mode hsa): 145 s for the whole sweep at tt in a
  scratch rerun, against 10 s with the default settings. A higher iteration limit, KLU and a
  1 TOhm shunt on every node did not help. A 1 ns step for the ring curve saved 33 s a corner
  but read 0.45% low at 55 MHz and moved the INL by 0.14% FS, so it stays at 0.5 ns.
* The longest benches come first in signoff/aurvo.toml, so that they do not finish last.

The first of three clean-clone CI runs of this netlist (1312 s wall, 155 CPU-minutes; the
others took 1379 s with 163 and 1406 s with 167 CPU-minutes) spent 911 s on the specification rows, 372 s on the four
faults, and under a minute on set-up, tests and the two drawn blocks' configurations. Seconds from each run folder's first file to its last, summed over
corners, samples and conditions (under load from the other runs):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
     - Each
   * - transfer
     - 4
     - 1410
     - 213 to 411
   * - trim
     - 39
     - 1221
     - 24 to 51
   * - convert
     - 4
     - 1220
     - 154 to 364
   * - model
     - 3
     - 868
     - 160 to 355
   * - startup
     - 13
     - 636
     - 43 to 59
   * - duty
     - 13
     - 506
     - 32 to 44
   * - idd
     - 3
     - 425
     - 115 to 159
   * - swing_start
     - 3
     - 219
     - 70 to 77
   * - counter_flow
     - 1
     - 126
     - 126

The stability and swing-stability decks took 39 s in all. ``make convert`` from a fresh clone
took 126 s of wall time on a quiet 8-core machine.

Chopped rows and a slower machine
   The model bench's input sweep now leaves the ring and the converter off the DAC's tails,
   because ictl does not depend on them, and uses KLU. Every sweep point still falls back to
   gmin stepping under the sign-off's settings, but each fallback is cheaper: the whole sweep
   took 36 s at tt against two halves of about 210 s, with ictl unchanged within 1e-9 relative,
   and the model bench 414 CPU-seconds against 894 (scratch runs at tt). The final figures moved
   by up to 0.05% FS, because the ring curve takes its control currents from the span's end
   points, which moved in the eleventh digit, and its transient turns that into up to 0.1% of
   frequency.

   The first clean-clone CI run of the chopped netlist took 4095 s and 421 CPU-minutes and
   failed, because every transfer run passed its 15-minute time-out under the load of the
   sign-off. The transfer and model benches now have 30 minutes and the conversion 45, and the
   chopped and slow-hot rows come first among the project's own rows, so that their long runs
   start early. The second run passed in 4168 s with 476 CPU-minutes, over both the 30 minutes
   and the 200 CPU-minutes allowed. The machine of these runs is slower than the one of the
   earlier runs: the production trim of the netlist before the chopper took 59 s at tt alone
   here (against 24 to 51 s a trim under load in the table above), one microsecond of the whole
   macro took about 15 s alone and 26 to 29 s beside the sign-off, and so a run with all eight
   cores busy costs about 1.8 times the CPU time of the same run alone. Shorter trim transients
   were tried and not kept: measuring the trimmed frequency from 0.25 to 0.45 us in place of 0.3
   to 0.6 us moved it by up to 0.52% at ss_cold (scratch transients at the three corners).

   Seconds from each run folder's first file to its last in the second run, summed over corners,
   samples and conditions (under load from the other runs):

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - Seconds
      * - convert (four unchopped, three chopped)
        - 7
        - 6582
      * - trim
        - 39
        - 4181
      * - transfer
        - 4
        - 4103
      * - model (three unchopped, one chopped)
        - 4
        - 3151
      * - startup
        - 13
        - 2307
      * - idd
        - 3
        - 1506
      * - duty
        - 13
        - 881
      * - chop_settle
        - 13
        - 704
      * - swing_start
        - 3
        - 671
      * - counter_flow
        - 1
        - 290
      * - faults (output_mirror_short, pass_device_narrow, ring_no_preset)
        - 9
        - 2426

Input sweep in a transient
   The gmin stepping of the model bench's input sweep came from the compatibility mode. In mode
   hs, ngspice 45 solves every point of a dc sweep as a new operating point from the devices'
   initial junction voltages, as HSPICE does, and does not start Newton's iteration from the
   previous point. The input stage's loop does not converge from there, so most points fell back
   to gmin stepping. This is why itl2, which only limits the iteration from the previous point,
   changed nothing. A higher itl1 did act, because it limits the first try at an operating point.
   The 43 fallbacks at tt fell to 26 with itl1=400 and to 23 with 1000, but the sweep took 22 and
   30 s against 12 s (two runs at a time). A control-section loop of alter and op fell back at 45
   of the 73 points, because op starts from scratch in this mode too, and a control section
   cannot set nodesets.

   The model bench now holds each input for 1 ms in a transient and reads ictl, top and the pass
   devices' currents at the end of each hold. The inputs are joined by 1 us ramps, and the
   maximum step is 250 us. Only the initial operating point is solved from scratch, and it
   converges without gmin stepping. The bench fails the sweep if any of the three curves moves
   by more than 1e-4 of its value (1e-13 A or 1 nV at the least) over the last half of a hold.
   Gear integration is used, because trapezoidal steps rang from point to point through the holds
   and read ictl up to 1% off at 25 mV. Shorter holds of 50 and 100 us left the pass current
   0.5% and 0.009% off at 0.7 V, where the current limit takes over and the loop settles slowly.

   The table compares the transient with the dc sweep in scratch runs of the sweep's deck, with
   the bias and the input stage on the schematic and the DAC extracted, at trim code 13. Each
   change is the largest relative one from 0.1 V to the last point, and for ictl also below 0.1 V
   where ictl is above 1 nA. The times are of one run at a time on a machine shared with other
   jobs, and about 1 s of each is the loading of the models.

   .. list-table::
      :header-rows: 1

      * - Corner
        - chop
        - Points
        - dc sweep (fallbacks)
        - Transient
        - ictl
        - top
        - Pass current
      * - tt
        - low
        - 73
        - 16.5 s (43)
        - 4.0 s
        - 3.6e-9
        - 5.6e-9
        - 1.2e-5
      * - tt
        - high
        - 73
        - 17.8 s (46)
        - 4.1 s
        - 3.3e-7
        - 3.4e-7
        - 6.9e-5
      * - ss_cold
        - low
        - 65
        - 18.4 s (46)
        - 2.9 s
        - 2.5e-7
        - 2.4e-7
        - 1.2e-7
      * - ss_cold
        - high
        - 65
        - 16.8 s (44)
        - 3.6 s
        - 1.3e-8
        - 1.3e-8
        - 1.4e-7
      * - ff_hot
        - low
        - 80
        - 10.2 s (33)
        - 3.7 s
        - 1.9e-8
        - 4.3e-10
        - 3.7e-10
      * - ff_hot
        - high
        - 80
        - 8.4 s (34)
        - 4.6 s
        - 8.0e-8
        - 9.1e-9
        - 8.5e-6

   The whole model bench at tt with chop_en low, rerun on the netlist of the earlier record,
   printed the input stage's fit unchanged in every digit. The INL read 1.3323% FS against 1.3152,
   and the largest model error 0.7717% against 0.7871. These moves come from the ring curve,
   whose control currents are taken from the span's end points. Those moved by up to 4e-10, and the
   ring's transient turns that into up to 0.07% of frequency. Within that run, pinned to two
   cores, the sweep took 8.1 s beside the ring curve and the chain, against 11.6 s in the earlier
   record.

One process a core, and a shorter wait before the first window
   The clean-clone CI run of the chopped netlist on the machine of this record took 1994 s and
   230 CPU-minutes, over both limits. Part of the CPU time was the load itself: the conversion
   bench ran its four inputs side by side and the model bench its block curves beside the whole
   chain, on top of the sign-off's eight jobs. Eight copies of one scratch deck run together with
   three other simulations took 19.9 s of CPU each, against 16.4 s for four copies and 17.2 s for
   six, so more processes than cores cost about a fifth more CPU time. Both benches now run their
   simulations one after another, and the sign-off's jobs are the only parallelism.

   A conversion run also spent its first 2.6 us waiting for the counter's reset and en with the
   ring stopped, and the 1 ns step made that cost 17 s of the run's 122 s (scratch run of the
   0.35 V input at tt, alone). Reset now ends at 0.3 us and en rises at 0.6 us, 0.5 us before the
   ring's window as before, so every window starts 2 us earlier. A conversion at tt with the new
   timing read 127, 255, 0 and 255 at 0.35, 0.6, 0.1 and 1.0 V, as before (signoff sim at tt,
   ring and DAC extracted).

   The sign-off runs a fault's corners one after another, with most cores idle, and the model
   bench's two fault runs then became the longest part of CI (748 s against 407 s). The model
   bench therefore runs the whole chain and the ring's curve beside its input sweeps when the
   last minute's load leaves the cores for them, and in sequence otherwise. Its figures are the
   same either way: 1.28008% FS and 0.83561% at tt in both (sign-off run and a scratch run with
   the threads, schematic input stage). With the sequential benches a clean-clone run took
   2133 s and 207 CPU-minutes; with the model bench's threads in the fault runs it took 1762 s
   and 190 CPU-minutes (1246 s for the specification rows, 486 s for the faults).

   A faster operating point was tried and not kept. Every whole-macro transient starts with an
   operating point that fails Newton's iteration and dynamic gmin stepping before true gmin
   stepping converges, about 2 s a time and seven times a trim. The stepped gmin of gminsteps=10
   reached a point within 40 uV in under 1 s at tt, but it failed at ss_cold at two of the three
   supplies, and the trimmed frequency moved by up to 0.25% where it converged (scratch trims at
   the three corners and supplies), because the 0.3 us before the trim's window does not forget
   the starting point entirely.

Start-up rows at the high supply, and shorter runs
   The two start-up rows at 1.98 V and -40 °C add four start-up runs, each with its own trim.
   The first clean-clone CI run with them took 1862 s and 206 CPU-minutes, over both limits.
   These cuts followed, each checked to leave the figures of its bench as they were:

   * The conversion bench ends its transistor run 0.1 us after the clk edge that takes the last
     closing sample, since no later fout edge reaches the code. The replayed counter then gets
     the remaining clk edges one period apart until the code is out. At tt the events up to that
     edge were identical to those of the full run at 0.35 V, and the codes were 127, 255, 0 and
     255 with the same valid times. This removes about a fifth of each unchopped run and an
     eighth of each chopped one.
   * The trim no longer measures the code below its result, which always lies further from
     32 MHz than the result does. 38 of the 454 trim transients of that run were such codes.
   * The start-up bench raises en at 0.1 us instead of 0.5 us, and its record ends 1.5 us after
     en instead of 2 us. Every start-up figure of the three corners, the ten samples at tt and
     the new rows came out the same to the digit, because the preset holds the ring at its
     operating point until en. The planted fault without the preset pair has nothing to hold
     it, and its ring drifts from the operating point while en is low, so the earlier en moved
     its figures at tt and ss_cold from 173 and 182 ns to 229 and 231 ns (219 ns at ff_hot
     both times, CI runs before and after). Cutting the record at 1.5 us left those figures as
     they were, read again from the second run's waveforms.
   * The model bench counts idle cores from the kernel's count of runnable tasks instead of the
     last minute's load. That load was still near eight when the fault runs began, so the first
     model run of each fault had kept to one process (185 s against about 150 s since).

   The second run took 1803 s and 202 CPU-minutes. The trim's transient then ended at 0.5 us
   instead of 0.6 us, with its window still starting at 0.3 us. At the nine process and supply
   points and the ten mismatch samples at tt every trim code stayed the same, and the trimmed
   frequencies moved by -0.45 to +0.18% (scratch trims, ring and DAC extracted). A window from
   0.2 to 0.5 us was tried first and not kept: it read 0.17% slow on average against the
   0.3 to 0.6 us window and moved the code at ff, 1.8 V from 8 to 9. The third run took 1665 s
   and 184 CPU-minutes (1181 s for the specification rows, 447 s for the faults).

   Seconds from each run folder's first file to its last in the third run, summed over corners,
   samples and conditions (under load from the other runs):

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - Seconds
      * - convert
        - 7
        - 3015
      * - trim
        - 39
        - 1564
      * - model
        - 4
        - 1163
      * - transfer
        - 4
        - 971
      * - startup
        - 17
        - 950
      * - idd
        - 3
        - 644
      * - swing_start
        - 3
        - 371
      * - duty
        - 13
        - 348
      * - chop_settle
        - 13
        - 130
      * - counter_flow
        - 1
        - 99

   Tried and not kept: the operating point again, since every trim transient still falls back
   to true gmin stepping (about 1.5 s alone at tt, of some 6 s a transient). Skipping the first
   Newton iteration (noopiter) or limiting it (itl1=30) reached the identical point only about
   0.1 s sooner, source stepping (gminsteps=0) took 1.1 s, and a 1 GOhm shunt on every node
   converged in 0.45 s but loads every high-impedance node. With every node set to its solution
   by .nodeset the point took 0.06 s. The 14 nodes that a greedy search left of a set that still
   converged without stepping (tt, code 12) are internal nodes of the poly resistors,
   the self-excited gates and the swing amplifier, whose values follow the corner and the code,
   so no fixed set of guesses serves every run.

   Not tried: the extracted DAC holds 82 devices with all four terminals on vssa, its dummies,
   13% of the macro's 634 devices, and ngspice evaluates each of them at every step. The
   schematic has 10. Leaving them out of the simulated netlist would move every later device's
   mismatch draw, so it belongs with the DAC's next drawing.
