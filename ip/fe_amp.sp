.subckt fe_amp vdda vss pd inp inn out ibias

* bias from the core's iamp sink
xmpb ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, wells tied to the common source
* 1500 um2 a device for the offset, since the lvt mismatch coefficient is near 11 mv um
xm1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=125 l=12 ad=36.25 as=36.25 pd=250.58 ps=250.58
xm2 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=125 l=12 ad=36.25 as=36.25 pd=250.58 ps=250.58

* load
* long and strongly inverted so its mismatch reaches the input at a low gm ratio
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 n1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage
xm6 out n1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller compensation
xrz n1 nz vss sky130_fd_pr__res_high_po w=0.35 l=150
xcca nz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccb nz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccc nz out sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* power-down
xmpi pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmni pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpu ibias pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn n1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads, estimated until drawn
cw1 tail vss 5f
cw2 d1 vss 3f
cw3 n1 vss 3f
cw4 nz vss 2f
cw5 out vss 5f
cw6 ibias vss 3f
cw7 pdb vss 2f
.ends fe_amp
