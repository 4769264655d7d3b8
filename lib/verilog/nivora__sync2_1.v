// nivora__sync2_1: written by nivora::cell from tcl/nivora/cells/sync2_1.tcl
`timescale 1ns / 1ps
`celldefine
module nivora__sync2_1 (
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
    reg stage1, Q;
    always @(posedge CLK) begin
        stage1 <= D;
        Q <= stage1;
    end
    specify
        (posedge CLK => (Q +: D)) = (0.395, 0.436);
        $setuphold(posedge CLK, posedge D, -0.057, 0.13);
        $setuphold(posedge CLK, negedge D, 0.044, 0.023);
        $width(posedge CLK, 0.306);
        $width(negedge CLK, 0.266);
    endspecify
endmodule
`endcelldefine
