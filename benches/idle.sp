guardtherm idle: power-down entered from a finished conversion, clock running
.include ../ip/frontend.sp
.include ../ip/tsense.sp
.include channel.inc
.include steady.inc

* power-down released at 2.1 us and asserted again after done
vpd pd_src 0 pwl(0 {vccd} 2.1u {vccd} 2.105u 0 100.6u 0 100.605u {vccd})
rpd pd_src pd 1k

.control
save v(clkg) v(done) v(pd) v(b) v(osr3) v(osr2) v(osr1) v(osr0) i(vdda) i(vccd) v(vdda) v(vccd)
tran 2n 130.6u
let half = v(vccd)[0] / 2

* the conversion finished before power-down
meas tran t_done when v(done)=half rise=1
meas tran t_cleared when v(done)=half fall=1

* gated clock held static
meas tran clkg_max max v(clkg) from=120.6u to=130.6u
meas tran clkg_min min v(clkg) from=120.6u to=130.6u
let clkg_swing_mv = (clkg_max - clkg_min) * 1000
print clkg_swing_mv

* every supply from 20 us after power-down
* the logic is cosimulated and draws nothing here, so the post script adds its gate netlist's current
let pd_from = 120.6e-6
let pd_to = 130.6e-6
meas tran idda avg i(vdda) from=$&pd_from to=$&pd_to
meas tran iccd avg i(vccd) from=$&pd_from to=$&pd_to
let analog_pd_na = -(idda + iccd) * 1e9
let pd_vdda_na = -idda * 1e9
let pd_vccd_na = -iccd * 1e9
print analog_pd_na pd_vdda_na pd_vccd_na

* what the logic sees, for the post script's simulation of its gate netlist
meas tran t_pd when v(pd)=half rise=1
set wr_singlescale
set wr_vecnames
wrdata logic_waves.txt v(clkg) v(pd) v(b) v(osr3) v(osr2) v(osr1) v(osr0) v(vccd)
print t_pd pd_from pd_to analog_pd_na > logic_window.txt
.endc
.end
