.subckt aurvo_bias vdda vssa iref vbp vbn vc

* reference diode
xmn_ref iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the pin and the bias line are two ports, so a short poly strip joins them; it carries no dc current
xr_ref iref vbn vssa sky130_fd_pr__res_high_po_0p35 l=3.5

* pmos bias, 1 uA
xmn_bp vbp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_bp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* load bias
* four units of the load stack, so vc settles within 0.4 us of en
xmn_c1 vc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_c1a vc vc vc_1a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_c1b vc_1a vc vc_1b vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_c1c vc_1b vc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_c2 vc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_c2a vc vc vc_2a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_c2b vc_2a vc vc_2b vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_c2c vc_2b vc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_c3 vc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_c3a vc vc vc_3a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_c3b vc_3a vc vc_3b vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_c3c vc_3b vc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_c4 vc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_c4a vc vc vc_4a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_c4b vc_4a vc vc_4b vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_c4c vc_4b vc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire
cw_iref iref vssa 5f
cw_vc_1a vc_1a vssa 0.5f
cw_vc_1b vc_1b vssa 0.5f
cw_vc_2a vc_2a vssa 0.5f
cw_vc_2b vc_2b vssa 0.5f
cw_vc_3a vc_3a vssa 0.5f
cw_vc_3b vc_3b vssa 0.5f
cw_vc_4a vc_4a vssa 0.5f
cw_vc_4b vc_4b vssa 0.5f
.ends
