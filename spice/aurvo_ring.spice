.subckt aurvo_ring vdda vssa en vbn vc tail_a tail_b tail_c outp outn

* enable inverter
xmp_enb en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_enb en_b en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stages, one crossed connection
xstage1 vdda vssa en vbn vc outn outp first_p first_n tail_a aurvo_delay_cell
xstage2 vdda vssa en vbn vc first_p first_n second_p second_n tail_b aurvo_delay_cell
xstage3 vdda vssa en vbn vc second_p second_n outp outn tail_c aurvo_delay_cell

* preset
xmn_preset first_p en_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; must beat the loads with the tail off

* estimated wire
cw_en_b en_b vssa 1f
cw_first_p first_p vssa 3f
cw_first_n first_n vssa 3f
cw_second_p second_p vssa 3f
cw_second_n second_n vssa 3f
cw_outp outp vssa 5f
cw_outn outn vssa 5f
.ends
