// Self-test divider dither

`timescale 1ns/1ps

module st_dither (
    input  logic       clk,
    input  logic       rst_n,
    output logic [2:0] ratio
);

    // The accumulator's carry picks 12 in place of 11 on 0.382 of the samples, so the sample
    // phase advances by an irrational-looking share of a ring period each time. The LFSR adds
    // one LSB now and then to break the accumulator's cycles.
    localparam logic [15:0] STEP = 16'd25033;
    localparam logic [2:0]  RATIO_LOW = 3'd3;

    logic [15:0] phase;
    logic [14:0] lfsr;
    logic [16:0] sum;

    assign sum = {1'b0, phase} + {1'b0, STEP} + {16'd0, lfsr[0]};

    // Advance the LFSR, x^15 + x^14 + 1
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) lfsr <= 15'd1;
        else lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};

    // Choose the next division ratio, 8 + 3 or 8 + 4
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= '0;
            ratio <= RATIO_LOW;
        end else begin
            phase <= sum[15:0];
            ratio <= RATIO_LOW + {2'd0, sum[16]};
        end

endmodule
