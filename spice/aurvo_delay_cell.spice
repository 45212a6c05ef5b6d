.subckt aurvo_delay_cell vdda vssa en vbn vc inp inn outp outn tail

* input pair
xmn_inp outn inp common vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_inn outp inn common vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* symmetric loads
xmp_cp1 outp vc load_p1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; stack copies the vc diode
xmp_cp2 load_p1 vc load_p2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_cp3 load_p2 vc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_dp outp gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; sized for flat swing against tail current
xmp_sp gate_p vc outp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_cn1 outn vc load_n1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; stack copies the vc diode
xmp_cn2 load_n1 vc load_n2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_cn3 load_n2 vc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_dn outn gate_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; sized for flat swing against tail current
xmp_sn gate_n vc outn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The regular pfet needs about 0.9 V of gate drive at these currents, so the loads and
* the swing pair use lvt devices to keep the low level near 1.2 V and leave tail headroom.

* swing enhancement, pmos three times the nmos w/l
xmp_ep outp inn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_ep outp inn common vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_en outn inp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_en outn inp common vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tails and preset
* With en low the DAC current is split about 3:1 between outp and outn rather than
* stopped. The legs stay saturated, so ictl sees no kick at en, and both outputs sit
* near their running levels, so the ring starts from a frozen state of its oscillation.
xmn_sw common en tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_preset outp en_b tail vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; with the device below, sets the first period at tt within 2%
xmn_balance outn en_b tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_enb en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_enb en_b en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* The keep-alive tail is a stack of three l=6 devices because the l=20 bin
* fails BSIM parameter checks at -40 C. It carries about 0.09 uA.
xmn_keep1 common vbn keep_1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_keep2 keep_1 vbn keep_2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_keep3 keep_2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* timing capacitors, set 32 MHz at 4 uA
xc_p outp vssa sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xc_n outn vssa sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8

* estimated wire
cw_common common vssa 2f
cw_en_b en_b vssa 1f
cw_gate_p gate_p vssa 1f
cw_gate_n gate_n vssa 1f
cw_keep_1 keep_1 vssa 0.5f
cw_keep_2 keep_2 vssa 0.5f
cw_load_p1 load_p1 vssa 0.5f
cw_load_p2 load_p2 vssa 0.5f
cw_load_n1 load_n1 vssa 0.5f
cw_load_n2 load_n2 vssa 0.5f
.ends
