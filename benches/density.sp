guardtherm density: bit density from end-of-phase samples with the sampler clocked
.include ../ip/frontend.sp
.include ../ip/tsense.sp
.include ../ip/clkgen.sp
.include ../ip/comparator.sp
.include seed.inc
.include clocked.inc

* power-down low throughout, integrator released at 4 us
vpd pd_src 0 0
rpd pd_src pd 1k
vrst rst_src 0 pwl(0 {vdd} 4.005u {vdd} 4.01u 0)

.control
save v(vs) v(vref) v(vdda) v(b) v(xdut.p1d) v(xdut.p2d) v(xdut.fb2)
tran 2n 20.2u
let half = v(vdda)[0] / 2

* operating point before the first clock edge
let vs_dc = v(vs)[0]
let vref_dc = v(vref)[0]
let mu_dc = 3 * vs_dc / vref_dc

* end-of-phase samples from 6 us
* each is read 5 ns before the bottom-plate edge, ahead of the top-plate switch that freezes the charge
let vs_p1 = 0
let vs_p2 = 0
let vref_p1 = 0
let vref_p2 = 0
foreach n 1 2 3 4
  meas tran edge when v(xdut.p1d)=half fall=$n td=6u
  let before = edge - 5n
  meas tran sample find v(vs) at=$&before
  let vs_p1 = vs_p1 + sample / 4
  meas tran sample find v(vref) at=$&before
  let vref_p1 = vref_p1 + sample / 4
  meas tran edge when v(xdut.p2d)=half fall=$n td=6u
  let before = edge - 5n
  meas tran sample find v(vs) at=$&before
  let vs_p2 = vs_p2 + sample / 4
  meas tran edge when v(xdut.fb2)=half fall=$n td=6u
  let before = edge - 5n
  meas tran sample find v(vref) at=$&before
  let vref_p2 = vref_p2 + sample / 4
end

* the P input array takes vs at the end of phase 1 and the N array at the end of phase 2
* the 5C arrays take vref at the end of phase 2 and the 4C arrays at the end of phase 1
let vs_eff = (vs_p1 + vs_p2) / 2
let vref_eff = 5 * vref_p2 - 4 * vref_p1
let mu = 3 * vs_eff / vref_eff
let mu_error_pct = (mu / mu_dc - 1) * 100
let vs_error_pct = (vs_eff / vs_dc - 1) * 100
let vref_error_pct = (vref_eff / vref_dc - 1) * 100
let vref_b_pct = (vref_p2 / vref_p1 - 1) * 100
* vs against the decision that set the feedback: each end-of-phase sample from 6 us is sorted by b
* during the phase 2 that ends there or, for a phase 1, the phase 2 just before it
let vs_sum = vector(4)
let vs_count = vector(4)
let vs_sum = 0 * vs_sum
let vs_count = 0 * vs_count
let n = 1
while n le 27
  meas tran edge when v(xdut.p2d)=half fall=$&n td=6u
  let before = edge - 5n
  meas tran sample find v(vs) at=$&before
  meas tran decision find v(b) at=$&before
  let slot = decision gt half
  let vs_sum[slot] = vs_sum[slot] + sample
  let vs_count[slot] = vs_count[slot] + 1
  meas tran edge when v(xdut.p1d)=half fall=$&n td=6.25u
  let before = edge - 5n
  let earlier = edge - 250n
  meas tran sample find v(vs) at=$&before
  meas tran decision find v(b) at=$&earlier
  let slot = 2 + (decision gt half)
  let vs_sum[slot] = vs_sum[slot] + sample
  let vs_count[slot] = vs_count[slot] + 1
  let n = n + 1
end
let vs_b_pct = 50 * (vs_sum[1] * vs_count[0] / (vs_sum[0] * vs_count[1]) + vs_sum[3] * vs_count[2] / (vs_sum[2] * vs_count[3]) - 2)
print mu mu_dc mu_error_pct vs_error_pct vref_error_pct vref_b_pct vs_b_pct
.endc
.end
