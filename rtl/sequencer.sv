// Start-up sequencer

`timescale 1ns/1ps

module sequencer #(
    parameter int STEP_CYCLES  = 256,
    parameter int MAX_RESTARTS = 3
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart_enable,
    input  logic        start,
    input  logic [15:0] bias_wait,
    input  logic [15:0] hold_wait,
    output logic        search_start,
    output logic        search_abort,
    input  logic        search_done,
    input  logic        search_fail,
    input  logic [3:0]  search_code,
    input  logic        window_timeout,
    output logic        track,
    input  logic        loss,
    input  logic        ref_drop,
    input  logic        lock_timeout,
    input  logic        stable,
    input  logic        step_faster,
    input  logic        step_slower,
    output logic [2:0]  state_code,
    output logic        hold,
    output logic [3:0]  band,
    output logic [3:0]  chosen,
    output logic        cal_fail,
    output logic [2:0]  fail_cause,
    output logic [1:0]  restarts,
    output logic        lost_set,
    output logic        stepped_set
);

    typedef enum logic [2:0] {
        IDLE   = 3'd0,
        BIAS   = 3'd1,
        SETTLE = 3'd2,
        SEARCH = 3'd3,
        TRACK  = 3'd4,
        STEP   = 3'd5,
        FAIL   = 3'd6
    } state_t;

    localparam logic [2:0] CAUSE_REACH    = 3'd1;
    localparam logic [2:0] CAUSE_WINDOW   = 3'd2;
    localparam logic [2:0] CAUSE_RESTARTS = 3'd3;
    localparam logic [2:0] CAUSE_LOCK     = 3'd4;

    state_t      state;
    logic [15:0] timer;
    logic [3:0]  band_kept;
    logic        restart;

    assign state_code = state;
    assign track      = state == TRACK;
    assign hold       = !(state == TRACK || state == STEP);
    assign band       = state == SEARCH ? search_code : band_kept;
    assign restart    = state == TRACK && (restart_enable ? loss || lock_timeout : 1'b0);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            band_kept    <= 4'd8;
            chosen       <= 4'd8;
            cal_fail     <= 1'b0;
            fail_cause   <= '0;
            restarts     <= '0;
            search_start <= 1'b0;
            search_abort <= 1'b0;
            lost_set     <= 1'b0;
            stepped_set  <= 1'b0;
        end else begin
            search_start <= 1'b0;
            search_abort <= 1'b0;
            lost_set     <= 1'b0;
            stepped_set  <= 1'b0;

            if (!enable) begin
                state        <= IDLE;
                search_abort <= 1'b1;
            end else if (start) begin
                // Start afresh from the bias wait
                state        <= BIAS;
                timer        <= '0;
                cal_fail     <= 1'b0;
                fail_cause   <= '0;
                restarts     <= '0;
                search_abort <= 1'b1;
            end else if (window_timeout && (state == SEARCH || state == TRACK)) begin
                state        <= FAIL;
                cal_fail     <= 1'b1;
                fail_cause   <= CAUSE_WINDOW;
                search_abort <= 1'b1;
            end else begin
                // The reference came back after the watchdog saw it stop
                if (ref_drop) lost_set <= 1'b1;

                case (state)
                    // Run after reset, or when enabled again
                    IDLE: begin
                        state      <= BIAS;
                        timer      <= '0;
                        cal_fail   <= 1'b0;
                        fail_cause <= '0;
                        restarts   <= '0;
                    end

                    // Wait for the bias cell
                    BIAS: begin
                        timer <= timer + 16'd1;
                        if (timer >= bias_wait) begin
                            state <= SETTLE;
                            timer <= '0;
                        end
                    end

                    // Let vctrl reach vmid under hold
                    SETTLE: begin
                        timer <= timer + 16'd1;
                        if (timer >= hold_wait) begin
                            state        <= SEARCH;
                            search_start <= 1'b1;
                        end
                    end

                    // A search whose counts spanned the gap starts again from vmid
                    SEARCH: if (ref_drop) begin
                        state        <= SETTLE;
                        timer        <= '0;
                        search_abort <= 1'b1;
                    end else if (search_done) begin
                        band_kept <= search_code;
                        chosen    <= search_code;
                        if (search_fail) begin
                            state      <= FAIL;
                            cal_fail   <= 1'b1;
                            fail_cause <= CAUSE_REACH;
                        end else begin
                            state <= TRACK;
                        end
                    end

                    TRACK: begin
                        if (loss) lost_set <= 1'b1;
                        if (stable) restarts <= '0;

                        if (restart) begin
                            // Search again, at most three times in a row
                            timer <= '0;
                            if (restarts == 2'(MAX_RESTARTS)) begin
                                state      <= FAIL;
                                cal_fail   <= 1'b1;
                                fail_cause <= CAUSE_RESTARTS;
                            end else begin
                                state    <= SETTLE;
                                restarts <= restarts + 2'd1;
                            end
                        end else if (lock_timeout && !restart_enable) begin
                            state      <= FAIL;
                            cal_fail   <= 1'b1;
                            fail_cause <= CAUSE_LOCK;
                        end else if (step_faster && band_kept != 4'd0) begin
                            state       <= STEP;
                            timer       <= '0;
                            band_kept   <= band_kept - 4'd1;
                            stepped_set <= 1'b1;
                        end else if (step_slower && band_kept != 4'd15) begin
                            state       <= STEP;
                            timer       <= '0;
                            band_kept   <= band_kept + 4'd1;
                            stepped_set <= 1'b1;
                        end
                    end

                    // Let the loop settle on the new band
                    STEP: begin
                        timer <= timer + 16'd1;
                        if (timer == 16'(STEP_CYCLES - 1)) state <= TRACK;
                    end

                    // Hold the loop open until started again
                    FAIL: ;

                    default: state <= IDLE;
                endcase
            end
        end

endmodule
