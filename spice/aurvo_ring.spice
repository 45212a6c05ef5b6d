.subckt aurvo_ring vdda vssa en vbn vc tail_a tail_b tail_c outp outn

* stages, one crossed connection
xstage1 vdda vssa en vbn vc outn outp first_p first_n tail_a aurvo_delay_cell
xstage2 vdda vssa en vbn vc first_p first_n second_p second_n tail_b aurvo_delay_cell
xstage3 vdda vssa en vbn vc second_p second_n outp outn tail_c aurvo_delay_cell

* estimated wire
cw_first_p first_p vssa 3f
cw_first_n first_n vssa 3f
cw_second_p second_p vssa 3f
cw_second_n second_n vssa 3f
cw_outp outp vssa 5f
cw_outn outn vssa 5f
.ends
