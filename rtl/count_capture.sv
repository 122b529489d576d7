// Count domain capture

`timescale 1ns/1ps

module count_capture (
    input  logic        clk_count,
    input  logic        rst_n,
    input  logic        request,
    output logic        acknowledge,
    output logic [15:0] snapshot
);

    logic        rst_count_n;
    logic        request_level;
    logic        request_pulse;
    logic [15:0] counter;
    logic        snapshot_clk;

    reset_sync reset_count (
        .clk        (clk_count),
        .rst_n      (rst_n),
        .rst_sync_n (rst_count_n)
    );

    toggle_sync request_sync (
        .clk       (clk_count),
        .rst_n     (rst_count_n),
        .toggle_in (request),
        .level     (request_level),
        .pulse     (request_pulse)
    );

    // Free-running count, never cleared at a window boundary
    always_ff @(posedge clk_count or negedge rst_count_n)
        if (!rst_count_n) counter <= '0;
        else counter <= counter + 16'd1;

    // Clock the snapshot once a window
    // The counter and the synchronisers keep the count clock, because loss of lock is
    // judged on every window after lock.
    clock_gate snapshot_gate (
        .clk       (clk_count),
        .enable    (request_pulse),
        .gated_clk (snapshot_clk)
    );

    // Snapshot, then hand the request level back
    // The snapshot is held until the next request, so the logic domain can take it
    // as a bus once the acknowledge has passed its synchroniser.
    always_ff @(posedge snapshot_clk or negedge rst_count_n)
        if (!rst_count_n) begin
            snapshot    <= '0;
            acknowledge <= 1'b0;
        end else begin
            snapshot    <= counter;
            acknowledge <= request_level;
        end

endmodule
