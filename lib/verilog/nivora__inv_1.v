// nivora__inv_1: written by nivora::cell from tcl/nivora/cells/inv_1.tcl
`timescale 1ns / 1ps
`celldefine
module nivora__inv_1 (
    Y, A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
    specify
        (A => Y) = (0.068, 0.040);
    endspecify
endmodule
`endcelldefine
