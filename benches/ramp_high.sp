guardtherm ramp_high: supplies ramp with pd high, then one 64-cycle conversion
.include ../ip/frontend.sp
.include ../ip/tsense.sp
.include channel.inc
.include ramp.inc

* pd follows vccd up and is released 2 us after both supplies are in range
vpd pd_src 0 pwl(0 0 10u {vccd} 12u {vccd} 12.005u 0)
rpd pd_src pd 1k

.control
save v(vccd) v(pd) v(rst) v(done) v(vs) v(vref) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13)
tran 2n 110u
let half = vecmax(v(vccd)) / 2

* mu from vs and vref averaged over the counting, sampling dips included
meas tran t_release when v(rst)=half fall=1
meas tran t_done when v(done)=half rise=1
meas tran vs_avg avg v(vs) from=$&t_release to=$&t_done
meas tran vref_avg avg v(vref) from=$&t_release to=$&t_done
let mu_avg = 3 * vs_avg / vref_avg
let done_us = (t_done - 12.005u) * 1e6

let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  meas tran level find v(c$bit) at=109.9u
  let count = count + weight * (level gt half)
  let weight = 2 * weight
end
let count_error = count - 64 * mu_avg
print done_us count mu_avg count_error
.endc
.end
