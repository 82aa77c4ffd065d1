front-end pair density at equal mirror currents, dc
.include ../ip/fe_core.sp
.include ../ip/fe_amp.sp
.include ../ip/frontend.sp

vdd vdda 0 {vdd}
vpd pd 0 0

xfe vdda 0 pd vgp v1 v2 vs vref iamp iota frontend

* int_ota bias input, stand-in
xota iota iota vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the zero-current state is also a dc solution, so the operating point starts from a seed near the running one
.nodeset v(v1)=0.45 v(v2)=0.45 v(vref)=0.45 v(vs)=0.065 v(vgp)={vdd-1.09} v(iamp)={vdd-1.02} v(iota)={vdd-1.08} v(xfe.ikick)=0.49 v(xfe.tail)=0.127 v(xfe.n1)={vdd-1.14} v(xfe.d1)={vdd-1.13} v(xfe.xamp.outs)=0.09 v(xfe.xcore.nbias)=0.7 v(xfe.xcore.en)=0 v(xfe.xcore.armed)=0

.control
save v(vs) v(vref) v(v1) v(v2)
op
let vs_op = v(vs)
if vs_op lt 0.03
  echo "pair: front end not running, vs = $&vs_op"
  quit 1
end
let mu = 3 * vs_op / v(vref)
let vs_mv = 1e3 * v(vs)
let vref_mv = 1e3 * v(vref)
let offset_uv = 1e6 * (v(v2) - v(v1))
print mu vs_mv vref_mv offset_uv
.endc
.end
