* two made-up cells in the kit's pin style, for the netlist converter's tests

.subckt test_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends

.subckt test_dff CLK D RESET_B VGND VNB VPB
+ VPWR Q
X0 VGND D n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.12 as=0.12 pd=1.4 ps=1.4
X1 VPWR CLK n1 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XR0 VPWR Q sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
