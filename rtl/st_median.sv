// Median of four self-test readings

`timescale 1ns/1ps

module st_median (
    input  logic [63:0]        readings,
    input  logic [15:0]        limit,
    output logic signed [15:0] median,
    output logic               agree
);

    logic signed [15:0] r0, r1, r2, r3;
    logic signed [15:0] low_a, high_a, low_b, high_b;
    logic signed [15:0] least, inner_a, inner_b, most;
    logic signed [15:0] second, third;
    logic signed [16:0] middle_sum;
    logic signed [16:0] low_span;
    logic signed [16:0] high_span;

    assign {r3, r2, r1, r0} = readings;

    // Sort with five compare-exchanges
    assign low_a   = r0 < r1 ? r0 : r1;
    assign high_a  = r0 < r1 ? r1 : r0;
    assign low_b   = r2 < r3 ? r2 : r3;
    assign high_b  = r2 < r3 ? r3 : r2;
    assign least   = low_a < low_b ? low_a : low_b;
    assign inner_a = low_a < low_b ? low_b : low_a;
    assign inner_b = high_a < high_b ? high_a : high_b;
    assign most    = high_a < high_b ? high_b : high_a;
    assign second  = inner_a < inner_b ? inner_a : inner_b;
    assign third   = inner_a < inner_b ? inner_b : inner_a;

    // Mean of the middle two
    assign middle_sum = {second[15], second} + {third[15], third};
    assign median     = middle_sum[16:1];

    // Three of the four within the limit. One run far off, as a run at a ring setting that
    // the VCO has pulled onto a whole ratio would be, leaves three that agree.
    assign low_span  = {third[15], third} - {least[15], least};
    assign high_span = {most[15], most} - {second[15], second};
    assign agree     = low_span <= $signed({1'b0, limit}) || high_span <= $signed({1'b0, limit});

endmodule
