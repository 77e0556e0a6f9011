level shifter delays and static currents
.param vdd=2.8
.param vddl=1.8

* SUPPLIES
* Each block has its own source, so each static current is read alone.
vbat vbat 0 {vdd}
vup vddl_up 0 {vddl}
vdown vddl_down 0 {vddl}
vcell vddl_cell 0 {vddl}

* STIMULUS
vin a 0 pwl(0 0 20u 0 20.001u {vddl} 60u {vddl} 60.001u 0)
xbuf a 0 0 vddl_cell vddl_cell in sky130_fd_sc_hd__buf_1

* UP SHIFTER
xup vddl_up vbat 0 in out out_b ls_up
cout out 0 0.1p
coutb out_b 0 0.1p

* DOWN SHIFTER
xdown vddl_down 0 out cmp ls_down
xinv cmp 0 0 vddl_cell vddl_cell cmp_b sky130_fd_sc_hd__inv_1

.control
save v(in) v(out) v(out_b) v(cmp) v(vbat) v(vddl_down) i(vbat) i(vup) i(vdown)
tran 2n 100u 0 20n
let half = v(vbat)[0]/2
let halfl = v(vddl_down)[0]/2
let t_in_rise = 1
let t_in_fall = 1
let t_out_rise = 0
let t_out_fall = 0
let t_outb_fall = 0
let t_outb_rise = 0
let t_cmp_fall = 0
let t_cmp_rise = 0
let t_dn_in_rise = 1
let t_dn_in_fall = 1
meas tran t_in_rise when v(in)=$&halfl rise=1
meas tran t_in_fall when v(in)=$&halfl fall=1
meas tran t_out_rise when v(out)=$&half rise=1
meas tran t_out_fall when v(out)=$&half fall=1
meas tran t_outb_fall when v(out_b)=$&half fall=1
meas tran t_outb_rise when v(out_b)=$&half rise=1
* ls_down is timed from its input crossing VDDL/2, near its own threshold.
meas tran t_dn_in_rise when v(out)=$&halfl rise=1
meas tran t_dn_in_fall when v(out)=$&halfl fall=1
meas tran t_cmp_fall when v(cmp)=$&halfl fall=1
meas tran t_cmp_rise when v(cmp)=$&halfl rise=1
meas tran i_bat_low avg i(vbat) from=10u to=19u
meas tran i_bat_high avg i(vbat) from=50u to=59u
meas tran i_vddl_low avg i(vup) from=10u to=19u
meas tran i_vddl_high avg i(vup) from=50u to=59u
meas tran i_down_low avg i(vdown) from=10u to=19u
meas tran i_down_high avg i(vdown) from=50u to=59u
meas tran out_low find v(out) at=19u
meas tran out_high find v(out) at=59u
meas tran outb_high find v(out_b) at=19u
meas tran outb_low find v(out_b) at=59u
meas tran cmp_high find v(cmp) at=19u
meas tran cmp_low find v(cmp) at=59u

* DELAYS AND CURRENTS
let up_rise_ns = (t_out_rise - t_in_rise)*1e9
let up_fall_ns = (t_out_fall - t_in_fall)*1e9
let up_b_fall_ns = (t_outb_fall - t_in_rise)*1e9
let up_b_rise_ns = (t_outb_rise - t_in_fall)*1e9
let down_fall_ns = (t_cmp_fall - t_dn_in_rise)*1e9
let down_rise_ns = (t_cmp_rise - t_dn_in_fall)*1e9
let up_vbat_low_pa = -i_bat_low*1e12
let up_vbat_high_pa = -i_bat_high*1e12
let up_vddl_low_pa = -i_vddl_low*1e12
let up_vddl_high_pa = -i_vddl_high*1e12
let down_vddl_low_pa = -i_down_low*1e12
let down_vddl_high_pa = -i_down_high*1e12

* WORST CASES
compose up_delays values $&up_rise_ns $&up_fall_ns $&up_b_fall_ns $&up_b_rise_ns
compose down_delays values $&down_fall_ns $&down_rise_ns
let out_high_loss = v(vbat)[0] - out_high
let outb_high_loss = v(vbat)[0] - outb_high
let cmp_high_loss = v(vddl_down)[0] - cmp_high
compose up_losses values $&out_low $&outb_low $&out_high_loss $&outb_high_loss
compose down_losses values $&cmp_low $&cmp_high_loss
compose up_vbat values $&up_vbat_low_pa $&up_vbat_high_pa
let up_delay_ns = vecmax(up_delays)
let down_delay_ns = vecmax(down_delays)
let up_swing_loss_mv = vecmax(abs(up_losses))*1e3
let down_swing_loss_mv = vecmax(abs(down_losses))*1e3
let up_vbat_pa = vecmax(up_vbat)
echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "up_b_fall_ns = $&up_b_fall_ns"
echo "up_b_rise_ns = $&up_b_rise_ns"
echo "up_vbat_low_pa = $&up_vbat_low_pa"
echo "up_vbat_high_pa = $&up_vbat_high_pa"
echo "up_vddl_low_pa = $&up_vddl_low_pa"
echo "up_vddl_high_pa = $&up_vddl_high_pa"
echo "down_fall_ns = $&down_fall_ns"
echo "down_rise_ns = $&down_rise_ns"
echo "down_vddl_low_pa = $&down_vddl_low_pa"
echo "down_vddl_high_pa = $&down_vddl_high_pa"
echo "up_delay_ns = $&up_delay_ns"
echo "down_delay_ns = $&down_delay_ns"
echo "up_swing_loss_mv = $&up_swing_loss_mv"
echo "down_swing_loss_mv = $&down_swing_loss_mv"
echo "up_vbat_pa = $&up_vbat_pa"
.endc
.end
