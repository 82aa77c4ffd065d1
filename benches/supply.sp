front-end dvgs against the supply, slow ramp from the running state
.include ../ip/frontend.sp

* from the corner's supply up to 1.98 v, then down to 1.62 v at 2 mv/us, with 30 us holds
vdd vdda 0 pwl(0 {vdd} 10u {vdd} 100u 1.98 130u 1.98 310u 1.62 340u 1.62)
vpd pd 0 0

xfe vdda 0 pd vgp v1 v2 vs vref iamp iota frontend

* int_ota bias input, stand-in
xota iota iota vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the zero-current state is also a solution, so the run starts from a seed near the running one.
* a dc sweep would not do: under the hspice compatibility mode it solves each point afresh from
* this seed, and falls into the zero-current state at some supplies.
.nodeset v(v1)=0.45 v(v2)=0.45 v(vref)=0.45 v(vs)=0.065 v(vgp)=0.68 v(iamp)=0.74 v(iota)=0.7 v(xfe.xcore.armed)=0 v(xfe.xcore.en)=0 v(xfe.xcore.nbias)=0.72 v(xfe.tail)=0.1 v(xfe.n1)=0.6 v(xfe.d1)=0.6 v(xfe.ikick)=0.5 v(xfe.xamp.outs)=0.2

.control
save v(vs)
tran 100n 340u 0 1u
meas tran vs_mid avg v(vs) from=5u to=10u
meas tran vs_hi avg v(vs) from=125u to=130u
meas tran vs_lo avg v(vs) from=335u to=340u
meas tran vs_min min v(vs)

* a point of the ramp that fell into the zero-current state fails the run
if vs_min lt 0.03
  echo "supply: front end not running, vs = $&vs_min"
  quit 1
end
let dvgs_mv = vs_mid*1e3
let shift_mv = (vs_hi - vs_lo)*1e3
print dvgs_mv shift_mv
.endc
.end
