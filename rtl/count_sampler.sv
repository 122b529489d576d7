// Count sampler, logic side

`timescale 1ns/1ps

module count_sampler #(
    parameter int TIMEOUT_CYCLES = 1024
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sample,
    output logic        busy,
    output logic        valid,
    output logic [15:0] value,
    output logic        timeout,
    output logic        request,
    input  logic        acknowledge,
    input  logic [15:0] snapshot
);

    logic        acknowledge_level;
    logic        acknowledge_pulse;
    logic [10:0] wait_cycles;
    logic        value_clk;

    toggle_sync acknowledge_sync (
        .clk       (clk),
        .rst_n     (rst_n),
        .toggle_in (acknowledge),
        .level     (acknowledge_level),
        .pulse     (acknowledge_pulse)
    );

    assign busy = request ^ acknowledge_level;

    // Toggle the request for each sample
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) request <= 1'b0;
        else if (sample && !busy) request <= ~request;

    // Take the snapshot a cycle after the acknowledge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) valid <= 1'b0;
        else valid <= acknowledge_pulse;

    clock_gate value_gate (
        .clk       (clk),
        .enable    (acknowledge_pulse),
        .gated_clk (value_clk)
    );

    always_ff @(posedge value_clk or negedge rst_n)
        if (!rst_n) value <= '0;
        else value <= snapshot;

    // Time out a request that never returns
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) wait_cycles <= '0;
        else if (!busy) wait_cycles <= '0;
        else if (wait_cycles != TIMEOUT_CYCLES[10:0]) wait_cycles <= wait_cycles + 11'd1;

    assign timeout = wait_cycles == TIMEOUT_CYCLES[10:0];

endmodule
