.subckt aurvo_bias vdda vssa iref vbp vbn vc

* reference diode
xmn_ref iref vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_ref iref vbn vssa sky130_fd_pr__res_high_po_0p35 l=3.5 ; joins drain to gate, carries no current

* pmos bias, 1 uA
xmn_bp vbp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_bp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* load bias
xmn_c vc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.42 uA
xmp_c1 vc vc vc_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak stacked diode pulls vc low for the self-excited devices
xmp_c2 vc_1 vc vc_2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_c3 vc_2 vc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire
cw_iref iref vssa 5f
cw_vc_1 vc_1 vssa 0.5f
cw_vc_2 vc_2 vssa 0.5f
.ends
