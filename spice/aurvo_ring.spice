.subckt aurvo_ring vdda vssa pd en vbp vbn tail_a tail_b tail_c tail_r outp outn

* swing loop
xreplica vdda vssa pd vbp vbn tail_r vc aurvo_replica

* stages, one crossed connection
* stage 1 is wired with both pairs swapped, so its preset holds outn low and is the only one
* that disagrees with its input. it switches first at en, and the converter's first edge
* after en is a ring edge rather than the release of its hold.
xstage1 vdda vssa en vbn vc third_n third_p outn outp tail_a aurvo_delay_cell
xstage2 vdda vssa en vbn vc outn outp second_p second_n tail_b aurvo_delay_cell
xstage3 vdda vssa en vbn vc second_p second_n third_p third_n tail_c aurvo_delay_cell

* tail offsets
* Each tail gets 0.45 uA from vdda ahead of its cell, about five times the keep-alive
* tail, so the frequency that the tail does not scale is slightly negative. It offsets the
* compression of the ring and the input stage at the top of the span.
xmp_offset_a tail_a vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3.6 l=4 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmp_offset_b tail_b vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3.6 l=4 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmp_offset_c tail_c vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3.6 l=4 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
.ends
