front end released from power-down
.include ../ip/frontend.sp

vdd vdda 0 {vdd}
vpd pdin 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
rpd pdin pd 1k

xpair vdda 0 vgp v1 v2 vs vref d1 n1 tail fe_pair
xcore vdda 0 pd vgp v1c v2 vs vref iamp iota ikickc fe_core
xamp vdda 0 pd d1 n1 tail vgp ibias ikick fe_amp
xwires 0 vgp v1 v2 vs vref d1 n1 tail ibias ikick frontend_wires

* bias currents and the start-up's outputs, read through zero-volt sources
vsa ibias iamp 0
vso iotas iota 0
vsl v1c v1 0
vsk ikickc ikick 0

* test currents drawn from v1 and ikick in the second run
itl v1 0 0
itk ikick 0 0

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
save v(vs) v(v1) v(vref) v(vgp) v(xcore.en) i(vdd) i(vrc) i(vsa) i(vso) i(vsl) i(vsk)
tran 10n 80u 0 20n
meas tran pd_idd avg i(vdd) from=2u to=4.5u
meas tran vs_end avg v(vs) from=75u to=80u
meas tran v1_end avg v(v1) from=75u to=80u
meas tran vref_end avg v(vref) from=75u to=80u
meas tran idd_end avg i(vdd) from=75u to=80u
meas tran irc avg i(vrc) from=75u to=80u
meas tran isa avg i(vsa) from=75u to=80u
meas tran iso avg i(vso) from=75u to=80u
meas tran ilift avg i(vsl) from=75u to=80u
meas tran ikick avg i(vsk) from=75u to=80u
meas tran vs_peak max v(vs) from=5u to=80u
meas tran t_trip when v(xcore.en)=0.9 fall=1
meas tran vs_trip find v(vs) at=t_trip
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
let trip_us = (t_trip - 5u)*1e6
let peak_ratio = vs_peak/vs_end
let trip_ratio = vs_trip/vs_end
let lift_na = ilift*1e9
let kick_na = ikick*1e9
print dvgs_mv vgs1_v vref_v mu_dc i_branch_ua idd_ua iamp_ua iota_ua settle_us pd_na trip_us peak_ratio trip_ratio lift_na kick_na

* the start-up's share of dvgs: the same currents, scaled to about 10 na, are drawn from v1 and
* ikick in a second run, so that the change of vs stands well above the solver's tolerance
let scale = 10n / max(max(abs(ilift), abs(ikick)), 1e-15)
let drawl = ilift * scale
let drawk = ikick * scale
alter itl dc = $&drawl
alter itk dc = $&drawk
tran 10n 80u 0 20n
meas tran vs_drawn avg v(vs) from=75u to=80u

let startup_dvgs_uv = (tran1.vs_end - vs_drawn)/tran1.scale*1e6
print startup_dvgs_uv
.endc
.end
