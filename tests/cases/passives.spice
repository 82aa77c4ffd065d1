* fe_core, extracted by Magic
.subckt cell en vs vss
X0 vss g en vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X1 rs1 vs vss sky130_fd_pr__res_high_po_1p41 l=17.66
X2 vss rs1 vss sky130_fd_pr__res_high_po_1p41 l=17.66
X3 vss vss vss sky130_fd_pr__res_high_po_1p41 l=17.66
X4 en vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 vs vss 1.5e-15
.ends cell
