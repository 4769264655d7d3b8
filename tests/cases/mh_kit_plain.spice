.subckt sky130_fd_sc_hd__mini A VGND VNB VPB VPWR
X0 a_466_413# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_466_413# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 VGND a_466_413# a_634_159# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 a_634_159# a_466_413# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends
