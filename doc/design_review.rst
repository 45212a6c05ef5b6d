Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic on the kit's model
parameters. Each finding below names the failing case, the fix that went into the architecture,
and the run that shows it closed. A second reading of the plan added R11. The last column gives
the result of the latest ``signoff run signoff/aurvo.toml`` on the schematic, at the typical corner unless a corner is named.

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
     - Span 255 at tt and ss_cold, 233 at ff_hot. Gain 58.3 MHz/V, missed for the ring's reason (design notes, open rows). Phase margin 81° at tt, 74° at least.
   * - R2
     - The transconductor's 1/gm was left out of the transfer. At ff_hot, 0.1 V, the trimmed
       local gain is 68.6 MHz/V.
     - major
     - Closed by R1, since the loop holds the top of R at vin whatever the pass device's gm.
     - transfer at ff_hot
     - ff_hot gain 52.0 MHz/V, missed, from the ring's swing and not the transconductor. Loop offset under 0.65 mV (block run).
   * - R3
     - At 0.1 V the DAC gate line charges from about 1.5 uA and takes 0.35 to 4 us before the
       ring can run.
     - blocker
     - Bias, input stage and DAC line run while iref flows. en closes the tail switches and
       releases a preset of stage 1.
     - startup at 0.1 V, the preset fault (not built yet)
     - ictl moves under 1 mV at en. Start-up 132 ns at tt, 100 ns at ff_hot, 546 ns at ss_cold (missed, open rows).
   * - R4
     - A keep-alive tail of 14% is not scaled by trim and lowers the trimmed gain to 62 MHz/V.
     - major
     - Keep-alive tail at most 3% of the mid-scale tail.
     - transfer, convert
     - Keep-alive tail about 0.09 uA, 2.3% of the mid-scale tail.
   * - R5
     - A counter without en gives code 0 with valid high before en, and a short count in the
       window that en starts inside.
     - major
     - en is synchronised by two flip-flops, the first window starts one clk cycle later, and
       valid stays low while en is low.
     - counter test cases late_enable and enable_drop, convert
     - both cases pass in Icarus
   * - R6
     - Subtracting 128 modulo 1024 turns a count of 97 into 993, which clamps to 255.
     - minor
     - Subtract and clamp in 11-bit signed arithmetic.
     - counter test case low_clamp, convert at 0.1 V
     - Code 0 at 0.1 V in the conversion run. low_clamp passes in Icarus.
   * - R7
     - A DAC ratio equal to the estimated spread leaves no margin, and the search returned 0 or
       31 without a word.
     - minor
     - Wider DAC ratio, and the trim reports a code that misses 2% as out of range.
     - midscale_after_trim, trim search tests
     - Met at all nine points, 31.70 to 32.15 MHz. Trim search tests pass.
   * - R8
     - At 60 s a run the benches, trims and faults need about 449 CPU-minutes.
     - major
     - Per-run budgets (trim step 10 s, transfer as one stepped transient, convert 180 s).
     - CI wall time
     - CI 440 to 596 s wall on 8 cores. Trim step 5 to 6 s. Conversion about 6 min a corner, over its 180 s budget.
   * - R9
     - INL is δ/6 of the range for a linear gain error, so ±12% gives 2.0% FS. The highest
       ring frequency is 102 MHz, not 100.
     - minor
     - Local gain within ±8% over the unclamped range, counter timed for 110 MHz.
     - linearity (model, not built yet), transfer
     - Local gain from 104 to 58 MHz/V over the span, missed. Linearity not measured yet.
   * - R10
     - A follower body tied to vdda bends the slope by only 3.5%, too little to move the
       model's INL.
     - minor
     - The planted fault is the V-to-I pass device at a tenth of its width.
     - the fault's own run against linearity (not built yet)
     - not built yet
   * - R11
     - With the trim step at 3.2% of the base leg, ff at 1.62 V trims at code 0 with only 2.4%
       to the upper limit, so a V-to-I offset of +1.7 sigma leaves the part untrimmable. The
       mismatch row runs each corner at its own supply only, so nothing looks there.
     - major
     - Trim unit of 1/28 of the base leg (ratio 2.11), centred on the measured spread. Own rows
       trim ten mismatch samples at ff, 1.62 V and at ss, 1.98 V.
     - midscale_after_trim_mismatch_fast_low_supply and _slow_high_supply
     - Span 255 at tt and ss_cold, 233 at ff_hot. Gain 58.3 MHz/V, missed for the ring's reason (design notes, open rows). Phase margin 81° at tt, 74° at least.1
