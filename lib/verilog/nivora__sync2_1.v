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
        (posedge CLK => (Q +: D)) = (0.395, 0.437);
        $setuphold(posedge CLK, posedge D, -0.0581706, 0.129395);
        $setuphold(posedge CLK, negedge D, 0.0440104, 0.0216146);
        $width(posedge CLK, 0.305339);
        $width(negedge CLK, 0.26582);
    endspecify
endmodule
`endcelldefine
