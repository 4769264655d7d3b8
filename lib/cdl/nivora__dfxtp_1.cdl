* nivora__dfxtp_1: written by nivora::cell from tcl/nivora/cells/dfxtp_1.tcl
.subckt nivora__dfxtp_1 CLK D Q VPWR VGND VPB VNB
XMN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 ckd ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 m ckb D VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN4 m ckd mkn VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN5 mkn mb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN6 mb m VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN7 s ckd mb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 s ckb skn VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN9 skn sb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN10 sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN11 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 ckd ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 m ckd D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 m ckb mkp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 mkp mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP7 s ckb mb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP8 s ckd skp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP9 skp sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP10 sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XMP11 Q s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
.ends nivora__dfxtp_1
