// Median of four sorted self-test readings

`timescale 1ns/1ps

module st_median (
    input  logic [63:0]        sorted,
    input  logic [15:0]        limit,
    output logic signed [15:0] median,
    output logic               agree
);

    logic signed [15:0] least, second, third, most;
    logic signed [16:0] middle_sum;
    logic signed [16:0] low_span;
    logic signed [16:0] high_span;

    assign {most, third, second, least} = sorted;

    // Mean of the middle two
    assign middle_sum = {second[15], second} + {third[15], third};
    assign median     = middle_sum[16:1];

    // Three of the four within the limit. One run far off, as a run at a ring setting that
    // the VCO has pulled onto a whole ratio would be, leaves three that agree.
    assign low_span  = {third[15], third} - {least[15], least};
    assign high_span = {most[15], most} - {second[15], second};
    assign agree     = low_span <= $signed({1'b0, limit}) || high_span <= $signed({1'b0, limit});

endmodule
