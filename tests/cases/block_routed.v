module small_block (clk,
    data_in,
    data_out);
 input clk;
 input data_in;
 output data_out;

 wire [1:0] stage;

 nivora__inv_1 invert0 (.Y(stage[1]),
    .A(stage[0]));
 nivora__dfxtp_1 capture (.Q(stage[0]),
    .CLK(clk),
    .D(data_in));
 nivora__inv_1 invert1 (.Y(data_out),
    .A(stage[1]));
endmodule
