.subckt int_ota vdda vss pd ibias inp inn outp outn vcm chop p1 p1b p2 p2b

* control inverters
xmpdi pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
xmndi pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter
xmpci chopb chop vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
xmnci chopb chop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter

* bias input and mirrors
xmpd ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 ua unit
xmpbn vbn ibias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 ua to the nmos diode
xmnbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets tail and sink density
xmpbc vbnc ibias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 ua to the nmos cascode bias
xmnbc2 vbnc vbnc nbc vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ replica of the nmos cascode
xmnbc1 nbc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ triode, sets sink headroom
xmnbp vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 ua to the pmos cascode bias
xmpbp2 vbpc vbpc pbc vdda sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ replica of the pmos cascode
xmpbp1 pbc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ triode, sets source headroom

* common-mode reference
xmpcm vcm ibias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 ua unit
* about 130 kohm for the ir term of vcm, 130 um of res_high_po as eight serpentine segments.
* each segment's heads add about 0.98 um of body, so the segments are that much shorter.
xrcm1 vcm rcm1 vss sky130_fd_pr__res_high_po w=0.35 l=15.39
xrcm2 rcm1 rcm2 vss sky130_fd_pr__res_high_po w=0.35 l=15.39
xrcm3 rcm2 rcm3 vss sky130_fd_pr__res_high_po w=0.35 l=15.39
xrcm4 rcm3 rcm4 vss sky130_fd_pr__res_high_po w=0.35 l=15.39
xrcm5 rcm4 rcm5 vss sky130_fd_pr__res_high_po w=0.35 l=15.39
xrcm6 rcm5 rcm6 vss sky130_fd_pr__res_high_po w=0.35 l=15.39
xrcm7 rcm6 rcm7 vss sky130_fd_pr__res_high_po w=0.35 l=15.39
xrcm8 rcm7 ncm vss sky130_fd_pr__res_high_po w=0.35 l=15.39
xmncm ncm ncm vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ vgs plus ir puts vcm near mid supply
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.9 pf decoupling, vcm is a sampler reference

* power-down clamps
xmpzd ibias pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off-state clamp, leakage only
xmpzp vbpc pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off-state clamp, leakage only
xmnzn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off-state clamp, leakage only
xmnzc vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off-state clamp, leakage only
xmnzv vc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off-state clamp, leakage only
xmnzm ncm pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off-state clamp, leakage only

* input chopper, lvt for mid-supply conduction
xmnip1 inp chopb gp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpip1 inp chop gp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnin1 inn chopb gn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpin1 inn chop gn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnip2 inp chop gn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpip2 inp chopb gn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnin2 inn chop gp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpin2 inn chopb gp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail and input pair
xmnt1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 ua unit
xmnt2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 ua unit
xmnt3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 ua unit
xmn1 foldn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ weak inversion for gm, lvt for tail headroom
xmn2 foldp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ weak inversion for gm, lvt for tail headroom

* folded cascode
xmp1a foldp ibias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 ua unit
xmp1b foldp ibias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 ua unit
xmp1c foldp ibias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 ua unit
xmp2a foldn ibias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 ua unit
xmp2b foldn ibias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 ua unit
xmp2c foldn ibias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 ua unit
xmpc1 outpi vbpc foldp vdda sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ cascode, 1.5 ua
xmpc2 outni vbpc foldn vdda sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ cascode, 1.5 ua
xmnc1 outpi vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ cascode, 1.5 ua
xmnc2 outni vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ cascode, 1.5 ua
xmns1 sinkp vc vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 1.5 ua at the vbn density
xmns2 sinkn vc vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 1.5 ua at the vbn density

* output chopper, lvt for mid-supply conduction
xmnop1 outpi chopb outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpop1 outpi chop outp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnon1 outni chopb outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpon1 outni chop outn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnop2 outpi chop outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpop2 outpi chopb outn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnon2 outni chop outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpon2 outni chopb outp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switched-capacitor common-mode feedback
xccp outp vc sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4  $ one 25 ff unit
xccn outn vc sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4  $ one 25 ff unit
xcsp stp sbp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4  $ one 25 ff unit
xcsn stn sbn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4  $ one 25 ff unit

* refresh switches, lvt for mid-supply levels
xmns1t stp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmps1t stp p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmns1b sbp p1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmps1b sbp p1b vbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmns2t stn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmps2t stn p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmns2b sbn p1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmps2b sbn p1b vbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmns3t stp p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmps3t stp p2b outp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmns3b sbp p2 vc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmps3b sbp p2b vc vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmns4t stn p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmps4t stn p2b outn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmns4b sbn p2 vc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmps4b sbn p2b vc vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
