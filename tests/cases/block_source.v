// Small block for the instance comparison tests.
module small_block (
    input  wire clk,
    input  wire data_in,
    output wire data_out
);

    wire [1:0] stage;

    nivora__dfxtp_1 capture (.CLK(clk), .D(data_in), .Q(stage[0]));
    nivora__inv_1 invert0 (.A(stage[0]), .Y(stage[1]));
    nivora__inv_1 invert1 (.A(stage[1]), .Y(data_out));

endmodule
