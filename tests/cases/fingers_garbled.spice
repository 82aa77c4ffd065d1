.subckt cell a b vss
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=1 ps=5 w=10 l=0.5
R0 a b 100
.ends cell
