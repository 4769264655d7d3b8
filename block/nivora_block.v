// Test block of every Nivora row cell built so far.
module nivora_block (
    input  wire       clk,
    input  wire [3:0] async_in,
    input  wire       chain_in,
    output wire [3:0] sync_out,
    output wire       chain_out
);

    // SYNCHRONISER ARRAY
    wire [3:1] meta;

    nivora__sync2_1 sync0        (.CLK(clk), .D(async_in[0]), .Q(sync_out[0]));
    nivora__dfxtp_1 sync1_stage1 (.CLK(clk), .D(async_in[1]), .Q(meta[1]));
    nivora__dfxtp_1 sync1_stage2 (.CLK(clk), .D(meta[1]),     .Q(sync_out[1]));
    nivora__dfxtp_1 sync2_stage1 (.CLK(clk), .D(async_in[2]), .Q(meta[2]));
    nivora__dfxtp_1 sync2_stage2 (.CLK(clk), .D(meta[2]),     .Q(sync_out[2]));
    nivora__dfxtp_1 sync3_stage1 (.CLK(clk), .D(async_in[3]), .Q(meta[3]));
    nivora__dfxtp_1 sync3_stage2 (.CLK(clk), .D(meta[3]),     .Q(sync_out[3]));

    // INVERTER CHAIN
    wire [15:1] chain;

    nivora__inv_1 chain0  (.A(chain_in),  .Y(chain[1]));
    nivora__inv_1 chain1  (.A(chain[1]),  .Y(chain[2]));
    nivora__inv_1 chain2  (.A(chain[2]),  .Y(chain[3]));
    nivora__inv_1 chain3  (.A(chain[3]),  .Y(chain[4]));
    nivora__inv_1 chain4  (.A(chain[4]),  .Y(chain[5]));
    nivora__inv_1 chain5  (.A(chain[5]),  .Y(chain[6]));
    nivora__inv_1 chain6  (.A(chain[6]),  .Y(chain[7]));
    nivora__inv_1 chain7  (.A(chain[7]),  .Y(chain[8]));
    nivora__inv_1 chain8  (.A(chain[8]),  .Y(chain[9]));
    nivora__inv_1 chain9  (.A(chain[9]),  .Y(chain[10]));
    nivora__inv_1 chain10 (.A(chain[10]), .Y(chain[11]));
    nivora__inv_1 chain11 (.A(chain[11]), .Y(chain[12]));
    nivora__inv_1 chain12 (.A(chain[12]), .Y(chain[13]));
    nivora__inv_1 chain13 (.A(chain[13]), .Y(chain[14]));
    nivora__inv_1 chain14 (.A(chain[14]), .Y(chain[15]));
    nivora__inv_1 chain15 (.A(chain[15]), .Y(chain_out));

endmodule
