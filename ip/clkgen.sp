* gates
* pmos at l = 0.25 because at 0.15 it leaks 0.3 nA a micron at tt and at 0.18 still 0.9 nA at ff, 80 C
.subckt clkgen_inv in out vdd vss wn=0.42 wp=0.84 l=0.15 lp=0.25
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_inv

* b sits at the vss end of the stack
.subckt clkgen_nand2 a b out vdd vss wn=0.84 wp=0.84
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_nand2

.subckt clkgen_nor2 a b out vdd vss wn=0.42 wp=1.68
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_nor2

.subckt clkgen_nand3 a b c out vdd vss wn=1.26 wp=0.84
xna out a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_nand3

* out = not (a and b or c)
.subckt clkgen_aoi21 a b c out vdd vss wn=0.84 wp=1.68
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnc out c vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn*0.145} as={wn*0.145} pd={wn+0.58} ps={wn+0.58}
xpa top a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb top b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpc out c top vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_aoi21

* true and complement drive, the complement one stage later
.subckt clkgen_driver in out outb vdd vss wn=2 wp=4
xpre in in_n vdd vss clkgen_inv wn=0.84 wp=1.68
xout in_n out vdd vss clkgen_inv wn={wn} wp={wp}
xmid in_n mid vdd vss clkgen_inv
xoutb mid outb vdd vss clkgen_inv wn={wn} wp={wp}
.ends clkgen_driver

.subckt clkgen vdda vccd vss clk pd run rst b clkg p1 p1b p1d p1db p2 p2b p2d p2db fb1 fb1b fb2 fb2b rsti rstib stb

* clock gate on vccd
* clk sits at the vss end of the nand, so in power-down it only toggles a grounded inner node
xpd_inv pd pd_n vccd vss clkgen_inv
xgate pd_n clk clkg_n vccd vss clkgen_nand2
xgate_buf clkg_n clkg vccd vss clkgen_inv wn=1 wp=2                       $ logic clock tree, about 150 fF

* run gating
xrun_inv run run_n vdda vss clkgen_inv
xrequest2 clkg run_n request2 vdda vss clkgen_nor2
xrequest1 request2 request1 vdda vss clkgen_inv

* non-overlap latch
xstart1 request2 hold2 start1 vdda vss clkgen_nor2
xstart2 request1 hold1 start2 vdda vss clkgen_nor2

* phase 1 chain
xearly1_a start1 start1_n vdda vss clkgen_inv
xearly1_b start1_n early1 vdda vss clkgen_inv
xlate1_a early1 early1_n vdda vss clkgen_inv l=0.8 lp=0.8                        $ early to delayed skew
xlate1_b early1_n late1 vdda vss clkgen_inv l=0.8 lp=0.8                         $ early to delayed skew
xhold1_a late1 late1_n vdda vss clkgen_inv l=4 lp=4                            $ non-overlap delay
xhold1_b late1_n hold1 vdda vss clkgen_inv l=4 lp=4                            $ non-overlap delay

* phase 2 chain
xearly2_a start2 start2_n vdda vss clkgen_inv
xearly2_b start2_n early2 vdda vss clkgen_inv
xlate2_a early2 early2_n vdda vss clkgen_inv l=0.8 lp=0.8                        $ early to delayed skew
xlate2_b early2_n late2 vdda vss clkgen_inv l=0.8 lp=0.8                         $ early to delayed skew
xhold2_a late2 late2_n vdda vss clkgen_inv l=4 lp=4                            $ non-overlap delay
xhold2_b late2_n hold2 vdda vss clkgen_inv l=4 lp=4                            $ non-overlap delay

* phase drivers
xdrive_p1 early1 p1 p1b vdda vss clkgen_driver wn=2 wp=4                  $ 20 switch gates and cmfb
xdrive_p1d late1 p1d p1db vdda vss clkgen_driver wn=1.5 wp=3              $ 12 switch gates
xdrive_p2 early2 p2 p2b vdda vss clkgen_driver wn=2 wp=4                  $ 20 switch gates and cmfb
xdrive_p2d late2 p2d p2db vdda vss clkgen_driver wn=1.5 wp=3              $ 12 switch gates

* feedback gating
xb_inv b b_n vdda vss clkgen_inv
xfb2_gate late2 b fb2_n vdda vss clkgen_nand2
xfb1_gate late2 b_n late1 fb1_n vdda vss clkgen_aoi21
xdrive_fb2 fb2_n fb2b fb2 vdda vss clkgen_driver wn=1.5 wp=3              $ 12 switch gates
xdrive_fb1 fb1_n fb1b fb1 vdda vss clkgen_driver wn=1.5 wp=3              $ 12 switch gates

* comparator strobe
* hold1 rises one non-overlap delay after late1, and two more stages give the strobe delay
xstb_delay_a hold1 hold1_n vdda vss clkgen_inv l=1 lp=1                  $ strobe delay
xstb_delay_b hold1_n strobe_ready vdda vss clkgen_inv l=1 lp=1           $ strobe delay
xstb_gate request1 strobe_ready run stb_n vdda vss clkgen_nand3
xstb_buf stb_n stb vdda vss clkgen_inv wn=0.84 wp=1.68                     $ comparator clock input

* reset drive
xdrive_rst rst rsti rstib vdda vss clkgen_driver wn=1 wp=2                 $ two reset switches

* wire loads, estimated until drawn
cw_pd_n pd_n vss 1f
cw_clkg_n clkg_n vss 1f
cw_clkg clkg vss 5f
cw_run_n run_n vss 1f
cw_request2 request2 vss 2f
cw_request1 request1 vss 2f
cw_start1 start1 vss 1f
cw_start2 start2 vss 1f
cw_early1 early1 vss 2f
cw_early2 early2 vss 2f
cw_late1 late1 vss 2f
cw_late2 late2 vss 2f
cw_hold1 hold1 vss 2f
cw_hold2 hold2 vss 2f
cw_b_n b_n vss 1f
cw_fb1_n fb1_n vss 1f
cw_fb2_n fb2_n vss 1f
cw_strobe_ready strobe_ready vss 1f
cw_stb_n stb_n vss 1f
cw_p1 p1 vss 5f
cw_p1b p1b vss 5f
cw_p1d p1d vss 5f
cw_p1db p1db vss 5f
cw_p2 p2 vss 5f
cw_p2b p2b vss 5f
cw_p2d p2d vss 5f
cw_p2db p2db vss 5f
cw_fb1 fb1 vss 5f
cw_fb1b fb1b vss 5f
cw_fb2 fb2 vss 5f
cw_fb2b fb2b vss 5f
cw_rsti rsti vss 5f
cw_rstib rstib vss 5f
cw_stb stb vss 5f

.ends clkgen
