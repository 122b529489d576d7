// Toggle synchroniser

`timescale 1ns/1ps

module toggle_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic toggle_in,
    output logic level,
    output logic pulse
);

    logic meta;
    logic previous;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta     <= 1'b0;
            level    <= 1'b0;
            previous <= 1'b0;
        end else begin
            meta     <= toggle_in;
            level    <= meta;
            previous <= level;
        end

    // One cycle for every change of the input
    assign pulse = level ^ previous;

endmodule
