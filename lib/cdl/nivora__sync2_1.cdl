* nivora__sync2_1: written by nivora::cell from tcl/nivora/cells/sync2_1.tcl
.subckt nivora__sync2_1 CLK D Q VPWR VGND VPB VNB
XMN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 ckd ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 m1 ckb D VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN4 m1 ckd mkn1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN5 mkn1 mb1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN6 mb1 m1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN7 s1 ckd mb1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 s1 ckb skn1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN9 skn1 sb1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN10 sb1 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN11 q1 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN12 m2 ckb q1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN13 m2 ckd mkn2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN14 mkn2 mb2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN15 mb2 m2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN16 s2 ckd mb2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN17 s2 ckb skn2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN18 skn2 sb2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN19 sb2 s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN20 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XMP2 ckd ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XMP3 m1 ckd D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 m1 ckb mkp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 mkp1 mb1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6 mb1 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP7 s1 ckb mb1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP8 s1 ckd skp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP9 skp1 sb1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP10 sb1 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XMP11 q1 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XMP12 m2 ckd q1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP13 m2 ckb mkp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP14 mkp2 mb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP15 mb2 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP16 s2 ckb mb2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP17 s2 ckd skp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP18 skp2 sb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP19 sb2 s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XMP20 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
.ends nivora__sync2_1
