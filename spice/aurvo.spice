.subckt aurvo vdda vssa vin iref en trim4 trim3 trim2 trim1 trim0 fout
xbias vdda vssa iref vbp vbn vc aurvo_bias
xinput vdda vssa vin vbp vbn ictl aurvo_input
xdac vssa ictl trim4 trim3 trim2 trim1 trim0 tail_a tail_b tail_c aurvo_dac
xring vdda vssa en vbn vc tail_a tail_b tail_c outp outn aurvo_ring
xd2c vdda vssa en vbn outp outn fout aurvo_d2c
.ends
