.subckt aurvo_ring vdda vssa en vbn vc tail_a tail_b tail_c outp outn

* stages, one crossed connection
* stage 1 is wired with both pairs swapped, so its preset holds outn low and is the only one
* that disagrees with its input. it switches first at en, and the converter's first edge
* after en is a ring edge rather than the release of its hold.
xstage1 vdda vssa en vbn vc third_n third_p outn outp tail_a aurvo_delay_cell
xstage2 vdda vssa en vbn vc outn outp second_p second_n tail_b aurvo_delay_cell
xstage3 vdda vssa en vbn vc second_p second_n third_p third_n tail_c aurvo_delay_cell

* estimated wire
cw_second_p second_p vssa 3f
cw_second_n second_n vssa 3f
cw_third_p third_p vssa 3f
cw_third_n third_n vssa 3f
cw_outp outp vssa 5f
cw_outn outn vssa 5f
.ends
