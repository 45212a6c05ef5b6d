AURVO input stage, ictl settling after chop toggles

xbias vdda vssa pd iref vbp aurvo_bias
xinput vdda vssa pd chop vin vbp iref ictl aurvo_input
vmeter ictl ictl_dac 0
xdac vssa ictl_dac vdda vssa vssa vssa vssa tail_a tail_b tail_c tail_r aurvo_dac

* supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vdd}
vbandgap bandgap 0 1.2
xrbandgap bandgap bandgap_return 0 sky130_fd_pr__res_high_po_0p35 l=602
vbandgap_return bandgap_return 0 0
firef 0 iref vbandgap_return 1
vpd pd 0 0

* input through the rssi source impedance, 0.1 V then 0.6 V
vsource source 0 pwl(0 0.1 6.5u 0.1 7u 0.6)
rsource source vin 10k

* ring tails held at their running level, trim at mid-scale
vtail_a tail_a 0 0.5
vtail_b tail_b 0 0.5
vtail_c tail_c 0 0.5
vtail_r tail_r 0 0.5

* chop from two kit inverters on vddd, toggled at 1.5, 4, 9.5 and 12 us
vchop_drive chop_drive 0 pwl(0 0 1.5u 0 1.5002u {vdd} 4u {vdd} 4.0002u 0 9.5u 0 9.5002u {vdd} 12u {vdd} 12.0002u 0)
xmn_drive1 chop_mid chop_drive 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_drive1 chop_mid chop_drive vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmn_drive2 chop chop_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmp_drive2 chop chop_mid vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_chop chop 0 10f

* gear, because trapezoidal integration rings on the current into the dac line's capacitance
.option method=gear
.tran 5n 14.5u
.control
set num_threads=1
save i(vmeter) v(chop)
run
let ictl = i(vmeter)
set wr_singlescale
wrdata chop_settle.txt ictl v(chop)
.endc
.end
