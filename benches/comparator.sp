comparator decision time and offset at 2 mhz

vdd vdda 0 {vdd}
vddl vddl 0 {vdd}

* clock, 2 mhz through 1 kohm
vclk clks 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clks clk 1k

* inputs at mid supply: -20 mv on the first strobe to set q low, +0.5 mv on the second and
* -0.5 mv on the third (both timed), then a slow ramp from -15 mv to +15 mv over 40 cycles
vcm cm 0 {vdd/2}
vdiff dif 0 pwl(0 -20m 400n -20m 410n 0.5m 900n 0.5m 910n -0.5m 1.4u -0.5m 1.45u -15m 21.45u 15m)
einp inps cm dif 0 0.5
einn inns cm dif 0 -0.5
rinp inps inp 10k
rinn inns inn 10k

* integrator outputs stand-in
cinp inp 0 150f
cinn inn 0 150f

xcmp vdda 0 inp inn clk q qb comparator

* next-stage stand-in, a kit inverter on each output
xmlqp qo q vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlqn qo q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmlbp qbo qb vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlbn qbo qb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
save v(clk) v(q) v(qb) v(dif) v(vdda) i(vdd)
tran 0.05n 21.5u 0 0.05n
let half = v(vdda)[0]/2
set hv = "$&half"
meas tran tclk1 when v(clk)=$hv rise=2
meas tran tq1 when v(q)=$hv rise=1 from=600n
meas tran tclk2 when v(clk)=$hv rise=3
meas tran tq2 when v(qb)=$hv rise=1 from=1.1u
meas tran q1 find v(q) at=840n
meas tran q2 find v(q) at=1.34u
let tpos = (tq1 - tclk1)*1e9
let tneg = (tq2 - tclk2)*1e9
let tdec = max(tpos, tneg)
let ok = (q1 gt half) * (q2 lt half)
echo "t_decide_pos_ns = $&tpos"
echo "t_decide_neg_ns = $&tneg"
echo "t_decide_ns = $&tdec"
echo "ok = $&ok"
meas tran tflip when v(q)=$hv rise=1 from=1.5u
meas tran vflip find v(dif) at=tflip
let vos = -vflip*1e3
echo "vos_mv = $&vos"
meas tran iavg avg i(vdd) from=1.5u to=11.5u
let icmp = -iavg*1e6
echo "comparator_ua = $&icmp"
.endc
.end
