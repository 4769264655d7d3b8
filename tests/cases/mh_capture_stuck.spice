* A flip-flop whose master keeper is a wide inverter pair with no loop switch, written for tests/mh_capture.test
.subckt nivora__mh_dfxtp_1 CLK D VGND VNB VPB VPWR Q
XMN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN2 ckd ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 ckd ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* MASTER
XMN3 m ckb D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 m ckd D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=4.0 l=0.15
XMP4 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=8.0 l=0.15
XMN5 m mb VGND VNB sky130_fd_pr__nfet_01v8 w=4.0 l=0.15
XMP5 m mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=8.0 l=0.15

* SLAVE
XMN7 s ckd mb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 s ckb mb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN8 sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN9 sk sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 sk sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN10 s ckb sk VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 s ckd sk VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* OUTPUT
XMN11 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP11 Q s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends nivora__mh_dfxtp_1
