.subckt fe_core vdda vss pd vgp v1 v2 vs vref iamp iota

* sensing pair
* mn1 sits near ic 0.1 at 2.5 ua, each mn2 unit at one eighth of that
xmn1 v1 v1 vss vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58
xmn2a v2 v2 vs vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58
xmn2b v2 v2 vs vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58
xmn2c v2 v2 vs vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58
xmn2d v2 v2 vs vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58
xmn2e v2 v2 vs vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58
xmn2f v2 v2 vs vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58
xmn2g v2 v2 vs vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58
xmn2h v2 v2 vs vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58

* degeneration, about 26 kohm
xr vs vss vss sky130_fd_pr__res_high_po w=1.41 l=112

* pmos mirrors
* wide enough to keep vgp above 0.3 v at ss and 1.62 v
xmp1 v1 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp2 v2 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp3 vref vgp vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* replica diode for vref
xmn1r vref vref vss vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58

* bias branch and outputs
* one eighth of a core branch
xmp4 nbias vgp vdda vdda sky130_fd_pr__pfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnia iamp nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnoa iota nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnob iota nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnoc iota nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* armed is charged in power-down and discharged once the replica carries current, so no current flows after start.
* the kick biases the op amp through iamp and lifts v1 above v2. it never pulls vgp, because a step on vgp
* couples through the miller capacitor and cuts off the op amp's second stage.
xmsa armed pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsd armed vref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsk iamp armed kick vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmse kick pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsl lift pdb vdda vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsv v1 armed lift vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down
xmpi pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmni pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpg vgp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd1 v1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd2 v2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdr vref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdb nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads, estimated until drawn
cw1 v1 vss 5f
cw2 v2 vss 10f
cw3 vs vss 10f
cw4 vgp vss 5f
cw5 vref vss 5f
cw6 nbias vss 2f
cw7 iamp vss 3f
cw8 iota vss 5f
cw9 armed vss 1f
cw10 kick vss 1f
cw11 lift vss 1f
cw12 pdb vss 3f
.ends fe_core
