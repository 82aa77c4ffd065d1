clkgen phases, strobe and power-down current with the sampler as load

* supplies
vvdda vdda 0 {vdd}
vvccd vccd 0 {vdd}

* control inputs, each through 1 kOhm
* clk rises at 100 ns + k * 500 ns, pd falls at 1 us and rises again at 8 us, run rises 5 ns after the
* clkg edge at 2.6 us and falls after the one at 7.6 us
vclk clk_source 0 pulse(0 {vdd} 100n 2n 2n 248n 500n)
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 8u 0 8.002u {vdd})
vrun run_source 0 pwl(0 0 2.605u 0 2.607u {vdd} 7.605u {vdd} 7.607u 0)
vrst rst_source 0 pwl(0 {vdd} 3.605u {vdd} 3.607u 0 7.605u 0 7.607u {vdd})
rclk clk_source clk 1k
rpd pd_source pd 1k
rrun run_source run 1k
rrst rst_source rst 1k

* comparator decision stand-in, toggles 40 ns into every phase 1 and rests from 7.6 us
vb b_source 0 pwl(0 0 2.64u 0 2.642u {vdd} 3.14u {vdd} 3.142u 0 3.64u 0 3.642u {vdd} 4.14u {vdd} 4.142u 0
+ 4.64u 0 4.642u {vdd} 5.64u {vdd} 5.642u 0 6.64u 0 6.642u {vdd} 7.14u {vdd} 7.142u 0)
rb b_source b 1k

xclkgen vdda vccd 0 clk pd run rst b clkg p1 p1b p1d p1db p2 p2b p2d p2db fb1 fb1b fb2 fb2b rsti rstib stb clkgen

* front end and ota stand-ins
vvs vs_source 0 54m
rvs vs_source vs 22k
vvref vref_source 0 0.5
rvref vref_source vref 10k
vvcm vcm_source 0 {vdd/2}
rvcm vcm_source vcm 1k
csump sump vcm_source 10p
csumn sumn vcm_source 10p
routp outp vcm_source 1k
routn outn vcm_source 1k

xsampler vdda 0 vs vref vcm sump sumn outp outn p1 p1b p1d p1db p2 p2b p2d p2db fb1 fb1b fb2 fb2b rsti rstib sampler

* stand-in for the ota's cmfb switches, four transmission gates on each phase
xcmfb_n1 vcm p1 cmfb1 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb_n2 vcm p1 cmfb2 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb_n3 vcm p1 cmfb3 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb_n4 vcm p1 cmfb4 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb_p1 vcm p1b cmfb1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfb_p2 vcm p1b cmfb2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfb_p3 vcm p1b cmfb3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfb_p4 vcm p1b cmfb4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfb_n5 vcm p2 cmfb5 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb_n6 vcm p2 cmfb6 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb_n7 vcm p2 cmfb7 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb_n8 vcm p2 cmfb8 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmfb_p5 vcm p2b cmfb5 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfb_p6 vcm p2b cmfb6 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfb_p7 vcm p2b cmfb7 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfb_p8 vcm p2b cmfb8 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
ccmfb1 cmfb1 0 25f
ccmfb2 cmfb2 0 25f
ccmfb3 cmfb3 0 25f
ccmfb4 cmfb4 0 25f
ccmfb5 cmfb5 0 25f
ccmfb6 cmfb6 0 25f
ccmfb7 cmfb7 0 25f
ccmfb8 cmfb8 0 25f

* stand-in for the comparator's clock input (tail and four reset devices)
xstb_tail stb_tail stb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstb_r1 vdda stb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb_r2 vdda stb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb_r3 vdda stb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb_r4 vdda stb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cstb_tail stb_tail 0 10f

* stand-in for the logic's clock pins, about 50 flip-flops
cclock_tree clkg 0 150f

.control
save v(clk) v(clkg) v(run) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(fb1) v(fb2) v(stb) i(vvdda) i(vvccd)
tran 0.3n 11u
meas tran supply find v(p1) at=100n > /dev/null
let half = supply/2

