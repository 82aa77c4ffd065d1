* fe_pair, extracted by Magic
.subckt cell a b c vss
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=1 ps=5 w=10 l=0.5
X1 s g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=12 as=4 ps=14 w=10 l=0.5
X2 b g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=1
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=192.56 ps=1.41732k w=1 l=0.5
Cw0 a b 7.6492e-16
Cw1 c vss 2.5e-15
.ends cell
