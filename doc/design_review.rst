Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic on the kit's model
parameters. Each finding below names the failing case, the fix that went into the architecture,
and the run that shows it closed. A second reading of the plan added R11. The change that added
the swing loop was reviewed in the same way and added R12 to R19, of which R18 and R19 come from
reading the first netlist's transfer waveforms. The change that added power-down and the current
cuts was reviewed in the same way and added R20 to R25, of which R25 also comes from runs of the
netlist of the time. R20 and R24 concern the chopped input, and R31 comes from a start-up run
at a crossing of the specification's ranges. The last column gives the result of the latest
``signoff run signoff/aurvo.toml`` of the README's clean-clone CI run, with the ring and the DAC
extracted from their drawn layouts and the other blocks as schematics, at the typical corner
unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 24 16 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result at tt
   * - R1
     - An open-loop NMOS transconductor behind the follower carries the lvt PMOS against NMOS
       threshold offset, about ±78 mV over process and +62/-54 mV over temperature. At ss_cold
       the trimmed code at 0.1 V is 19 and the span 236. At ff_hot the gain at 0.1 V falls
       toward zero.
     - blocker
     - Regulated V-to-I. Matched lvt followers on vin and on the top of R, and an OTA that
       drives an NMOS pass device into R, so the top of R follows vin to within mismatch.
     - transfer and convert at ss_cold and ff_hot, stability
     - Span 255 at every corner and at ss, 1.62 V, 85 °C. Gain 77.7 MHz/V at least (ss_cold). Phase margin 71.1° at least (ff_hot, 0.6 V).
   * - R2
     - The transconductor's 1/gm was left out of the transfer. At ff_hot, 0.1 V, the trimmed
       local gain is 68.6 MHz/V.
     - major
     - Closed by R1, since the loop holds the top of R at vin whatever the pass device's gm.
     - transfer at ff_hot
     - ff_hot gain 81.7 MHz/V. Loop offset under 0.65 mV (block run of the first netlist).
   * - R3
     - At 0.1 V the DAC gate line charges from about 1.5 uA and takes 0.35 to 4 us before the
       ring can run.
     - blocker
     - Bias, input stage and DAC line run while iref flows. en releases a preset that holds
       the ring with stage 1 against its input, and the tails are never switched.
     - startup at 0.1 V, the planted fault ring_no_preset
     - The tails are never switched. Start-up 129 ns at tt, 127 ns at ss_cold, 136 ns at ff_hot. The planted fault, the preset pair left out of the delay cell, fails start-up at every corner (229 ns at tt, 231 ns at ss_cold and 219 ns at ff_hot in the CI run's patched copy).
   * - R4
     - A keep-alive tail of 14% is not scaled by trim and lowers the trimmed gain to 62 MHz/V.
     - major
     - Keep-alive tail at most 3% of the mid-scale tail.
     - transfer, convert
     - Keep-alive tail about 0.09 uA, under 2% of the mid-scale tail. The 0.45 uA tail offset makes the unscaled share slightly negative (design notes).
   * - R5
     - A counter without en gives code 0 with valid high before en, and a short count in the
       window that en starts inside.
     - major
     - en is synchronised by two flip-flops, the first window starts one clk cycle later, and
       valid stays low while en is low.
     - counter_tb cases late_enable and enable_drop, convert
     - both cases pass in Icarus (counter_tb, logic_bench 0 failures)
   * - R6
     - Subtracting 128 modulo 1024 turns a count of 97 into 993, which clamps to 255.
     - minor
     - Subtract and clamp in 11-bit signed arithmetic.
     - counter_tb case low_clamp, convert at 0.1 V
     - Code 0 at 0.1 V in the conversion run at every corner. low_clamp passes in Icarus.
   * - R7
     - A DAC ratio equal to the estimated spread leaves no margin, and the search returned 0 or
       31 without a word.
     - minor
     - Wider DAC ratio, and the trim reports a code that misses 2% as out of range.
     - midscale_after_trim, trim search tests
     - Met at all nine points, 31.57 to 32.15 MHz, codes 8 to 19. Trim search tests pass.
   * - R8
     - At 60 s a run the benches, trims and faults need about 449 CPU-minutes.
     - major
     - Per-run budgets (trim step 10 s, transfer as one stepped transient, convert 180 s).
     - CI wall time
     - CI 1665 s wall and 184 CPU-minutes on 8 cores in a clean-clone run with an empty HOME, with the chopped rows. A trim takes about 32 s at tt on a quiet core. The conversion with its trim took about 5 minutes alone at tt (four inputs in turn, make convert), over its 180 s budget.
   * - R9
     - INL is δ/6 of the range for a linear gain error, so ±12% gives 2.0% FS. The highest
       ring frequency is 102 MHz, not 100.
     - minor
     - Local gain within ±8% over the unclamped range, counter timed for 110 MHz.
     - linearity (model), transfer, counter_tb case ring_110mhz, counter_flow
     - Least local gain 79.9 (tt), 77.7 (ss_cold) and 81.7 MHz/V (ff_hot) over the span. INL of the model 1.33% FS (tt), 1.87% (ss_cold, 0.13% FS from the limit), 1.07% (ff_hot). The counter counts 880 edges at 110 MHz and closes timing at 150 MHz.
   * - R10
     - A follower body tied to vdda bends the slope by only 3.5%, too little to move the
       model's INL.
     - minor
     - The planted fault is the V-to-I pass device at a tenth of its width.
     - the fault's own run against linearity
     - Not caught. The V-to-I loop drives the narrow device's gate 0.13 to 0.15 V higher and
       holds ictl within 0.1% up to 0.6 V at every corner, and the model's INL moves by 0.14% FS
       at most. It compresses only above 0.65 V at ss_cold. Listed as a miss in signoff/pending.
   * - R11
     - With the trim step at 3.2% of the base leg, ff at 1.62 V trims at code 0 with only 2.4%
       to the upper limit, so a V-to-I offset of +1.7 sigma leaves the part untrimmable. The
       mismatch row runs each corner at its own supply only, so nothing looks there.
     - major
     - Trim unit of 1/28 of the base leg (ratio 2.11), centred on the measured spread. Own rows
       trim ten mismatch samples at ff, 1.62 V and at ss, 1.98 V.
     - midscale_after_trim_mismatch_fast_low_supply and _slow_high_supply
     - Met: 31.59 to 32.37 MHz at ff, 1.62 V (codes 6 to 12) and 31.64 to 32.31 MHz at ss, 1.98 V (codes 12 to 19).
   * - R12
     - A load that the swing loop drives into saturation cannot hold a fixed drop from 0.9 to
       9 uA. Its incremental resistance is about 15 times vsw/I, so 5 mV of mismatch between the
       replica's load and a cell's moves the cell's level by about 0.24 V, and a one-stage OTA
       cannot pull vc down to the 0.15 V that ss_cold needs.
     - blocker
     - Loads stay resistive. The load is an lvt PMOS in triode with a poly resistor in parallel,
       vsw is 0.2 V, and an NMOS mirror sinks vc, so the amplifier's output can approach vssa.
     - replica DC sweep (design notes), swing, mismatch rows
     - The 0.7/1 load gave 1.10 to 1.36 times vsw/I from 1.5 to 10 uA at ss_cold and ff_hot
       (scratch sweep), but at ss, 1.62 V, 85 °C vc reached its floor at 10.6 uA, so the load is
       now 1/1 (design notes). Swing 11.0% at most (ff_hot), 5.7% at ss, 1.62 V, 85 °C. Mismatch
       trims met.
   * - R13
     - With a saturated load the replica's gain from vc is about 50, and 60° of margin needs
       about 90 pF on vc.
     - major
     - Closed by R12. With resistive loads 0.65 pF on vc serves.
     - stability_swing at 0.1 and 0.6 V at every corner
     - 66.8° at least (tt, 0.1 V), 82.1° at most.
   * - R14
     - vsw = iref R with a fixed iref puts the poly sheet into the frequency twice, and the
       untrimmed spread (2.09 to 2.29) exceeds the DAC's ratio.
     - blocker
     - iref is the bandgap voltage across a res_high_po in every bench, so vsw = k iref R_sw is
       sheet-free. The DAC was recentred on the measured spread (18 diode units).
     - midscale_after_trim at nine points, the mismatch rows
     - Codes 8 to 19 at the nine points and 6 to 19 over the mismatch samples, all within 2%.
   * - R15
     - Nothing in the loop change explains the first netlist's 546 ns start-up at ss_cold.
     - major
     - Tails keep flowing while en is low. The slow decay came from the pair's source node,
       which sat about 80 mV above its running level while the tail was switched off it. The
       tail is no longer switched, and the preset works through that node (design notes).
     - startup at every corner, startup_mismatch
     - 127 to 136 ns at the three corners, 113 to 148 ns over ten samples at tt.
   * - R16
     - The replica as first planned left out the keep-alive tail and the swing-enhancing PMOS,
       so the ring's swing would grow by 14% at ff_hot, 0.1 V, against 2% at 0.6 V.
     - major
     - The replica copies the whole low side of a cell, now including the tail offset.
     - swing and gain at every corner, kappa in the design notes
     - Swing 5.0 to 11.0%. kappa was 1.5 to 3.5% over 3 to 8 uA with the offsets included (0.7/1 loads, design notes), not measured again since the current cuts.
   * - R17
     - The loop's replica, amplifier and reference take the macro over the 40 uA stretch.
     - minor
     - The stretch is sought in the input stage and the converter. The current with en low is a
       datasheet figure.
     - supply_current and its stretch row
     - 46.2 uA at tt, under 60 uA. The stretch of 40 uA is missed (R23).
   * - R18
     - The first converter's low pulse shrank to 3.2 ns at 45 to 55 MHz, so an input above the
       span could stop fout and read low.
     - major
     - A converter that drives its gain node with equal mirrored currents both ways. A
       conversion window at 1.0 V must read 255.
     - converter_duty_min and _max, conversion_over_range
     - Duty 50.1 to 52.3% over the drawn ring's range, and 43.9 to 59.1% over ten samples at
       ff_hot. Code 255 at 1.0 V at every corner and at ss, 1.62 V, 85 °C.
   * - R19
     - The first input pair entered moderate inversion at the top of the span, and the
       swing-enhancing PMOS hardly conducted at a swing of 0.15 to 0.2 V.
     - major
     - A wider input pair (w=8, l=0.5). The swing-enhancing NMOS is driven from the other output
       and completes each transition. What the swing-enhancing pair and the self-excited devices
       contribute is measured.
     - gain at every corner, the design notes
     - Gain 77.7 to 81.7 MHz/V at its least. Before the current cuts, the ring ran 7% faster without the swing-enhancing PMOS and
       10% faster without the self-excited devices, at 3 uA at tt.
   * - R20
     - A chopper that swaps the follower gates and the OTA's first stage as a whole (input gates,
       diode side and output drain) makes three inversions, so in one chop state the loop has
       positive feedback and runs to a rail, and the chopped code reads 255 or about 29. A DC
       bench can converge on the unstable balance point and look healthy.
     - blocker
     - The chopper swaps the follower gates and the mirror's roles only, and the pair's gates
       stay on their own followers. The OTA's systematic offset does not chop and is held under
       0.2 mV by the OTA itself.
     - stability in both chop states at 0.1 and 0.6 V at every corner, chop_settle at every
       corner and over ten samples, chop_offset over ten samples, conversion_span_chopped
     - Phase margin 79.9° at tt and 71.1° at least (ff_hot, 0.6 V), alike in both chop states
       without mismatch. Chopped offset -0.036 to +0.079 mV over ten samples at tt (chop low
       alone -5.6 to +6.2 mV), settling 104 to 319 ns over the same samples, chopped span 255 at
       every corner. A transient from a pass gate far off balance returned to the balance point
       in both states (scratch runs, two samples).
   * - R21
     - A replica at a quarter of a tail that scales its DAC group, load and pair but not its
       tail offset or keep-alive leaves it too little current at ss_cold, 0.1 V, and vc goes to
       vdda. With every current scaled, the swing amplifier's input capacitance on the
       replica's low node does not scale, and the loop's margin falls toward 45 to 51 degrees.
     - major
     - A replica at half a tail with every current scaled, taken only if the swing loop keeps
       60 degrees at every corner and at ss, 1.62 V, 85 °C.
     - stability_swing and swing at every corner, the slow-hot rows
     - Not taken. A half replica on stacked DAC legs kept 62 degrees only with a loop too slow
       for the swing row at ff_hot (15.5%), and 57 degrees with a smaller capacitor (design
       notes, Replica at half a tail). The replica keeps a full tail.
   * - R22
     - Stacked replica legs put about 431 units (6 pF) on ictl, which at ss_cold, 0.1 V takes
       about 8.8 us to settle after pd falls, over the 8 us before en. The first wake bench also
       held en high through pd, which the ports forbid.
     - major
     - The DAC line is budgeted from the netlist; a pd-released kick into ictl is allowed. The
       wake bench holds en low through pd, raises en 8 us after pd falls and judges the start-up
       as the startup row does.
     - wake at every corner (idd bench)
     - The replica's legs are not stacked, so 254 unit gates sit on ictl (about 3.9 pF with
       wiring). At ss_cold, 0.1 V the line is within 1% 6.6 us after pd falls, and no kick is
       needed. Wake 127 to 135 ns at the three corners.
   * - R23
     - A converter cut to a 2 uA tail spreads its duty by about 8.5% at one sigma, and ten
       samples at ff_hot near 110 MHz already read 39.7% with the 3 uA tail. The power table
       also left 2.5 uA of the measured current unassigned.
     - major
     - A ten-sample duty row at ff_hot first; the converter is cut only while it holds. The
       budget starts from a measurement of each block on a supply of its own.
     - converter_duty_mismatch, supply_current_budget and _fast, the block table in the
       datasheet
     - 43.9 to 59.1% over ten samples at ff_hot with a 4 uA tail, which the faster ring
       needed. The cut to 5 uA was not taken. 46.2 uA at tt and 50.6 uA at ff_hot, so both
       budget rows stay open in signoff/pending with three attempts in the design notes.
   * - R24
     - One trim code serves both modes. A part with 6 mV of unchopped offset moves mid-scale by
       about 1.7% (4.4 codes) between the modes, so with the DAC's closest-code error it reads
       119 or 137 at 0.35 V.
     - major
     - chop_en is a strap set before the production trim, the trim runs in that mode on the mean
       frequency of both chop states, and chop_en never changes afterwards.
     - midscale_after_trim_chopped at every corner, conversion_midscale_chopped,
       conversion_span_chopped
     - Trimmed in the chopped mode to 31.78 MHz at tt (32.15 MHz ss_cold, 32.13 MHz ff_hot), and
       code 127 at 0.35 V at tt.
   * - R25
     - With iref absent and pd low the OTA's tail and sink are off, the pass device turns fully
       on and ictl runs to its limit: 87 uA at tt and 119 uA at ff_hot. With vin at vdda the
       macro drew 111 uA at tt.
     - major
     - The V-to-I defaults off without its bias, ictl is limited just above the span, and pd
       stops every current.
     - iref_absent_current, over_range_current, over_range_code_at_vdda and pd_current at every
       corner (idd bench)
     - With iref open the macro draws 6 nA at tt and 0.19 uA at ff_hot, because the
       current limit's own bias line rises to vdda and cuts the path of R (the pass gate itself
       still floats high). With vin at vdda the current is 1.06 to 1.11 times that at 0.6 V and
       the code is 255. With pd high 3.8 nA at tt, 0.28 uA at ff_hot.
   * - R31
     - At 1.98 V, -40 °C start-up took 257 ns (ss), 202 ns (ff): the converter's switched tail
       kicked vbn and vc at en.
     - major
     - Converter tail steered to vdda with en low.
     - startup_slow_cold_high_supply, startup_fast_cold_high_supply
     - 128 ns (ss), 142 ns (ff).
