* fe_amp, extracted by Magic
.subckt cell a b out vss
X0 a m vss sky130_fd_pr__res_high_po_0p35 l=16.37
X1 m b vss sky130_fd_pr__res_high_po_0p35 l=16.37
X2 b out sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X3 out a vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=1
X4 b a vss sky130_fd_pr__res_high_po w=1.41 l=112
C0 b out 1.1e-13
.ends cell
