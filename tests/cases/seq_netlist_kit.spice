* Hand-written cell SPICE for tests/test_seq_netlist.py, in the layout of the kit's files

.subckt tc_or2 A B VGND VNB VPB VPWR X
X0 n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 nx A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 nx A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 nx B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 X nx VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 X nx VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt tc_dff CLK D RESET_B VGND
+ VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Q CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 Q RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt tc_tie VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends

.subckt tc_fill VGND VNB VPB VPWR
.ends
