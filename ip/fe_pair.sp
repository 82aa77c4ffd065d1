.subckt fe_pair vdda vss vgp v1 v2 vs vref d1 n1 tail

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

* pmos mirrors
* four w=3 fingers each, as drawn, so that fe_core's bias mirror can copy one finger
xmp1a v1 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp1b v1 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp1c v1 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp1d v1 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp2a v2 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp2b v2 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp2c v2 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp2d v2 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp3a vref vgp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp3b vref vgp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp3c vref vgp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp3d vref vgp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* replica diode for vref
xmn1r vref vref vss vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58

* op-amp input pair
* the nmos lvt pair sits 0.1 v above vss at every corner because it follows vgs1, and its mismatch
* coefficient is half that of the pmos lvt. 700 um2 a device is the most that keeps the v2 pole
* three times above the crossover.
xm1 d1 v1 tail vss sky130_fd_pr__nfet_01v8_lvt w=70 l=10 ad=20.3 as=20.3 pd=140.58 ps=140.58
xm2 n1 v2 tail vss sky130_fd_pr__nfet_01v8_lvt w=70 l=10 ad=20.3 as=20.3 pd=140.58 ps=140.58
.ends fe_pair
