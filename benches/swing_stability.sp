AURVO swing loop, loop gain with the ring as its load

xbias vdda vssa pd iref vbp aurvo_bias
xinput vdda vssa pd vssa vin vbp iref ictl aurvo_input
xdac vssa ictl trim4 trim3 trim2 trim1 trim0 tail_a tail_b tail_c tail_r aurvo_dac
xring vdda vssa pd en vbp iref tail_a tail_b tail_c tail_r outp outn aurvo_ring
xd2c vdda vssa pd en iref outp outn fout aurvo_d2c

* supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vbandgap bandgap 0 1.2
xrbandgap bandgap bandgap_return 0 sky130_fd_pr__res_high_po_0p35 l=602
vbandgap_return bandgap_return 0 0
firef 0 iref vbandgap_return 1

* input, enable, power-down low, trim at mid-scale
vpd pd 0 0
vsource source 0 {vin}
rsource source vin 10k
ven en 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* injection at vc
* T = Zopen/Zclosed - 1 (Blackman), with the replica's low side held at ac ground
* by ckill to open the loop without moving its bias
iinject 0 xring.vc dc 0 ac 1
ckill xring.xreplica.low 0 1e-18

.control
set num_threads=1
ac dec 40 1k 1g
let zclosed = v(xring.vc)
alter ckill 1
ac dec 40 1k 1g
let t = v(xring.vc) / ac1.zclosed - 1

* columns: frequency, re(T), im(T)
set wr_singlescale
wrdata loopgain.txt t

let gain_low = db(t[0])
echo "loop gain at 1 kHz: $&gain_low dB"
.endc
.end
