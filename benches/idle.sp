guardtherm idle: power-down entered from a finished conversion, clock running
.include ../ip/frontend.sp
.include ../ip/tsense.sp
.include channel.inc
.include steady.inc

* power-down released at 2.1 us and asserted again after done
vpd pd_src 0 pwl(0 {vccd} 2.1u {vccd} 2.105u 0 100.6u 0 100.605u {vccd})
rpd pd_src pd 1k

.control
save v(clkg) v(done) i(vdda) i(vccd) v(vdda) v(vccd)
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
* the logic is cosimulated, so pd_na waits for its gate netlist on the cell models
meas tran idda avg i(vdda) from=120.6u to=130.6u
meas tran iccd avg i(vccd) from=120.6u to=130.6u
let analog_pd_na = -(idda + iccd) * 1e9
let pd_vdda_na = -idda * 1e9
let pd_vccd_na = -iccd * 1e9
print analog_pd_na pd_vdda_na pd_vccd_na
.endc
.end
