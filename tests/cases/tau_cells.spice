* The cells of bench tau: a case written for tests/tau.test in the form signoff writes, not an extraction
* nivora__mh_dfxtp_1
.subckt nivora__mh_dfxtp_1 CLK D Q VPWR VGND VPB VNB
XMN1 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends nivora__mh_dfxtp_1
* nivora__dfxtp_1, extracted by Magic
.subckt nivora__dfxtp_1 CLK D Q VPWR VGND VPB VNB
X0 mb m VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X1 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
Cw0 m VGND 1e-16
.ends
* sky130_fd_sc_hd__dfxtp_1, extracted by Magic
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
X0 a_634_159 a_466_413 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.64 l=0.15
X1 a_634_159 a_466_413 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.75 l=0.15
.ends
