.subckt aurvo_d2c vdda vssa pd en vbn inp inn fout

* tail
xmn_tail tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 uA, for matching at 110 MHz
xmn_sw common run tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, diode loads
* The loads are lvt so that the pair keeps its drain above its gate less a threshold when the
* ring sits at vdda (ff_hot).
xmn_inp left inp common vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_inn right inn common vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_left left left vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_right right right vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output mirrors, 2 to 1
* amp rises through one mirror and falls through two. xmn_down is drawn 7.5% wider than 2 to 1,
* which with the drain-induced gain in xmp_turn makes up for the extra mirror's delay and
* centres the duty spread over mismatch at ff_hot, at the cost of a few mV of input offset.
xmp_up amp left vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_turn turn right vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_turn turn turn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_down amp turn vssa vssa sky130_fd_pr__nfet_01v8 w=1.075 l=0.5 nf=1 ad=0.312 as=0.312 pd=2.73 ps=2.73

* hold, en low or pd high keeps amp high and fout low
* pd asserts it too, because with vbn at vssa nothing else holds amp, and en high would leave
* the first inverter at mid-rail.
xmp_hold amp run vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverters
* The first is minimum size to limit its crowbar current, because amp slews at only a few uA.
xmp_inv1 buffer amp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_inv1 buffer amp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_inv2 drive buffer vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_inv2 drive buffer vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_inv3 fout drive vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmn_inv3 fout drive vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86

* enable gate, run is en and not pd
* Kept after the signal path, because the kit draws mismatch in netlist order and the path's
* samples would otherwise move.
xmp_en_inv en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; local, so the block needs no en_b or run pin
xmn_en_inv en_b en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, it drives one gate pair
xmp_run_en stack en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; en high lets run rise
xmp_run_pd run pd stack vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; pd high breaks the pull-up whatever en does, minimum because it leaks with pd and en high
xmn_run_en run en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; en low takes run low
xmn_run_pd run pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; pd high takes run low, which opens the tail and asserts the hold

* tail dump
* While en is low the tail runs into vdda, so the tail device stays saturated through en. A
* switched tail moves its channel charge into vbn, which also sets the ring's swing reference.
xmn_dump tail en_b vdda vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the tail switch

* estimated wire
cw_en_b en_b vssa 1f
cw_stack stack vssa 1f
cw_run run vssa 1f
cw_tail tail vssa 1f
cw_common common vssa 1f
cw_left left vssa 1f
cw_right right vssa 1f
cw_turn turn vssa 1f
cw_amp amp vssa 1f
cw_buffer buffer vssa 1f
cw_drive drive vssa 1f
.ends
