AURVO input stage, loop gain of the V-to-I loop

xbias vdda vssa pd iref vbp aurvo_bias
xinput vdda vssa pd vssa vin vbp iref ictl aurvo_input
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

* ring tails held at their running level, trim at mid-scale
vtail_a tail_a 0 0.5
vtail_b tail_b 0 0.5
vtail_c tail_c 0 0.5
vtail_r tail_r 0 0.5

* injection at the pass device gate
* the loop is opened by Blackman's impedance relation, because the gate cannot be
* cut from outside the cell: T = Zopen/Zclosed - 1, where Zopen is taken with the
* follower output xinput.out2 held at ac ground by ckill, which leaves the bias intact.
iinject 0 xinput.gate dc 0 ac 1
ckill xinput.out2 0 1e-18

.control
set num_threads=1
ac dec 40 1k 1g
let zclosed = v(xinput.gate)
alter ckill 1
ac dec 40 1k 1g
let t = v(xinput.gate) / ac1.zclosed - 1

* columns: frequency, re(T), im(T)
set wr_singlescale
wrdata loopgain.txt t

let gain_low = db(t[0])
echo "loop gain at 1 kHz: $&gain_low dB"
.endc
.end
