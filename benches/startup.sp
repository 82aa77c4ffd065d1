guardtherm startup: front end from power-down release with the sampler clocked
.include ../ip/frontend.sp
.include ../ip/tsense.sp
.include clocked.inc

* power-down released at 1.1 us, integrator held in reset as in the settle
vpd pd_src 0 pwl(0 {vdd} 1.1u {vdd} 1.105u 0)
rpd pd_src pd 1k
vrst rst_src 0 {vdd}

.control
save v(vs) v(vdda) v(xdut.p1d)
tran 2n 64.1u
let half = v(vdda)[0] / 2

* final value from the last four end-of-phase samples, each 5 ns before the bottom-plate edge
let final = 0
foreach n 1 2 3 4
  meas tran edge when v(xdut.p1d)=half fall=$n td=62u
  let before = edge - 5n
  meas tran sample find v(vs) at=$&before
  let final = final + sample / 4
end

* last end-of-phase sample outside 25 uV of final
let last_out = 1.105e-6
let n = 1
while n le 122
  meas tran edge when v(xdut.p1d)=half fall=$&n td=1.1u
  let before = edge - 5n
  meas tran sample find v(vs) at=$&before
  if abs(sample - final) gt 25e-6
    let last_out = edge
  end
  let n = n + 1
end
let settle_us = (last_out - 1.105e-6) * 1e6
let dvgs_mv = final * 1000

* overshoot of vs over its final value
meas tran vs_peak max v(vs) from=1.105u to=64u
let peak_ratio = vs_peak / final
print settle_us dvgs_mv peak_ratio
.endc
.end
