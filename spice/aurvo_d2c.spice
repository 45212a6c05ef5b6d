.subckt aurvo_d2c vdda vssa en vbn inp inn fout

* tail
xmn_tail tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3 uA, fast enough for the small ring swing
xmn_sw common en tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, mirror load
* the mirror is lvt so the pair stays out of triode when the ring sits near vdda (ff_hot)
xmn_inp mirror inp common vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_inn amp inn common vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_mirror mirror mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_amp amp mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_hold amp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage
xmp_gain level amp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stronger than the mirror to centre the duty cycle
xmn_load level vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverters
xmp_inv1 drive level vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; long to limit crowbar on slow edges
xmn_inv1 drive level vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_inv2 fout drive vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmn_inv2 fout drive vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=2.56 ps=2.56

* estimated wire
cw_tail tail vssa 1f
cw_common common vssa 1f
cw_mirror mirror vssa 1f
cw_amp amp vssa 1f
cw_level level vssa 1f
cw_drive drive vssa 1f
.ends
