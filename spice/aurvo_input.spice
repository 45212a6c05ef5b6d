.subckt aurvo_input vdda vssa pd chop vin vbp vbn ictl

* follower sources, about 1 uA each
* long, because their current mismatch dominates the offset at this current
xmp_s1a out1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_s1b out1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_s2a out2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_s2b out2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* chopper state
xmn_chop_inv chop_b chop vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_chop_inv chop_b chop vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* follower gates, vin to f1 and top to f2 with chop low
* minimum size, because the follower gates draw no current. the on-resistance then adds a pole far
* above the loop's crossover, and each toggle injects the least charge.
xmn_sw_vin1 vin chop_b in1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_sw_vin1 vin chop in1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_sw_top1 top chop in1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_sw_top1 top chop_b in1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_sw_vin2 vin chop in2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_sw_vin2 vin chop_b in2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_sw_top2 top chop_b in2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_sw_top2 top chop in2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* matched followers
xmp_f1 vssa in1 out1 out1 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; area for offset, 1 mV is 1% at 0.1 V
xmp_f2 vssa in2 out2 out2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first stage tail, 1.5 uA
xmn_ta common vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_tb common vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_tc common vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* first stage pair and mirror
* the follower of top drives the diode side in both chop states, so a rising top lowers the pass gate through the inverting second stage.
* the pair's gates stay on their own followers, because swapping them too would make the loop positive in one chop state.
xmn_p1 branch1 out2 common vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_p2 branch2 out1 common vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_m1a branch1 mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long for gain, which divides the systematic offset that chopping leaves
xmp_m1b branch1 mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_m1c branch1 mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_m2a branch2 mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_m2b branch2 mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_m2c branch2 mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror roles, branch1 the diode and branch2 into the second stage with chop low
* transmission gates, because first falls far below the mirror during a large rising step. a pmos
* alone stops near its threshold there and slowed a full-span step to 4 us at ss_cold.
* each branch has one gate to mirror and one to first, so the second stage loads both alike.
xmp_sw_diode1 branch1 chop mirror vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_sw_diode1 branch1 chop_b mirror vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_sw_diode2 branch2 chop_b mirror vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_sw_diode2 branch2 chop mirror vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_sw_out1 branch1 chop_b first vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_sw_out1 branch1 chop first vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_sw_out2 branch2 chop first vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_sw_out2 branch2 chop_b first vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage, 1.5 uA
* the unit ratio of xmp_g* to the mirror matches the sink to the tail, so first sits at the mirror voltage and the systematic offset cancels.
* the sink must not be weaker than the tail, or the miller cap drags the gate up on a falling input.
xmp_g1 gate first vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_g2 gate first vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_g3 gate first vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_g4 gate first vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_g5 gate first vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_g6 gate first vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_sinka gate vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_sinkb gate vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_sinkc gate vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* miller compensation
xr_zero gate zero vssa sky130_fd_pr__res_high_po_0p35 l=90 ; about 2/gm of the second stage, zero in the left half plane
xc_comp zero first sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; about 0.5 pF

* pass device and resistor
xmn_pass_a drain gate top vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; low vdsat for ss_cold at 0.6 V
xmn_pass_b drain gate top vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr_a top r1 vssa sky130_fd_pr__res_high_po_0p35 l=36 ; 148 kOhm in four pieces
xr_b r1 r2 vssa sky130_fd_pr__res_high_po_0p35 l=36
xr_c r2 r3 vssa sky130_fd_pr__res_high_po_0p35 l=36
xr_d r3 vssa vssa sky130_fd_pr__res_high_po_0p35 l=36

* current limit for both mirror sides, 22 units on a bias line of their own
* the reference is four units of the iref diode in series, about iref/4.5, so the limit follows iref and the poly sheet like vin/R.
* a single w=1 copy of the w=2 diode, as in the bias, would move its ratio by 14% over the corners.
* below the limit these sit in triode and the loop still forces vin/R, so the span is not touched.
* with iref missing limit_bias rises to vdda and the units cut the r path, whatever the floating pass gate does.
xmn_limit_ref_a limit_bias vbn limit_stack1 vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_limit_ref_b limit_stack1 vbn limit_stack2 vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_limit_ref_c limit_stack2 vbn limit_stack3 vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_limit_ref_d limit_stack3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_limit_ref limit_bias limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_0 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_1 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_2 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_3 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_4 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_5 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_6 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_7 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_8 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_9 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_10 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_11 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_12 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_13 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_14 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_15 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_16 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_17 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_18 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_19 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_20 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_limit_21 limit limit_bias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down switch of the r path, outside the loop
xmp_pd_feed feed pd limit vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output mirror, 1:1
xmp_da drain drain feed vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; long for linearity, W/L of 2 for the limit's headroom at ss_cold
xmp_db drain drain feed vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp_oa ictl drain feed vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp_ob ictl drain feed vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* power-down, pass device and dac line off
* first goes to vdda as well, since a floating first can turn the second stage on into the gate clamp.
xmn_pd_gate gate pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_pd_ictl ictl pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_pd_first first pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_pd_inv pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_pd_inv pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire
cw_out1 out1 vssa 5f
cw_out2 out2 vssa 5f
cw_common common vssa 3f
cw_mirror mirror vssa 3f
cw_branch1 branch1 vssa 3f
cw_branch2 branch2 vssa 3f
cw_first first vssa 3f
cw_gate gate vssa 5f
cw_zero zero vssa 2f
cw_top top vssa 5f
cw_r1 r1 vssa 2f
cw_r2 r2 vssa 2f
cw_r3 r3 vssa 2f
cw_drain drain vssa 5f
cw_limit limit vssa 5f
cw_limit_bias limit_bias vssa 5f
cw_feed feed vssa 5f
cw_pd_b pd_b vssa 1f
cw_in1 in1 vssa 3f
cw_in2 in2 vssa 3f
cw_chop_b chop_b vssa 5f
.ends
