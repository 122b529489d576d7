// Band search

`timescale 1ns/1ps

module band_search #(
    parameter int SETTLE_CYCLES  = 32,
    parameter int COARSE_CYCLES  = 256,
    parameter int COMPARE_CYCLES = 1024
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [7:0]  reach,
    output logic [3:0]  code,
    output logic        done,
    output logic        fail,
    output logic        sample,
    input  logic        busy,
    input  logic        valid,
    input  logic [15:0] value,
    output logic [15:0] count,
    output logic        count_valid
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        FIRST,
        WINDOW,
        SECOND,
        DECIDE
    } state_t;

    typedef enum logic [1:0] {
        SAR,
        CHOSEN,
        NEIGHBOUR
    } phase_t;

    state_t             state;
    phase_t             phase;
    logic [1:0]         bit_index;
    logic [3:0]         kept;
    logic [3:0]         chosen;
    logic [10:0]        timer;
    logic               have_first;
    logic [15:0]        first_value;
    logic signed [16:0] chosen_error;

    logic [10:0]        window_cycles;
    logic signed [16:0] error;
    logic [16:0]        error_size;
    logic [16:0]        chosen_size;
    logic               too_fast;
    logic [3:0]         kept_next;
    logic               clock_enable;
    logic               gated_clk;

    assign window_cycles = phase == SAR ? 11'(COARSE_CYCLES) : 11'(COMPARE_CYCLES);
    assign error         = $signed({1'b0, count}) - $signed(17'(COMPARE_CYCLES));
    assign error_size    = error[16] ? 17'(-error) : 17'(error);
    assign chosen_size   = chosen_error[16] ? 17'(-chosen_error) : 17'(chosen_error);
    assign too_fast      = count > 16'(COARSE_CYCLES);
    assign kept_next     = too_fast ? kept | (4'd1 << bit_index) : kept;

    // Stop the clock between searches
    // Idle, with done cleared and the MSB preset in place, every register holds, and an
    // abort has nothing to stop.
    assign clock_enable = state != IDLE || start || done || code != 4'b1000;

    clock_gate idle_gate (
        .clk       (clk),
        .enable    (clock_enable),
        .gated_clk (gated_clk)
    );

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            phase        <= SAR;
            bit_index    <= 2'd3;
            kept         <= '0;
            chosen       <= '0;
            code         <= 4'b1000;
            timer        <= '0;
            have_first   <= 1'b0;
            first_value  <= '0;
            chosen_error <= '0;
            count        <= '0;
            count_valid  <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            sample       <= 1'b0;
        end else begin
            done        <= 1'b0;
            sample      <= 1'b0;
            count_valid <= 1'b0;

            if (abort) begin
                state <= IDLE;
            end else if (start) begin
                // Preset the MSB
                state     <= SETTLE;
                phase     <= SAR;
                bit_index <= 2'd3;
                kept      <= '0;
                code      <= 4'b1000;
                timer     <= '0;
                fail      <= 1'b0;
            end else begin
                case (state)
                    // Keep the MSB preset ready, so the band never shows a stale code
                    IDLE: code <= 4'b1000;

                    // Let the bank settle
                    SETTLE: begin
                        timer <= timer + 11'd1;
                        if (timer == 11'(SETTLE_CYCLES - 1)) state <= FIRST;
                    end

                    // Open the window
                    FIRST: if (!busy) begin
                        sample     <= 1'b1;
                        timer      <= '0;
                        have_first <= 1'b0;
                        state      <= WINDOW;
                    end

                    // Close it a whole window after the first request
                    WINDOW: begin
                        if (valid) begin
                            first_value <= value;
                            have_first  <= 1'b1;
                        end
                        if (timer != window_cycles - 11'd1) timer <= timer + 11'd1;
                        else if (have_first && !busy) begin
                            sample <= 1'b1;
                            state  <= SECOND;
                        end
                    end

                    SECOND: if (valid) begin
                        count       <= value - first_value;
                        count_valid <= 1'b1;
                        state       <= DECIDE;
                    end

                    DECIDE: begin
                        timer <= '0;
                        state <= SETTLE;
                        case (phase)
                            // Keep the bit while the band is still too fast
                            SAR: begin
                                kept <= kept_next;
                                if (bit_index != 2'd0) begin
                                    bit_index <= bit_index - 2'd1;
                                    code      <= kept_next | (4'd1 << (bit_index - 2'd1));
                                end else begin
                                    phase  <= CHOSEN;
                                    chosen <= kept_next;
                                    code   <= kept_next;
                                end
                            end

                            // Try the neighbour on the side of the error
                            CHOSEN: begin
                                chosen_error <= error;
                                if (!error[16] && error != 0 && chosen != 4'd15) begin
                                    phase <= NEIGHBOUR;
                                    code  <= chosen + 4'd1;
                                end else if (error[16] && chosen != 4'd0) begin
                                    phase <= NEIGHBOUR;
                                    code  <= chosen - 4'd1;
                                end else begin
                                    state <= IDLE;
                                    done  <= 1'b1;
                                    fail  <= error_size > {9'd0, reach};
                                end
                            end

                            // Keep the nearer of the two
                            default: begin
                                state <= IDLE;
                                done  <= 1'b1;
                                if (error_size < chosen_size) begin
                                    fail <= error_size > {9'd0, reach};
                                end else begin
                                    code <= chosen;
                                    fail <= chosen_size > {9'd0, reach};
                                end
                            end
                        endcase
                    end

                    default: state <= IDLE;
                endcase
            end
        end

endmodule
