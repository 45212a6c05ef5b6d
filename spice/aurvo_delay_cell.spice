.subckt aurvo_delay_cell vdda vssa en vbn vc inp inn outp outn tail

* input pair
* wide, so the pair stays near weak inversion at the highest tail
xmn_inp outn inp tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_inn outp inn tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* symmetric loads
* The replica sets vc so that the whole tail drops vsw across one side. The poly resistor
* carries most of the lowest tail and keeps the load linear where the pmos alone would
* leave triode, so the swing holds over the span. Below vsw/R the resistor alone drops less
* than vsw and the loop loses its hold, so it is long enough to keep the lowest trimmed tail
* (0.1 V at ff_hot) above that floor.
xmp_lp outp vc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; vc stays near 0.26 V at 10.6 uA, ss 1.62 V 85 C
xmp_ln outn vc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_lp outp vdda vssa sky130_fd_pr__res_high_po_0p35 l=210 ; about 210 kOhm
xr_ln outn vdda vssa sky130_fd_pr__res_high_po_0p35 l=210

* self-excited devices
* At this swing they act mostly as capacitance on the outputs. l=1 instead of l=4 raised
* the drawn ring's frequency at 4 uA tails by about 8.5%.
xmp_dp outp gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_sp gate_p vc outp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_dn outn gate_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_sn gate_n vc outn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* swing enhancement, each side driven from the other output
* The nmos shares the tail, so its positive feedback scales with the tail current and
* completes every transition. The input pair must stay twice as wide as it, or a stage
* can hold its state against its input. The pmos sees only vsw and hardly conducts, so
* it is as short as the self-excited device to keep its gate capacitance small.
xmp_ep outp outn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_ep outp outn tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_en outn outp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_en outn outp tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail and preset
* While en is low the preset pair takes most of the tail from the pair's own source node,
* so that node sits at its running level and the stage is held at a small differential. The
* tail is never switched, and nothing on it has to settle at en.
xmn_preset outp en_b tail vssa sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn_balance outn en_b tail vssa sky130_fd_pr__nfet_01v8 w=4.8 l=0.25 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; the 5:2 split centres the first period over mismatch
xmp_enb en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_enb en_b en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* The keep-alive tail is a stack of three l=6 devices because the l=20 bin
* fails BSIM parameter checks at -40 C.
xmn_keep1 tail vbn keep_1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_keep2 keep_1 vbn keep_2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_keep3 keep_2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
