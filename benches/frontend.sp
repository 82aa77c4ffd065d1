front end released from power-down

vdd vdda 0 {vdd}
vpd pdin 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
rpd pdin pd 1k

xpair vdda 0 vgp v1 v2 vs vref d1 n1 tail fe_pair
xcore vdda 0 pd vgp v1 v2 vs vref iamp iota ikick fe_core
xamp vdda 0 pd d1 n1 tail vgp ibias ikick fe_amp

* bias currents, read through zero-volt sources
vsa ibias iamp 0
vso iotas iota 0

* sampler input arrays, stand-in
csamp vs 0 150f
cref vref 0 1p
* int_ota bias input, stand-in
xota iotas iotas vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* copy of the degeneration resistor, read at 60 mv to turn v(vs) into the branch current
vrc rc 0 0.06
xrc rc 0 0 sky130_fd_pr__res_high_po w=1.41 l=112

* the final values are read at 75 to 80 us, well after the slowest corner settles and the start-up
* timer has cut the start-up off
.control
save v(vs) v(v1) v(vref) v(vgp) v(xcore.en) i(vdd) i(vrc) i(vsa) i(vso)
* start-up currents from vdda
save @m.xcore.xmsc.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmsp.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xmsv.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmsk.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xmtp.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmtr.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xmrd.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmli.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xmlg.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmrg.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xmpl.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmrp.msky130_fd_pr__pfet_01v8[id]
tran 10n 80u 0 20n
meas tran pd_idd avg i(vdd) from=2u to=4.5u
meas tran vs_end avg v(vs) from=75u to=80u
meas tran v1_end avg v(v1) from=75u to=80u
meas tran vref_end avg v(vref) from=75u to=80u
meas tran idd_end avg i(vdd) from=75u to=80u
meas tran irc avg i(vrc) from=75u to=80u
meas tran isa avg i(vsa) from=75u to=80u
meas tran iso avg i(vso) from=75u to=80u
let ichain = abs(@m.xcore.xmsc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xmsk.msky130_fd_pr__pfet_01v8[id])
let ilift = abs(@m.xcore.xmsp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xmsv.msky130_fd_pr__pfet_01v8[id])
let itimer = abs(@m.xcore.xmtp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xmtr.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xmrd.msky130_fd_pr__pfet_01v8[id])
let ilatch = abs(@m.xcore.xmli.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xmlg.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xmrg.msky130_fd_pr__pfet_01v8[id])
let ipd = abs(@m.xcore.xmpl.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xmrp.msky130_fd_pr__pfet_01v8[id])
let istart = ichain + ilift + itimer + ilatch + ipd
meas tran istart_end avg istart from=75u to=80u
meas tran t_trip when v(xcore.en)=0.9 fall=1
let settle_err = abs(v(vs) - vs_end)
meas tran t_settle when settle_err=25u cross=last
let dvgs_mv = vs_end*1e3
let vgs1_v = v1_end
let vref_v = vref_end
let mu_dc = 3*vs_end/vref_end
let i_branch_ua = vs_end/(0.06/(-irc))*1e6
let idd_ua = -idd_end*1e6
let pd_na = -pd_idd*1e9
let iamp_ua = isa*1e6
let iota_ua = iso*1e6
let settle_us = (t_settle - 5u)*1e6
let startup_na = istart_end*1e9
let trip_us = (t_trip - 5u)*1e6
print dvgs_mv vgs1_v vref_v mu_dc i_branch_ua idd_ua iamp_ua iota_ua settle_us pd_na startup_na trip_us
.endc
.end
