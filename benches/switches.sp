sampler switch settling and charge injection, driven by clkgen

* supplies
vvdda vdda 0 {vdd}
vvccd vccd 0 {vdd}

* control inputs, each through 1 kOhm
* clk rises at 100 ns + k * 500 ns, run rises 5 ns after the clkg edge at 2.6 us, rst falls after the one at 3.6 us
vclk clk_source 0 pulse(0 {vdd} 100n 2n 2n 248n 500n)
vpd pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
vrun run_source 0 pwl(0 0 2.605u 0 2.607u {vdd})
vrst rst_source 0 pwl(0 {vdd} 3.605u {vdd} 3.607u 0)
rclk clk_source clk 1k
rpd pd_source pd 1k
rrun run_source run 1k
rrst rst_source rst 1k

* comparator decision stand-in, toggles 40 ns into every phase 1
vb b_source 0 pulse(0 {vdd} 2.64u 2n 2n 498n 1u)
rb b_source b 1k

xclkgen vdda vccd 0 clk pd run rst b clkg p1 p1b p1d p1db p2 p2b p2d p2db fb1 fb1b fb2 fb2b rsti rstib stb clkgen

* front end stand-ins
vvs vs_source 0 54m
rvs vs_source vs 22k
vvref vref_source 0 0.5
rvref vref_source vref 10k

* ota stand-ins, a vcm output and a virtual ground held by 10 pF
* vcm is held at 0.95 V, the channel's level at tt and ss. At ss the top-plate nmos is nearly off there.
vvcm vcm_source 0 0.95
rvcm vcm_source vcm 1k
csump sump vcm_source 10p
csumn sumn vcm_source 10p
routp outp vcm_source 1k
routn outn vcm_source 1k

xsampler vdda 0 vs vref vcm sump sumn outp outn p1 p1b p1d p1db p2 p2b p2d p2db fb1 fb1b fb2 fb2b rsti rstib sampler

* comparator clock and logic clock stand-ins
cstb stb 0 10f
cclock_tree clkg 0 150f

.control
save v(p1) v(p2) v(b) v(sump) v(sumn) v(vcm) v(vs_source) v(vref_source) v(xsampler.top_p) v(xsampler.top_n)
+ v(xsampler.input_p) v(xsampler.input_n) v(xsampler.five_p) v(xsampler.four_p) v(xsampler.five_n) v(xsampler.four_n)

* both figures sit at microvolts, so tolerances are tightened well below the defaults
option reltol=1e-5 vntol=1e-8 abstol=1e-14

* settling with vs and vref at their stand-in values
tran 0.5n 4.7u
meas tran supply find v(p1) at=100n > /dev/null
let half = supply/2
let edge = supply*0.95
let vs_dc = v(vs_source)[0]
let vref_dc = v(vref_source)[0]
let input_error = vector(2)*0
let reference_error = vector(2)*0

* each plate is read 1 ns before the early phase starts to fall, ahead of its feedthrough
* end of phase 1, feedback plates on their fb1 side
meas tran t when v(p1)=$&edge fall=4 > /dev/null
let t = t - 1n
meas tran ip find v(xsampler.input_p) at=$&t > /dev/null
meas tran in find v(xsampler.input_n) at=$&t > /dev/null
meas tran fp find v(xsampler.five_p) at=$&t > /dev/null
meas tran rp find v(xsampler.four_p) at=$&t > /dev/null
meas tran fn find v(xsampler.five_n) at=$&t > /dev/null
meas tran rn find v(xsampler.four_n) at=$&t > /dev/null
* top plates are read as differences, because .meas results of a 0.95 V node came in 0.1 uV steps
let top_p_error = v(xsampler.top_p) - v(vcm)
let top_n_error = v(xsampler.top_n) - v(vcm)
meas tran tp find top_p_error at=$&t > /dev/null
meas tran tn find top_n_error at=$&t > /dev/null
let top_error = vector(4)*0
let top_error[0] = abs(tp)
let top_error[1] = abs(tn)
let e = vector(2)*0
let e[0] = abs(ip - vs_dc)
let e[1] = abs(in)
let input_error[0] = vecmax(e)/vs_dc
let e = vector(4)*0
let e[0] = abs(fp)
let e[1] = abs(rp - vref_dc)
let e[2] = abs(fn - vref_dc)
let e[3] = abs(rn)
let reference_error[0] = vecmax(e)/vref_dc

* end of phase 2 with b = 1, feedback plates on their fb2 side
meas tran t when v(p2)=$&edge fall=3 > /dev/null
let t = t - 1n
meas tran bit find v(b) at=$&t > /dev/null
meas tran ip find v(xsampler.input_p) at=$&t > /dev/null
meas tran in find v(xsampler.input_n) at=$&t > /dev/null
meas tran fp find v(xsampler.five_p) at=$&t > /dev/null
meas tran rp find v(xsampler.four_p) at=$&t > /dev/null
meas tran fn find v(xsampler.five_n) at=$&t > /dev/null
meas tran rn find v(xsampler.four_n) at=$&t > /dev/null
let top_p_error = v(xsampler.top_p) - v(sump)
let top_n_error = v(xsampler.top_n) - v(sumn)
meas tran tp find top_p_error at=$&t > /dev/null
meas tran tn find top_n_error at=$&t > /dev/null
let top_error[2] = abs(tp)
let top_error[3] = abs(tn)
let e = vector(2)*0
let e[0] = abs(ip)
let e[1] = abs(in - vs_dc)
let input_error[1] = vecmax(e)/vs_dc
let e = vector(4)*0
let e[0] = abs(fp - vref_dc)
let e[1] = abs(rp)
let e[2] = abs(fn)
let e[3] = abs(rn - vref_dc)
let reference_error[1] = vecmax(e)/vref_dc
let settle_input_pct = vecmax(input_error)*100
let settle_reference_pct = vecmax(reference_error)*100
let e = vector(2)*0
let e[0] = settle_input_pct
let e[1] = settle_reference_pct
let settle_pct = vecmax(e)
let bit_at_check = bit/supply

* top plates against vcm and against their summing node, relative to vs
let settle_top_pct = vecmax(top_error)/vs_dc*100
print settle_pct settle_input_pct settle_reference_pct settle_top_pct bit_at_check

* charge injection with vs and vref at zero, from the first phase 1 after reset over eight cycles
alter vvs dc=0
alter vvref dc=0
tran 0.5n 8.0u
meas tran supply find v(p1) at=100n > /dev/null
let half = supply/2
let difference = v(sump) - v(sumn)
let common = (v(sump) + v(sumn))/2
meas tran t when v(p1)=$&half fall=3 > /dev/null
meas tran start find difference at=$&t > /dev/null
meas tran start_cm find common at=$&t > /dev/null
meas tran t when v(p1)=$&half fall=11 > /dev/null
meas tran stop find difference at=$&t > /dev/null
meas tran stop_cm find common at=$&t > /dev/null
let inject_mv = (stop - start)/8*1e3
let inject_cm_mv = (stop_cm - start_cm)/8*1e3

* the stand-in spreads the charge over 10 pF and Cint, the integrator puts it on Cint alone
let inject_out_mv = inject_mv*(10p + 200f)/200f

* the same charge against the 6C of differential input charge, as a voltage on vs
let inject_vs_mv = inject_mv*(10p + 200f)/150f

print inject_mv inject_out_mv inject_vs_mv inject_cm_mv
.endc

.end
