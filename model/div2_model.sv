// Divide-by-two
`timescale 1ps/1fs

module div2_model (
    input  wire clk_in,
    output reg  clk_out
);
    initial clk_out = 1'b0;

    always @(posedge clk_in)
        clk_out <= ~clk_out;
endmodule