* non-overlap, every phase-1 edge against every phase-2 edge, and the early phase's lead on the delayed one
let gaps = vector(8)*0
let leads = vector(8)*0
let highs = vector(4)*0
let off = vector(4)*0
let on = vector(4)*0
let n = 0
let k = 2
while k < 6
  meas tran a when v(p1)=$&half fall=$&k > /dev/null
  meas tran b when v(p1d)=$&half fall=$&k > /dev/null
  meas tran c when v(p1b)=$&half rise=$&k > /dev/null
  meas tran d when v(p1db)=$&half rise=$&k > /dev/null
  meas tran e when v(p2)=$&half rise=$&k > /dev/null
  meas tran f when v(p2d)=$&half rise=$&k > /dev/null
  meas tran g when v(p2b)=$&half fall=$&k > /dev/null
  meas tran h when v(p2db)=$&half fall=$&k > /dev/null
  let off[0] = a
  let off[1] = b
  let off[2] = c
  let off[3] = d
  let on[0] = e
  let on[1] = f
  let on[2] = g
  let on[3] = h
  let gaps[n] = vecmin(on) - vecmax(off)
  let leads[n] = b - a
  let n = n + 1
  meas tran a when v(p2)=$&half fall=$&k > /dev/null
  meas tran b when v(p2d)=$&half fall=$&k > /dev/null
  meas tran c when v(p2b)=$&half rise=$&k > /dev/null
  meas tran d when v(p2db)=$&half rise=$&k > /dev/null
  meas tran e when v(p1)=$&half rise=$&k > /dev/null
  meas tran f when v(p1d)=$&half rise=$&k > /dev/null
  meas tran g when v(p1b)=$&half fall=$&k > /dev/null
  meas tran h when v(p1db)=$&half fall=$&k > /dev/null
  let off[0] = a
  let off[1] = b
  let off[2] = c
  let off[3] = d
  let on[0] = e
  let on[1] = f
  let on[2] = g
  let on[3] = h
  let gaps[n] = vecmin(on) - vecmax(off)
  let leads[n] = b - a
  let n = n + 1
  meas tran e when v(p2d)=$&half rise=$&k > /dev/null
  meas tran f when v(p2d)=$&half fall=$&k > /dev/null
  let highs[k-2] = f - e
  let k = k + 1
end

* strobe after phase 1 starts
meas tran a when v(p1)=$&half rise=3 > /dev/null
meas tran b when v(stb)=$&half rise=1 td=$&a > /dev/null
let strobe = b - a

* feedback break-before-make
meas tran a when v(fb2)=$&half rise=1 > /dev/null
let a = a - 100n
meas tran b when v(fb1)=$&half fall=1 td=$&a > /dev/null
let a = a + 100n
let fbgaps = vector(2)*0
let fbgaps[0] = a - b
meas tran a when v(fb2)=$&half fall=1 > /dev/null
meas tran b when v(fb1)=$&half rise=1 td=$&a > /dev/null
let fbgaps[1] = b - a

* supply currents
meas tran ia avg i(vvdda) from=4.1u to=7.1u > /dev/null
meas tran ic avg i(vvccd) from=4.1u to=7.1u > /dev/null
meas tran pa avg i(vvdda) from=9u to=11u > /dev/null
meas tran pc avg i(vvccd) from=9u to=11u > /dev/null

let nonoverlap_ns = vecmin(gaps)*1e9
let phase2_ns = vecmin(highs)*1e9
let strobe_delay_ns = strobe*1e9
let fb_gap_ns = vecmin(fbgaps)*1e9
let early_lead_ns = vecmin(leads)*1e9
let clkgen_vdda_ua = -ia*1e6
let clkgen_vccd_ua = -ic*1e6
let pd_vdda_na = -pa*1e9
let pd_vccd_na = -pc*1e9
let pd_na = pd_vdda_na + pd_vccd_na
print nonoverlap_ns phase2_ns strobe_delay_ns fb_gap_ns early_lead_ns
print clkgen_vdda_ua clkgen_vccd_ua
print pd_na pd_vdda_na pd_vccd_na
.endc

.end
