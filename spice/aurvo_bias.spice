.subckt aurvo_bias vdda vssa pd vbn vbp

* reference diode, iref flows into vbn
xmn_ref vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos bias, 1 uA
xmn_bp vbp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_bp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down clamps
* vbn is the iref pin, so with pd high iref flows to vssa through the clamp and stops every
* nmos bias; vbp goes to vdda and stops every pmos source.
xmn_pd_vbn vbn pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_pd_vbp vbp pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_pd_inv pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_pd_inv pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire
cw_vbn vbn vssa 5f
cw_vbp vbp vssa 5f
cw_pd_b pd_b vssa 1f
.ends
