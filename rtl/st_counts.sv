// Self-test sample counters, in the sample clock's domain

`timescale 1ns/1ps

module st_counts #(
    parameter int STATE_BITS = 14
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sample_a,
    input  logic        sample_b,
    output logic        swap_iq,
    output logic        swap_pn,
    output logic        done,
    output logic [16:0] count_i,
    output logic [16:0] count_q,
    output logic [16:0] count_differ,
    output logic [16:0] count_i_only
);

    localparam int SETTLE_CYCLES = 16;
    localparam int GUARD_CYCLES  = 2;
    localparam int FLUSH_CYCLES  = 8;

    typedef enum logic [2:0] {SETTLE, GUARD, COUNT, FLUSH, FINISHED} stage_t;

    stage_t      stage;
    logic [1:0]  exchange;
    logic [STATE_BITS-1:0] index;
    logic [4:0]  wait_count;
    logic [1:0]  captured_a;
    logic [1:0]  captured_b;
    logic [2:0]  counting;
    logic [1:0]  state_1;
    logic [1:0]  state_2;
    logic [1:0]  state_3;
    logic        level_i;
    logic        level_q;
    logic        sampler_i;
    logic        sampler_q;

    assign swap_iq = exchange[1];
    assign swap_pn = exchange[0];

    // Step through the four exchange states, a quarter of the samples each
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            stage      <= SETTLE;
            exchange   <= 2'd0;
            index      <= '0;
            wait_count <= '0;
            done       <= 1'b0;
        end else
            case (stage)
                SETTLE: begin
                    wait_count <= wait_count + 5'd1;
                    if (wait_count == 5'(SETTLE_CYCLES - 1)) begin
                        wait_count <= '0;
                        stage      <= GUARD;
                    end
                end
                GUARD: begin
                    wait_count <= wait_count + 5'd1;
                    if (wait_count == 5'(GUARD_CYCLES - 1)) begin
                        wait_count <= '0;
                        stage      <= COUNT;
                    end
                end
                COUNT: begin
                    index <= index + 1'b1;
                    if (index == '1) begin
                        if (exchange == 2'd3) stage <= FLUSH;
                        else begin
                            exchange <= exchange + 2'd1;
                            stage    <= GUARD;
                        end
                    end
                end
                FLUSH: begin
                    wait_count <= wait_count + 5'd1;
                    if (wait_count == 5'(FLUSH_CYCLES - 1)) begin
                        stage <= FINISHED;
                        done  <= 1'b1;
                    end
                end
                default: ;
            endcase

    // Capture the samplers and align the exchange state with them. A sampler decides at the
    // edge after the state is set, its output is captured one edge later and passes a second
    // flop against a slow decision, so the state is delayed by three edges.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            captured_a <= '0;
            captured_b <= '0;
            counting   <= '0;
            state_1    <= '0;
            state_2    <= '0;
            state_3    <= '0;
        end else begin
            captured_a <= {captured_a[0], sample_a};
            captured_b <= {captured_b[0], sample_b};
            counting   <= {counting[1:0], stage == COUNT};
            state_1    <= exchange;
            state_2    <= state_1;
            state_3    <= state_2;
        end

    // Undo the exchanges
    assign sampler_i = state_3[1] ? captured_b[1] : captured_a[1];
    assign sampler_q = state_3[1] ? captured_a[1] : captured_b[1];
    assign level_i   = sampler_i ^ state_3[0];
    assign level_q   = sampler_q ^ state_3[0];

    // Count I high, Q high, I differing from Q, and I high with Q low
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count_i      <= '0;
            count_q      <= '0;
            count_differ <= '0;
            count_i_only <= '0;
        end else if (counting[2]) begin
            count_i      <= count_i + 17'(level_i);
            count_q      <= count_q + 17'(level_q);
            count_differ <= count_differ + 17'(level_i ^ level_q);
            count_i_only <= count_i_only + 17'(level_i & !level_q);
        end

endmodule
