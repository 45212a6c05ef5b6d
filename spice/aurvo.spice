.subckt aurvo vdda vssa vin iref pd en chop trim4 trim3 trim2 trim1 trim0 fout

* iref is the nmos bias line itself
xbias vdda vssa pd iref vbp aurvo_bias
xinput vdda vssa pd chop vin vbp iref ictl aurvo_input
xdac vssa ictl trim4 trim3 trim2 trim1 trim0 tail_a tail_b tail_c tail_r aurvo_dac
xring vdda vssa pd en vbp iref tail_a tail_b tail_c tail_r outp outn aurvo_ring
xd2c vdda vssa pd en iref outp outn fout aurvo_d2c
.ends
