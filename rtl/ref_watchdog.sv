// Reference watchdog, in the count domain
//
// The logic domain runs from the reference, so a reference that stops freezes it with
// lock high. The count domain runs from the QVCO's feedback, which goes on without the
// reference. The logic domain sends a heartbeat that changes every second clk_logic edge
// (every 20 ns); when no change has reached this domain for QUIET_CYCLES count cycles,
// ref_lost rises, which takes lock low and sets lost at the ports. ref_lost falls only
// once the logic domain, running again, has seen it and answered with acknowledge.

`timescale 1ns/1ps

module ref_watchdog #(
    // The count clock runs at 93 to 118 MHz (the bands' ends at 6.0 and 7.5 GHz, divided
    // by 64). A heartbeat level lasts 20 ns, at least 1.9 count cycles, so no change is
    // lost, and changes leave the synchroniser at most 20 ns plus one cycle apart: 31 ns,
    // 3.6 cycles at 118 MHz. Six quiet cycles (51 ns at 118 MHz) leave 20 ns of margin.
    parameter int QUIET_CYCLES = 6
) (
    input  logic clk_count,
    input  logic rst_n,
    input  logic heartbeat,
    input  logic acknowledge,
    output logic ref_lost
);

    localparam int QUIET_BITS = $clog2(QUIET_CYCLES + 1);
    localparam logic [QUIET_BITS-1:0] QUIET_END = QUIET_BITS'(QUIET_CYCLES);

    logic                  rst_count_n;
    logic [1:0]            synced;
    logic                  beat_seen;
    logic                  armed;
    logic [QUIET_BITS-1:0] quiet;
    logic                  change;
    logic                  stale;

    reset_sync reset_count (
        .clk        (clk_count),
        .rst_n      (rst_n),
        .rst_sync_n (rst_count_n)
    );

    sync_2ff #(.WIDTH(2)) inputs_sync (
        .clk   (clk_count),
        .rst_n (rst_count_n),
        .d     ({heartbeat, acknowledge}),
        .q     (synced)
    );

    assign change = synced[1] ^ beat_seen;

    // The reference counts as stopped only after a first heartbeat, so that a count
    // clock that starts before the logic leaves reset raises nothing
    assign stale = armed && quiet == QUIET_END;

    always_ff @(posedge clk_count or negedge rst_count_n)
        if (!rst_count_n) begin
            beat_seen <= 1'b0;
            armed     <= 1'b0;
            quiet     <= '0;
            ref_lost  <= 1'b0;
        end else begin
            beat_seen <= synced[1];
            if (change) begin
                armed <= 1'b1;
                quiet <= '0;
            end else if (quiet != QUIET_END) begin
                quiet <= quiet + 1'b1;
            end

            // A four-phase handshake with the logic domain: raised while not answered,
            // lowered once answered with the heartbeat back
            if (!ref_lost && stale && !synced[0]) ref_lost <= 1'b1;
            else if (ref_lost && synced[0] && !stale) ref_lost <= 1'b0;
        end

endmodule
