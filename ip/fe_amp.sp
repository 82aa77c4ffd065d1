.subckt fe_amp vdda vss pd d1 n1 tail out ibias nbias

* bias from the core's iamp sink, plus the start-up kick into nbias
xmpb ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half of ibias into the tail diode
xmpn nbias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail
* wide and weakly inverted, since the pair leaves it only 0.1 v. two units, so the load's diode
* slews its 3 pf of gate fast enough after a start-up overshoot and its pole clears the crossover
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmt2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58

* load
* two l=20 units in series a side hold gm/id near 10 with 0.2 v left for the pair at 1.62 v
xm3a d1s d1 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3b d1 d1 d1s vdda sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4a n1s d1 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4b n1 d1 n1s vdda sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* second stage
* xm5 sits at the load's vsg, so n1 follows d1 and vdda. the sink is degenerated and rises far less
* than the core current, while xm7, a copy of iamp, follows it in full, so a surge of core current
* pulls vgp up.
xm5 out n1 vdda vdda sky130_fd_pr__pfet_01v8 w=4.4 l=8 ad=1.276 as=1.276 pd=9.18 ps=9.18
xm7 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6 out nbias outs vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrs outs vss vss sky130_fd_pr__res_high_po w=0.35 l=200

* miller compensation
* six units hold the crossover with the doubled tail
xrz n1 nz vss sky130_fd_pr__res_high_po w=0.35 l=450
xcca nz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccb nz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccc nz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccd nz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcce nz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccf nz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* power-down
* d1 is left free, because a load diode precharged to vdda held the first stage off for microseconds
xmpi pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmni pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpu ibias pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpo n1 pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads, estimated until drawn
cw1 tail vss 5f
cw2 d1 vss 3f
cw3 n1 vss 3f
cw4 nz vss 2f
cw5 out vss 5f
cw6 ibias vss 3f
cw7 pdb vss 2f
cw8 nbias vss 3f
cw9 d1s vss 1f
cw10 n1s vss 1f
cw11 outs vss 1f
.ends fe_amp
