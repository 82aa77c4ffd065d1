.subckt fe_core vdda vss pd vgp v1 v2 vs vref iamp iota ikick

* degeneration, about 26 kohm, six equal segments between two dummies
* every segment adds a head, so 17.66 um a segment keeps the value of one 112 um device
xr1 vs rs1 vss sky130_fd_pr__res_high_po w=1.41 l=17.66
xr2 rs1 rs2 vss sky130_fd_pr__res_high_po w=1.41 l=17.66
xr3 rs2 rs3 vss sky130_fd_pr__res_high_po w=1.41 l=17.66
xr4 rs3 rs4 vss sky130_fd_pr__res_high_po w=1.41 l=17.66
xr5 rs4 rs5 vss sky130_fd_pr__res_high_po w=1.41 l=17.66
xr6 rs5 vss vss sky130_fd_pr__res_high_po w=1.41 l=17.66
xrd1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=17.66
xrd2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=17.66

* bias branch and outputs
* one finger of the drawn mirrors, a quarter of a core branch. a narrower device lost a quarter of its
* current against the drawn mirrors, whose fingers sit in another model bin.
xmp4 nbias vgp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmnia iamp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnoa iota nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnob iota nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnoc iota nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* a weak chain gated by vref feeds the diode armed while the replica carries no current. armed feeds
* liftg, which mirrors a kick into the op amp's nmos bias and a lift into v1, which the op amp answers
* by pulling vgp down. once vref rises, xmsd takes the chain current and both paths fade out, and they
* come back if the core dips. the timer below then cuts the chain for good.
xmsc arm0 pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsx arm2 enb arm0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* w=0.5 because the w=0.42, l=20 pmos bin has a negative pclm at ss
xmsa arm1 vref arm2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsb armed vref arm1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* takes the chain with vref about 70 to 110 mv below vgs1
xmsd armed vref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn armed armed vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lift of eight times the chain current, enough for the op amp's nmos pair to carry its tail
xmsm liftg armed vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp liftg liftg vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsv v1 liftg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* kick of six times the chain current into the op amp's nmos bias
xmsk ikick liftg vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cut-off timer
* en is precharged in power-down and discharged by a copy of the core's bias current. rch recharges it
* while the chain is armed or while vs overshoots, so en reaches the latch's threshold only after the
* core has run near its operating point for several microseconds.
xmtp en pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 0.1 ua at tt
xmtd en nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* smaller lets the timer run out in the dip after a cold overshoot
xct en vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmrd rch rch vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtr en rch vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmra rch armed vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* overshoot sense, on with vs above about 0.4 v
xmrv rch en over vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmro over vs vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch
* once en falls, enb cuts the chain and holds armed at vss, en holds liftg and rch at vdda, and xmlh
* holds en low with no pull-up left against it.
xmli enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmln enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak, so the precharge wins in power-down
xmlh en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlx armed enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlg liftg en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrg rch en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down
xmpi pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmni pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpg vgp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd1 v1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd2 v2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdr vref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdb nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmda armed pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpl liftg pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrp rch pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends fe_core
