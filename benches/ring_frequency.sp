AURVO ring oscillation frequency with every tail at 4 uA

xring vdda vssa pd en vbp vbn tail_a tail_b tail_c tail_r outp outn aurvo_ring

* supplies, enable edge at 200 ns
vdda vdda 0 {vdd}
vssa vssa 0 0
ven en 0 pwl(0 0 200n 0 201n {vdd})
vpd pd 0 0

* tails and bias diodes
itail_a tail_a 0 4u
itail_b tail_b 0 4u
itail_c tail_c 0 4u
itail_r tail_r 0 4u
ibias vdda vbn 2u
xdiode vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 1u
xdiode_p vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.tran 0.2n 3u
.control
set num_threads=1
save v(outp) v(outn)
run
let differential = v(outp) - v(outn)
meas tran start when differential=0 rise=1 td=2.4u
meas tran stop when differential=0 rise=11 td=2.4u
let f_mhz = 10 / (stop - start) / 1e6
echo "f_mhz = $&f_mhz"
.endc
.end
