* nivora__fill_1: written by nivora::cell from tcl/nivora/cells/fill_1.tcl
.subckt nivora__fill_1 VPWR VGND VPB VNB
.ends nivora__fill_1
