front-end loop gain by tian's probe
.include ../ip/frontend.sp

vdd vdda 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k

xpair vdda 0 vgpl v1 v2 vs vref d1 n1 tail fe_pair
xcore vdda 0 pd vgpl v1 v2 vs vref iamp iota ikick fe_core
xamp vdda 0 pd d1 n1 tail vgpa iamp ikick fe_amp
xwires 0 vgpl v1 v2 vs vref d1 n1 tail iamp ikick frontend_wires

* loop broken between the op amp output and the mirror gates
vprobe vgpl vgpa dc 0 ac 0
iprobe 0 vgpa dc 0 ac 0

* sampler input arrays, stand-in
csamp vs 0 150f
cref vref 0 1p
* int_ota bias input, stand-in
xota iota iota vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the zero-current state is a valid operating point, so the op is seeded near the running one
.nodeset v(v1)=0.45 v(v2)=0.45 v(vref)=0.45 v(vs)=0.065 v(vgpa)=0.68 v(vgpl)=0.68 v(iamp)=0.74 v(iota)=0.7 v(xcore.armed)=0 v(xcore.en)=0 v(xcore.nbias)=0.72 v(tail)=0.1 v(n1)=0.6 v(d1)=0.59 v(ikick)=0.5 v(xamp.outs)=0.2

.control
save v(vgpa) v(vgpl) i(vprobe) v(vs) v(v1) v(v2) v(n1) v(d1) v(tail) v(xcore.armed) v(xcore.en)
op
print v(vs) v(v1) v(v2) v(vgpa) v(n1) v(d1) v(tail) v(xcore.armed) v(xcore.en)

* op amp headroom
* drawn blocks renumber their devices, so the pair's and the tail's drain-source voltages are read
* from their nodes. the tail's source is on vss.
let vds1 = v(d1) - v(tail)
let vds2 = v(n1) - v(tail)
let pair_vds_mv = 1e3*vds1
if vds2 lt vds1
  let pair_vds_mv = 1e3*vds2
end
let tail_vds_mv = 1e3*v(tail)
print vds1 vds2 pair_vds_mv tail_vds_mv
alter vprobe acmag=1
ac dec 40 0.1 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 0.1 100meg

* tian: tv from the voltage run, ti from the current run
let tv = -ac1.v(vgpa)/ac1.v(vgpl)
let iy = -ac2.i(vprobe)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = db(t)
let tph = 180*cph(t)/pi
meas ac ugf when tmag=0 cross=1
meas ac ph_ugf find tph when tmag=0 cross=1
meas ac dc_gain_db find tmag at=100
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf/1e6
print pm_deg ugf_mhz dc_gain_db

* op amp gain, output over differential input at 0.1 hz in the voltage run
let amp_db = db(ac1.v(vgpa)/(ac1.v(v2) - ac1.v(v1)))
let amp_gain_db = amp_db[0]
print amp_gain_db

* core poles from the voltage run: v2 and v1 per volt on the mirror gates
* the two paths subtract, so their gains and poles place the right-half-plane zero
setplot ac1
let h2 = db(v(v2)/v(vgpl))
let h1 = db(v(v1)/v(vgpl))
let h2_3db = h2[0] - 3
let h1_3db = h1[0] - 3
meas ac f_v2 when h2=h2_3db cross=1
meas ac f_v1 when h1=h1_3db cross=1
let a2 = mag(v(v2)/v(vgpl))
let a1 = mag(v(v1)/v(vgpl))
let v2_pole_mhz = f_v2/1e6
let rhp_zero_mhz = (a2[0] - a1[0])/(a1[0]/f_v2 - a2[0]/f_v1)/1e6
print v2_pole_mhz rhp_zero_mhz
.endc
.end
