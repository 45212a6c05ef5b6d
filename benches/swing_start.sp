AURVO swing loop, start-up from either rail of vc

* copy whose vc starts at ground
xbias_g vdda vssa pd iref_g vbp_g aurvo_bias
xinput_g vdda vssa pd vssa vin_g vbp_g iref_g ictl_g aurvo_input
xdac_g vssa ictl_g vdda vssa vssa vssa vssa tail_a_g tail_b_g tail_c_g tail_r_g aurvo_dac
xring_g vdda vssa pd en vbp_g iref_g tail_a_g tail_b_g tail_c_g tail_r_g outp_g outn_g aurvo_ring
xd2c_g vdda vssa pd en iref_g outp_g outn_g fout_g aurvo_d2c
xrbandgap_g bandgap bandgap_g 0 sky130_fd_pr__res_high_po_0p35 l=602
vbandgap_g bandgap_g 0 0
firef_g 0 iref_g vbandgap_g 1
rsource_g source vin_g 10k
sforce_g xring_g.vc vssa release 0 forcing

* copy whose vc starts at the supply
xbias_s vdda vssa pd iref_s vbp_s aurvo_bias
xinput_s vdda vssa pd vssa vin_s vbp_s iref_s ictl_s aurvo_input
xdac_s vssa ictl_s vdda vssa vssa vssa vssa tail_a_s tail_b_s tail_c_s tail_r_s aurvo_dac
xring_s vdda vssa pd en vbp_s iref_s tail_a_s tail_b_s tail_c_s tail_r_s outp_s outn_s aurvo_ring
xd2c_s vdda vssa pd en iref_s outp_s outn_s fout_s aurvo_d2c
xrbandgap_s bandgap bandgap_s 0 sky130_fd_pr__res_high_po_0p35 l=602
vbandgap_s bandgap_s 0 0
firef_s 0 iref_s vbandgap_s 1
rsource_s source vin_s 10k
sforce_s xring_s.vc vdda release 0 forcing

* supplies, bandgap reference, input at mid-scale, trim code 16
vdda vdda 0 {vdd}
vssa vssa 0 0
vbandgap bandgap 0 1.2
vsource source 0 0.35
ven en 0 {vdd}
vpd pd 0 0

* each copy's vc is held at its rail until the bench switch opens at 10 ns
vrelease release 0 pwl(0 1 10n 1 10.1n 0)
.model forcing sw vt=0.5 vh=0.1 ron=10 roff=1e13

.tran 1n 3u
.control
set num_threads=1
run
let drop_g = v(vdda) - v(xring_g.xreplica.low)
let drop_s = v(vdda) - v(xring_s.xreplica.low)
let target_g = v(vdda) - v(xring_g.xreplica.vref)
let target_s = v(vdda) - v(xring_s.xreplica.vref)
meas tran drop_ground avg drop_g from=2.5u to=3u
meas tran drop_supply avg drop_s from=2.5u to=3u
meas tran vsw_ground avg target_g from=2.5u to=3u
meas tran vsw_supply avg target_s from=2.5u to=3u
let error_ground = 100 * abs(drop_ground / vsw_ground - 1)
let error_supply = 100 * abs(drop_supply / vsw_supply - 1)
echo "swing_error_from_ground_pct = $&error_ground"
echo "swing_error_from_supply_pct = $&error_supply"
.endc
.end
