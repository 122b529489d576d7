// Self-test control and results, in the logic clock's domain

`timescale 1ns/1ps

module st_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    output logic [15:0] rdata,
    output logic        st_en,
    input  logic        done,
    input  logic [16:0] count_i,
    input  logic [16:0] count_q,
    input  logic [16:0] count_differ,
    input  logic [16:0] count_i_only
);

    localparam logic [7:0] ADDR_CONTROL     = 8'h10;
    localparam logic [7:0] ADDR_STATUS      = 8'h11;
    localparam logic [7:0] ADDR_I_HIGH      = 8'h12;
    localparam logic [7:0] ADDR_Q_HIGH      = 8'h13;
    localparam logic [7:0] ADDR_DIFFER      = 8'h14;
    localparam logic [7:0] ADDR_I_ONLY      = 8'h15;
    localparam logic [7:0] ADDR_DUTY_I      = 8'h16;
    localparam logic [7:0] ADDR_DUTY_Q      = 8'h17;
    localparam logic [7:0] ADDR_PHASE       = 8'h18;
    localparam logic [7:0] ADDR_TIME        = 8'h19;
    localparam logic [7:0] ADDR_PHASE_LIMIT = 8'h1A;
    localparam logic [7:0] ADDR_DUTY_LIMIT  = 8'h1B;

    // 2^16 samples: half of them for 50% duty, a quarter for 90 degrees
    localparam logic [16:0] HALF    = 17'd32768;
    localparam logic [16:0] QUARTER = 17'd16384;

    // A run takes about 1.5 ms with the ring at its slowest, so 2^18 cycles (2.6 ms) means
    // that the ring or its divider has stopped
    localparam int TIMER_BITS = 18;

    logic                  done_sync;
    logic                  done_before;
    logic                  busy;
    logic                  finished;
    logic                  timed_out;
    logic                  phase_pass;
    logic                  duty_pass;
    logic [TIMER_BITS-1:0] timer;
    logic [15:0]           phase_limit;
    logic [15:0]           duty_limit;
    logic [15:0]           result_i;
    logic [15:0]           result_q;
    logic [15:0]           result_differ;
    logic [15:0]           result_i_only;
    logic signed [15:0]    duty_i_error;
    logic signed [15:0]    duty_q_error;
    logic signed [15:0]    phase_error;
    logic signed [15:0]    new_duty_i;
    logic signed [15:0]    new_duty_q;
    logic signed [15:0]    new_phase;
    logic                  start;
    logic [15:0]           run_time;

    sync_2ff done_synchroniser (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (done),
        .q     (done_sync)
    );

    assign start = write && addr == ADDR_CONTROL && wdata[0];
    assign run_time = timer[TIMER_BITS-1:2];

    // Signed errors, saturated to 16 bits
    function automatic logic signed [15:0] offset_from(input logic [16:0] count, input logic [16:0] centre);
        logic signed [17:0] difference;
        difference = $signed({1'b0, count}) - $signed({1'b0, centre});
        if (difference > 18'sd32767) offset_from = 16'sh7FFF;
        else offset_from = difference[15:0];
    endfunction

    function automatic logic [15:0] saturated(input logic [16:0] count);
        saturated = count[16] ? 16'hFFFF : count[15:0];
    endfunction

    function automatic logic meets_limit(input logic signed [15:0] error, input logic [15:0] limit);
        logic signed [16:0] wide;
        logic [16:0] magnitude;
        wide = {error[15], error};
        magnitude = error[15] ? -wide : wide;
        meets_limit = magnitude <= {1'b0, limit};
    endfunction

    assign new_duty_i = offset_from(count_i, HALF);
    assign new_duty_q = offset_from(count_q, HALF);
    assign new_phase  = offset_from(count_i_only, QUARTER);

    // Run the ring for one measurement and take the counts once the sample domain is done.
    // The counts stop changing at the edge that raises done, two flops before it is seen here.
    // Only a rising done counts, because the last run's done may still be in the synchroniser.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy          <= 1'b0;
            st_en         <= 1'b0;
            finished      <= 1'b0;
            timed_out     <= 1'b0;
            phase_pass    <= 1'b0;
            duty_pass     <= 1'b0;
            timer         <= '0;
            done_before   <= 1'b0;
            result_i      <= '0;
            result_q      <= '0;
            result_differ <= '0;
            result_i_only <= '0;
            duty_i_error  <= '0;
            duty_q_error  <= '0;
            phase_error   <= '0;
        end else if (start && !busy) begin
            done_before <= done_sync;
            busy       <= 1'b1;
            st_en      <= 1'b1;
            finished   <= 1'b0;
            timed_out  <= 1'b0;
            phase_pass <= 1'b0;
            duty_pass  <= 1'b0;
            timer      <= '0;
        end else if (busy) begin
            timer       <= timer + 1'b1;
            done_before <= done_sync;
            if (done_sync && !done_before) begin
                busy          <= 1'b0;
                st_en         <= 1'b0;
                finished      <= 1'b1;
                result_i      <= saturated(count_i);
                result_q      <= saturated(count_q);
                result_differ <= saturated(count_differ);
                result_i_only <= saturated(count_i_only);
                duty_i_error  <= new_duty_i;
                duty_q_error  <= new_duty_q;
                phase_error   <= new_phase;
                phase_pass    <= meets_limit(new_phase, phase_limit);
                duty_pass     <= meets_limit(new_duty_i, duty_limit) && meets_limit(new_duty_q, duty_limit);
            end else if (timer == '1) begin
                busy      <= 1'b0;
                st_en     <= 1'b0;
                timed_out <= 1'b1;
            end
        end

    // Pass limits: 4 degrees is 728 counts of 360/65536 degrees, 2% of duty is 1311 counts
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase_limit <= 16'd728;
            duty_limit  <= 16'd1311;
        end else if (write && !busy) begin
            if (addr == ADDR_PHASE_LIMIT) phase_limit <= wdata;
            if (addr == ADDR_DUTY_LIMIT) duty_limit <= wdata;
        end

    // Read back, registered by the register block
    always_comb
        case (addr)
            ADDR_STATUS:      rdata = {11'd0, timed_out, duty_pass, phase_pass, finished, busy};
            ADDR_I_HIGH:      rdata = result_i;
            ADDR_Q_HIGH:      rdata = result_q;
            ADDR_DIFFER:      rdata = result_differ;
            ADDR_I_ONLY:      rdata = result_i_only;
            ADDR_DUTY_I:      rdata = duty_i_error;
            ADDR_DUTY_Q:      rdata = duty_q_error;
            ADDR_PHASE:       rdata = phase_error;
            ADDR_TIME:        rdata = run_time;
            ADDR_PHASE_LIMIT: rdata = phase_limit;
            ADDR_DUTY_LIMIT:  rdata = duty_limit;
            default:          rdata = '0;
        endcase

endmodule
