int_ota phase-2 settling and output common mode, clocked by clkgen through the sampler

* supplies, the ota and the comparator on sources of their own
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vota vota 0 {vdd}
vcmp vcmp 0 {vdd}
vddref vddref 0 {vdd}

* front-end sink stand-in, about 1 ua out of ibias
rref vddref nref 1.15meg
xmref1 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref2 ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control pins, each through 1 kohm
* clk rises at 100 ns + k * 500 ns, pd falls at 0.5 us, run rises 5 ns after the clk edge at 1.1 us
* rst is released for one transfer every other cycle from the clk edge at 12.1 us
vclk clk_src 0 pulse(0 {vdd} 100n 2n 2n 248n 500n)
vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
vrun run_src 0 pwl(0 0 1.105u 0 1.107u {vdd})
vrst rst_src 0 pulse({vdd} 0 12.105u 2n 2n 498n 1u)
vchop chop_src 0 0
vb b_src 0 {vdd}
rclk clk_src clk 1k
rpd pd_src pd 1k
rrun run_src run 1k
rrst rst_src rst 1k
rchop chop_src chop 1k
rb b_src b 1k

* front-end stand-ins: vs at zero so that b = 1 moves only the feedback charge, a differential step of vref/4
* vref steps in the phase 2 of each reset cycle, when the arrays' top plates sit on the shorted summing nodes,
* because a step in phase 1 would couple through the arrays into vcm
* steps of 125, 250, 300 and 350 mv, then the conversion's largest, 172 mv
vvs vs_src 0 0
rvs vs_src vs 22k
vvref vref_src 0 pwl(0 0.5 12.9u 0.5 12.91u 1.0 13.9u 1.0 13.91u 1.2 14.9u 1.2 14.91u 1.4 15.9u 1.4 15.91u 0.69)
rvref vref_src vref 10k

xclkgen vdda vccd 0 clk pd run rst b clkg p1 p1b p1d p1db p2 p2b p2d p2db fb1 fb1b fb2 fb2b rsti rstib stb clkgen
xsampler vdda 0 vs vref vcm sump sumn outp outn p1 p1b p1d p1db p2 p2b p2d p2db fb1 fb1b fb2 fb2b rsti rstib sampler
xota vota 0 pd ibias sump sumn outp outn vcm chop p1 p1b p2 p2b int_ota
xcmp vcmp 0 outn outp stb q qb comparator

* next-stage stand-ins: the clkgen b input on q, an inverter on qb, and the logic clock tree
xmlqp qo q vcmp vcmp sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmlqn qo q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlbp qbo qb vcmp vcmp sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmlbn qbo qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cclock_tree clkg 0 150f

.control
save v(clk) v(clkg) v(p2) v(outp) v(outn) v(vcm) i(vota)

* the 0.1 % band is about 100 uv, so the tolerances sit well below it
option reltol=1e-4 vntol=1e-7 abstol=1e-13
tran 0.2n 16.7u 0 0.5n

meas tran vhigh max v(clk) from=0 to=1u > /dev/null
let half = vhigh/2
let difference = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2 - v(vcm)

* common mode after the settle, at the clkg edge that starts the first transfer
meas tran t_edge when v(clkg)=$&half rise=1 td=12.05u > /dev/null
meas tran cm_settled find common at=$&t_edge > /dev/null
let vocm_reset_mv = cm_settled*1000

* one transfer every other cycle, from the p2 edge to 1 ns before p2 falls
let steps = 5
let step_mv = vector(steps)*0
let settle = vector(steps)*0
let index = 0
while index lt steps
  let start = 12.1u + index*1u
  meas tran t_rise when v(p2)=$&half rise=1 td=$&start > /dev/null
  meas tran t_fall when v(p2)=$&half fall=1 td=$&t_rise > /dev/null
  let t_end = t_fall - 1n
  meas tran d_start find difference at=$&t_rise > /dev/null
  meas tran d_end find difference at=$&t_end > /dev/null
  let step_mv[index] = (d_end - d_start)*1000
  let error = abs(difference - d_end)
  let band = 1e-3*abs(d_end - d_start)
  meas tran t_last when error=$&band cross=last from=$&t_rise to=$&t_end > /dev/null
  let settle[index] = (t_last - t_rise)*1e9
  let size = step_mv[index]
  let duration = settle[index]
  echo "step $&index: $&size mv, $&duration ns"
  let index = index + 1
end

* the conversion's largest step is vref/4 plus the input transfer, 172 mv at vref = 0.69 v
let settle_ns = settle[4]
echo "settle_ns = $&settle_ns"

* swing, the largest step that settles in 200 ns with every smaller one
let swing_mv = 0
let index = 0
while index lt steps
  let passing = 1
  let other = 0
  while other lt steps
    if abs(step_mv[other]) le abs(step_mv[index])
      let passing = passing * (settle[other] lt 200)
    end
    let other = other + 1
  end
  if passing * (abs(step_mv[index]) gt swing_mv)
    let swing_mv = abs(step_mv[index])
  end
  let index = index + 1
end
echo "swing_mv = $&swing_mv"

* common mode at the clkg edge after the last transfer, like the first counted edge of a conversion
meas tran t_edge when v(clkg)=$&half rise=1 td=16.55u > /dev/null
meas tran cm_end find common at=$&t_edge > /dev/null
let vocm_mv = cm_end*1000
echo "vocm_reset_mv = $&vocm_reset_mv"
echo "vocm_mv = $&vocm_mv"

* ota supply current over the transfers
meas tran iota avg i(vota) from=12.1u to=16.6u > /dev/null
let ota_ua = -iota*1e6
echo "ota_ua = $&ota_ua"
.endc
.end
