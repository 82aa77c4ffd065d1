int_ota in its integrating phase, differential and common-mode loops
.include ../ip/comparator.sp

vdd vdda 0 {vdd}
vddref vddref 0 {vdd}
vddcmp vddcmp 0 {vdd}

* front-end sink stand-in, about 1 ua out of ibias
rref vddref nref 1.15meg
xmref1 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref2 ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls, phase 2 held for the ac analysis
vpd pds 0 0
rpd pds pd 1k
vchop chops 0 0
rchop chops chop 1k
vp1 p1s 0 pulse(0 {vdd} 1 2n 2n 1 2)
rp1 p1s p1 1k
vp1b p1bs 0 pulse({vdd} 0 1 2n 2n 1 2)
rp1b p1bs p1b 1k
vp2 p2s 0 pulse({vdd} 0 1 2n 2n 1 2)
rp2 p2s p2 1k
vp2b p2bs 0 pulse(0 {vdd} 1 2n 2n 1 2)
rp2b p2bs p2b 1k

xota vdda 0 pd ibias sump sumn outp outn vcm chop p1 p1b p2 p2b int_ota

* the sampler in phase 2 with b = 1: input and feedback arrays on the summing nodes, cint to the loads
vvs vs 0 0.065
vvref vref 0 0.45
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2d p2d 0 {vdd}
vp2db p2db 0 0
vfb1 fb1 0 0
vfb1b fb1b 0 {vdd}
vfb2 fb2 0 {vdd}
vfb2b fb2b 0 0
vrsti rsti 0 0
vrstib rstib 0 {vdd}
xsample vdda 0 vs vref vcm sump sumn lp ln p1 p1b p1d p1db p2 p2b p2d p2db fb1 fb1b fb2 fb2b rsti rstib sampler

* comparator load, in reset
vclk clks 0 0
rclk clks clk 1k
xcmp vddcmp 0 ln lp clk q qb comparator
cq q 0 5f
cqb qb 0 5f

* differential probes between the outputs and their loads
vtp lp outp dc 0 ac 0
vtn ln outn dc 0 ac 0
itp 0 lp dc 0 ac 0
itn 0 ln dc 0 ac 0

* dc paths for the operating point: the summing nodes and the common-mode control node float
* between refreshes, so high resistances set the levels that the switching leaves there
rdcp sump ln 1e12
rdcn sumn lp 1e12
bcm vcset 0 v = v(xota.vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcm vcset xota.vc 1e9

* common-mode loop: it closes inside the block, so its return ratio is taken at the sinks.
* gcp and gcn cancel the sinks' gm for ac only, and itcp and itcn replace it.
ehp hpa 0 xota.vc 0 1
chp hpa hp 1
rhp hp 0 1
gcp 0 xota.sinkp hp 0 0
gcn 0 xota.sinkn hp 0 0
itcp xota.sinkp 0 dc 0 ac 0
itcn xota.sinkn 0 dc 0 ac 0

.control
op
let iota = -i(vdd)
let vc_rest = v(xota.vc)
set ota = "$&iota"

* sink gm from node voltages, since a drawn ota renumbers its devices. 1 na fed into each sink's
* drain leaves the cascode's current unchanged, so the common-mode loop raises vc until the sink
* passes 1 na more.
alter itcp dc = -1n
alter itcn dc = -1n
op
let gsink = 1n / (v(xota.vc) - op1.vc_rest)
set gs = "$&gsink"
alter itcp dc = 0
alter itcn dc = 0
print v(vcm) v(outp) v(outn) v(sump) v(xota.vc) v(xota.vbn) v(xota.sinkp) v(xota.foldp) v(xota.tail) v(ibias) gsink

* differential loop, voltage then current injection
alter vtp acmag = 0.5
alter vtn acmag = 0.5
alter vtn acphase = 180
ac dec 20 10 1g
let vx = v(lp) - v(ln)
let ix = (i(vtp) - i(vtn))/2
let again = (v(outp) - v(outn))/(v(sump) - v(sumn))
set first = $curplot
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
alter itn acphase = 180
ac dec 20 10 1g
let vx = v(lp) - v(ln)
let ix = (i(vtp) - i(vtn))/2
let loop = -1/(1 - 1/(2*({$first}.ix*vx - {$first}.vx*ix) + {$first}.vx + ix))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf when loopdb=0 fall=1
meas ac phase find loopph at=ugf
* the phase can start a turn away, so the margin is folded into (-180, 180]
let pm = 180 + phase
if pm > 180
  let pm = pm - 360
end
if pm le -180
  let pm = pm + 360
end
let ugfm = ugf/1e6
let gaindb = db({$first}.again[0])
echo "dc_gain_db = $&gaindb"
echo "ugf_mhz = $&ugfm"
echo "pm_deg = $&pm"

* common-mode loop, return ratio of the sinks
alter itp acmag = 0
alter itn acmag = 0
alter @gcp[gain] = $gs
alter @gcn[gain] = $gs
alter itcp acmag = 1
alter itcn acmag = 1
ac dec 20 10 1g
let cmloop = -$gs*v(xota.vc)
let cmdb = db(cmloop)
let cmph = 180/pi*cph(cmloop)
meas ac cmugf when cmdb=0 fall=1
meas ac cmphase find cmph at=cmugf
let cmpm = 180 + cmphase
if cmpm > 180
  let cmpm = cmpm - 360
end
if cmpm le -180
  let cmpm = cmpm + 360
end
let cmugfm = cmugf/1e6
let cmdc = cmdb[0]
echo "cmfb_dc_db = $&cmdc"
echo "cmfb_ugf_mhz = $&cmugfm"
echo "cmfb_pm_deg = $&cmpm"
let otaua = $ota*1e6
echo "ota_ua = $&otaua"
.endc
.end
