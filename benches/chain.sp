guardtherm chain: 64-cycle conversion from power-down release
.include ../ip/frontend.sp
.include ../ip/tsense.sp
.include seed.inc
.include channel.inc
.include steady.inc

* power-down low for the operating point, asserted at 0.1 us and released at 2.1 us
vpd pd_src 0 pwl(0 0 0.1u 0 0.105u {vccd} 2.1u {vccd} 2.105u 0)
rpd pd_src pd 1k

.control
save v(clkg) v(pd) v(b) v(osr3) v(osr2) v(osr1) v(osr0) v(rst) v(chop) v(done) v(vs) v(vref) v(vcm) v(outp) v(outn) v(vdda) v(vccd) i(vdda) i(vccd) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13)
tran 2n 100.4u
let half = v(vccd)[0] / 2

* mu from the operating point before power-down
let mu_dc = 3 * v(vs)[0] / v(vref)[0]

* conversion window
meas tran t_release when v(rst)=half fall=1
meas tran t_done when v(done)=half rise=1
meas tran t_first when v(clkg)=half rise=1 td=$&t_release
meas tran t_chop when v(chop)=half rise=1
let chop_cycle = (t_chop - t_release) / 500e-9
print chop_cycle
meas tran outp_first find v(outp) at=$&t_first
meas tran outn_first find v(outn) at=$&t_first
meas tran vcm_first find v(vcm) at=$&t_first
let vocm_mv = ((outp_first + outn_first) / 2 - vcm_first) * 1000
print vocm_mv

* analog supply power from pd release to done, and over the settle and the counting apart
* the logic is cosimulated and draws nothing here, so the post script adds its gate netlist's power
meas tran t_pd when v(pd)=half fall=1
meas tran idda avg i(vdda) from=$&t_pd to=$&t_done
meas tran iccd avg i(vccd) from=$&t_pd to=$&t_done
meas tran idda_settle avg i(vdda) from=$&t_pd to=$&t_release
meas tran iccd_settle avg i(vccd) from=$&t_pd to=$&t_release
meas tran idda_count avg i(vdda) from=$&t_release to=$&t_done
meas tran iccd_count avg i(vccd) from=$&t_release to=$&t_done
let analog_uw = -(idda * v(vdda)[0] + iccd * v(vccd)[0]) * 1e6
let settle_uw = -(idda_settle * v(vdda)[0] + iccd_settle * v(vccd)[0]) * 1e6
let count_uw = -(idda_count * v(vdda)[0] + iccd_count * v(vccd)[0]) * 1e6
let settle_vdda_ua = -idda_settle * 1e6
let count_vdda_ua = -idda_count * 1e6
print analog_uw settle_uw count_uw settle_vdda_ua count_vdda_ua

* count from the result register
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  meas tran level find v(c$bit) at=100.3u
  let count = count + weight * (level gt half)
  let weight = 2 * weight
end
let count_error = count - 64 * mu_dc
print count mu_dc count_error

* what the logic sees, for the post script's simulation of its gate netlist
set wr_singlescale
set wr_vecnames
wrdata logic_waves.txt v(clkg) v(pd) v(b) v(osr3) v(osr2) v(osr1) v(osr0) v(vccd)
print t_pd t_done analog_uw > logic_window.txt
.endc
.end
