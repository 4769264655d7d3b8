* Self-load cases for tests/crosscheck.test
.subckt nivora__inv_1 Y A VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Cw0 A VGND 4e-17
Cw1 A Y 1e-16
Cw2 VGND Y 2e-16
Cw3 y VPWR 3.5e-16
Cw4 VPB VNB 5e-16
.ends nivora__inv_1

.subckt nivora__inv_open Y A VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Cw0 A VGND 4e-17
Cw1 VPWR VGND 2e-17
.ends nivora__inv_open
