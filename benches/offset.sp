front-end op amp offset in the closed loop
.include ../ip/frontend.sp

vdd vdda 0 {vdd}
vpd pdin 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
rpd pdin pd 1k

xfe vdda 0 pd vgp v1 v2 vs vref iamp iota frontend

* sampler input arrays, stand-in
csamp vs 0 150f
cref vref 0 1p
* int_ota bias input, stand-in
xota iota iota vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the zero-current state is also a dc solution, so the operating point is taken 45 us after the release
.control
save v(v1) v(v2)
tran 10n 50u 0 50n
meas tran v1_end avg v(v1) from=45u to=50u
meas tran v2_end avg v(v2) from=45u to=50u
let vos_mv = (v2_end - v1_end)*1e3
print vos_mv
.endc
.end
