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
* 200 um of res_high_po as twelve serpentine segments. each segment's heads add about 0.98 um of
* body, so the segments are that much shorter and the resistance is unchanged.
xrs1 outs rs1 vss sky130_fd_pr__res_high_po w=0.35 l=15.77
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l=15.77
xrs3 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.35 l=15.77
xrs4 rs3 rs4 vss sky130_fd_pr__res_high_po w=0.35 l=15.77
xrs5 rs4 rs5 vss sky130_fd_pr__res_high_po w=0.35 l=15.77
xrs6 rs5 rs6 vss sky130_fd_pr__res_high_po w=0.35 l=15.77
xrs7 rs6 rs7 vss sky130_fd_pr__res_high_po w=0.35 l=15.77
xrs8 rs7 rs8 vss sky130_fd_pr__res_high_po w=0.35 l=15.77
xrs9 rs8 rs9 vss sky130_fd_pr__res_high_po w=0.35 l=15.77
xrs10 rs9 rs10 vss sky130_fd_pr__res_high_po w=0.35 l=15.77
xrs11 rs10 rs11 vss sky130_fd_pr__res_high_po w=0.35 l=15.77
xrs12 rs11 vss vss sky130_fd_pr__res_high_po w=0.35 l=15.77

* miller compensation
* six units hold the crossover with the doubled tail
* 450 um of res_high_po as 26 serpentine segments, shortened as xrs's are
xrz1 n1 rz1 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz2 rz1 rz2 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz3 rz2 rz3 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz4 rz3 rz4 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz5 rz4 rz5 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz6 rz5 rz6 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz7 rz6 rz7 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz8 rz7 rz8 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz9 rz8 rz9 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz10 rz9 rz10 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz11 rz10 rz11 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz12 rz11 rz12 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz13 rz12 rz13 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz14 rz13 rz14 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz15 rz14 rz15 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz16 rz15 rz16 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz17 rz16 rz17 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz18 rz17 rz18 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz19 rz18 rz19 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz20 rz19 rz20 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz21 rz20 rz21 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz22 rz21 rz22 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz23 rz22 rz23 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz24 rz23 rz24 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz25 rz24 rz25 vss sky130_fd_pr__res_high_po w=0.35 l=16.37
xrz26 rz25 nz vss sky130_fd_pr__res_high_po w=0.35 l=16.37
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
.ends fe_amp
