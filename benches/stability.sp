AURVO input stage, loop gain of the V-to-I loop in both chop states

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
vsource source 0 {vin}
vpd pd 0 0
rsource source vin 10k
.param state=0
vchop chop 0 {state*vdd}

* ring tails held at their running level, trim at mid-scale
vtail_a tail_a 0 0.5
vtail_b tail_b 0 0.5
vtail_c tail_c 0 0.5
vtail_r tail_r 0 0.5

* injection at the pass device gate
* the loop is opened by Blackman's impedance relation, because the gate cannot be
* cut from outside the cell: T = Zopen/Zclosed - 1, where Zopen is taken with the
* output of the follower that top drives held at ac ground, which leaves the bias intact.
* that is out2 with chop low and out1 with chop high.
iinject 0 xinput.gate dc 0 ac 1
ckill1 xinput.out1 0 1e-18
ckill2 xinput.out2 0 1e-18

.control
set num_threads=1

* chop low
ac dec 40 1 1g
let zclosed = v(xinput.gate)
alter ckill2 1
ac dec 40 1 1g
let t = v(xinput.gate) / ac1.zclosed - 1
set wr_singlescale
wrdata loopgain_chop_low.txt t
let gain_low = db(t[0])
echo "chop low, loop gain at 1 Hz: $&gain_low dB"

* chop high, a new operating point
alter ckill2 1e-18
alterparam state = 1
reset
ac dec 40 1 1g
let zclosed = v(xinput.gate)
alter ckill1 1
ac dec 40 1 1g
let t = v(xinput.gate) / ac3.zclosed - 1
wrdata loopgain_chop_high.txt t
let gain_low = db(t[0])
echo "chop high, loop gain at 1 Hz: $&gain_low dB"
.endc
.end
