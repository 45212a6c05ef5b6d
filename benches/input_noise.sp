AURVO input stage, input-referred noise of the V-to-I loop

xbias vdda vssa pd iref vbp aurvo_bias
xinput vdda vssa pd chop vin vbp iref ictl aurvo_input
vmeter ictl ictl_dac 0
xdac vssa ictl_dac vdda vssa vssa vssa vssa tail_a tail_b tail_c tail_r aurvo_dac

* supplies and stimuli
vdda vdda 0 {vdd}
vssa vssa 0 0
vbandgap bandgap 0 1.2
xrbandgap bandgap bandgap_return 0 sky130_fd_pr__res_high_po_0p35 l=602
vbandgap_return bandgap_return 0 0
firef 0 iref vbandgap_return 1
vsource vin 0 dc 0.35 ac 1
vpd pd 0 0
vchop chop 0 0

* ring tails held at their running level, trim at mid-scale
vtail_a tail_a 0 0.5
vtail_b tail_b 0 0.5
vtail_c tail_c 0 0.5
vtail_r tail_r 0 0.5

* ictl as a noiseless voltage, 1 V per uA
hsense sense 0 vmeter 1e6

* every generator's spectrum is kept, so that the 1/f generators can be summed apart.
* the default solver, because klu breaks .noise.
.control
set num_threads=1
set sqrnoise
set filetype=binary
noise v(sense) vsource dec 20 6.25 63k 1
setplot noise1
write input_noise.raw
.endc
.end
