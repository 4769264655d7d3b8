// nivora__dfxtp_1: written by nivora::cell from tcl/nivora/cells/dfxtp_1.tcl
`timescale 1ns / 1ps
`celldefine
module nivora__dfxtp_1 (
    CLK, D, Q
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input CLK;
    input D;
    output Q;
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
    reg Q;
    always @(posedge CLK)
        Q <= D;
    specify
        (posedge CLK => (Q +: D)) = (0.327, 0.381);
        $setuphold(posedge CLK, posedge D, -0.016, 0.069);
        $setuphold(posedge CLK, negedge D, 0.05, 0.007);
        $width(posedge CLK, 0.254);
        $width(negedge CLK, 0.194);
    endspecify
endmodule
`endcelldefine
