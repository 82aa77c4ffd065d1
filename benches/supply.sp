front-end dvgs against the supply, dc
.include ../ip/frontend.sp

vdd vdda 0 {vdd}
vpd pd 0 0

xfe vdda 0 pd vgp v1 v2 vs vref iamp iota frontend

* int_ota bias input, stand-in
xota iota iota vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the zero-current state is also a dc solution, so the sweep starts from a seed near the running one
.nodeset v(v1)=0.45 v(v2)=0.45 v(vref)=0.45 v(vs)=0.065 v(vgp)=0.68 v(iamp)=0.74 v(iota)=0.7 v(xfe.xcore.armed)=0 v(xfe.xcore.en)=0 v(xfe.xcore.nbias)=0.72 v(xfe.tail)=0.1 v(xfe.n1)=0.51 v(xfe.d1)=0.59 v(xfe.xamp.nbias)=0.5

.control
save v(vs) v(v1) v(v2)
dc vdd 1.98 1.62 -0.02
meas dc vs_lo find v(vs) at=1.62
meas dc vs_mid find v(vs) at=1.8
meas dc vs_hi find v(vs) at=1.98
meas dc vs_min min v(vs)

* a sweep point that fell into the zero-current state fails the run
if vs_min lt 0.03
  echo "supply: front end not running, vs = $&vs_min"
  quit 1
end
let dvgs_mv = vs_mid*1e3
let shift_mv = (vs_hi - vs_lo)*1e3
print dvgs_mv shift_mv
.endc
.end
