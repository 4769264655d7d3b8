* sky130_fd_sc_hd__mini, extracted by Magic
.subckt sky130_fd_sc_hd__mini A VGND VNB VPB VPWR
X0 VGND A a_466_413 VNB sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 a_466_413 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1856 pd=1.86 as=0.0928 ps=0.93 w=0.64 l=0.15
X2 a_634_159 a_466_413 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.15
X3 VPWR a_466_413 a_634_159 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0928 pd=0.93 as=0.1856 ps=1.86 w=0.64 l=0.15
Cw0 A VGND 2e-16
Cw1 A a_466_413 1e-16
Cw2 VGND VNB 5e-16
.ends sky130_fd_sc_hd__mini
