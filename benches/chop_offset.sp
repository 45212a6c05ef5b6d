AURVO input stage, input offset in both chop states

xbias vdda vssa pd iref vbp aurvo_bias
xinput vdda vssa pd chop vin vbp iref ictl aurvo_input
xdac vssa ictl vdda vssa vssa vssa vssa tail_a tail_b tail_c tail_r aurvo_dac

* supplies and stimuli
vdda vdda 0 {vdd}
vssa vssa 0 0
vbandgap bandgap 0 1.2
xrbandgap bandgap bandgap_return 0 sky130_fd_pr__res_high_po_0p35 l=602
vbandgap_return bandgap_return 0 0
firef 0 iref vbandgap_return 1
vsource source 0 0.35
rsource source vin 10k
vpd pd 0 0
vchop chop 0 0

* ring tails held at their running level, trim at mid-scale
vtail_a tail_a 0 0.5
vtail_b tail_b 0 0.5
vtail_c tail_c 0 0.5
vtail_r tail_r 0 0.5

* both states in one run, so that they share the sample's mismatch
.control
set num_threads=1
op
let low = 1e3 * (v(xinput.top) - v(vin))
let chop_level = v(vdda)
alter vchop dc = chop_level
op
let high = 1e3 * (v(xinput.top) - v(vin))
let low = op1.low
let chopped = (low + high) / 2
echo "offset_chop_low_mv = $&low"
echo "offset_chop_high_mv = $&high"
echo "offset_chopped_mv = $&chopped"
echo "offset_unchopped_mv = $&low"
.endc
.end
