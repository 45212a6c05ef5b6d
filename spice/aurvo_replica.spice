.subckt aurvo_replica vdda vssa pd vbp vbn tail_r vc

* low side of a delay cell
* every device of the side that carries the whole tail, with its gates where a switched cell holds them
xmn_in low vdda tail_r vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_ep low vdda tail_r vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ep low vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_l low vc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_l low vdda vssa sky130_fd_pr__res_high_po_0p35 l=210
xmp_d low gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_s gate vc low vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_offset tail_r vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3.6 l=4 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmn_keep1 tail_r vbn keep_1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_keep2 keep_1 vbn keep_2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_keep3 keep_2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* swing reference, vdda - vsw
* 1 uA from iref through eleven 18.5 kOhm pieces gives vsw = 0.2 V; both follow the poly sheet
xmn_ref vref vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_sw1 vdda sw_1 vssa sky130_fd_pr__res_high_po_0p35 l=17.5
xr_sw2 sw_1 sw_2 vssa sky130_fd_pr__res_high_po_0p35 l=17.5
xr_sw3 sw_2 sw_3 vssa sky130_fd_pr__res_high_po_0p35 l=17.5
xr_sw4 sw_3 sw_4 vssa sky130_fd_pr__res_high_po_0p35 l=17.5
xr_sw5 sw_4 sw_5 vssa sky130_fd_pr__res_high_po_0p35 l=17.5
xr_sw6 sw_5 sw_6 vssa sky130_fd_pr__res_high_po_0p35 l=17.5
xr_sw7 sw_6 sw_7 vssa sky130_fd_pr__res_high_po_0p35 l=17.5
xr_sw8 sw_7 sw_8 vssa sky130_fd_pr__res_high_po_0p35 l=17.5
xr_sw9 sw_8 sw_9 vssa sky130_fd_pr__res_high_po_0p35 l=17.5
xr_sw10 sw_9 sw_10 vssa sky130_fd_pr__res_high_po_0p35 l=17.5
xr_sw11 sw_10 vref vssa sky130_fd_pr__res_high_po_0p35 l=17.5

* swing amplifier, 1 uA tail
xmn_tail amp_common vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirrors sized for under 3 mV of offset at one sigma. The pair is half as wide, because its
* gate capacitance on the low node sets the loop's second pole.
xmn_plus up low amp_common vssa sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn_minus down vref amp_common vssa sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp_up up up vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_down down down vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_source vc up vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_turn turn down vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_turn turn turn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* short, so vc reaches 0.1 V at ss_cold
xmn_sink vc turn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down, vc to vdda so that every load is off
xmp_pd_vc vc pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_pd_inv pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_pd_inv pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* loop pole and ring kicks
xc_vc vc vssa sky130_fd_pr__cap_mim_m3_1 w=13 l=13
.ends
