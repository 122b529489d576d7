// Self-test control and results, in the logic clock's domain

`timescale 1ns/1ps

module st_control #(
    parameter int STATE_BITS = 14
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    output logic [15:0] rdata,
    output logic        st_en,
    output logic [1:0]  ring_setting,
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
    localparam logic [7:0] ADDR_PHASE_AGREE = 8'h1C;
    localparam logic [7:0] ADDR_DUTY_AGREE  = 8'h1D;
    localparam logic [7:0] ADDR_GAIN        = 8'h1E;
    localparam logic [7:0] ADDR_GAIN_AGREE  = 8'h1F;

    // Each run takes 4 x 2^STATE_BITS samples: half of them for 50% duty, a quarter for 90
    // degrees. Errors are kept in 1/65536 of the cycle whatever the run's length.
    localparam int          SCALE   = 14 - STATE_BITS;
    localparam logic [16:0] HALF    = 17'(2 ** (STATE_BITS + 1));
    localparam logic [16:0] QUARTER = 17'(2 ** STATE_BITS);

    // A run takes about 1.7 ms with the ring at its slowest setting, so 2^18 cycles (2.6 ms)
    // means that the ring or its divider has stopped
    localparam int TIMER_BITS = 18;

    // Each run's readings are corrected for the samplers' magnification in three serial
    // products, the phase first because it takes both raw duty errors. A product takes one
    // multiplier bit a step and writes its reading at WRITE_STEP. The write step of
    // PRODUCT_LOAD loads the gain, two cycles after the run's count is taken, so that the
    // path through the table can be given two cycles.
    localparam logic [1:0] PRODUCT_PHASE  = 2'd0;
    localparam logic [1:0] PRODUCT_DUTY_I = 2'd1;
    localparam logic [1:0] PRODUCT_DUTY_Q = 2'd2;
    localparam logic [1:0] PRODUCT_LOAD   = 2'd3;
    localparam logic [4:0] WRITE_STEP     = 5'd16;
    localparam int         CORRECT_CYCLES = 2 + 3 * (int'(WRITE_STEP) + 1);

    // The ring stays stopped this long after each run, so that the run's done has left the
    // synchroniser before the next run starts. The gap also holds the whole correction of
    // the run's readings, which must be in place before the next run or the reduction.
    localparam logic [5:0] GAP_CYCLES = 6'(CORRECT_CYCLES + 4);

    // Width of the table's gain, in 1/2048 up to 2. The correction takes any gain of this
    // width, so 2048 less the gain may be negative.
    localparam int GAIN_BITS = 12;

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
    logic [15:0]           first_time;
    logic [5:0]            gap;
    logic                  between;
    logic                  untrusted;
    logic [15:0]           phase_agree;
    logic [15:0]           duty_agree;
    logic [63:0]           phase_runs;
    logic [63:0]           duty_i_runs;
    logic [63:0]           duty_q_runs;
    logic                  reducing;
    logic [2:0]            reduce_step;
    logic [1:0]            quantity;
    logic [15:0]           limit_now;
    logic signed [15:0]    median;
    logic                  agrees;
    logic                  trusted;
    logic                  clock_enable;
    logic                  gated_clk;
    logic                  run_end;
    logic                  correcting;
    logic                  load_step;
    logic                  range_step;
    logic                  last_step;
    logic                  write_step;
    logic                  count_clk;
    logic                  correct_clk;
    logic                  gain_clk;
    logic                  agree_clk;
    logic [17:0]           table_count;
    logic [1:0]            table_setting;
    logic [GAIN_BITS-1:0]  table_gain;
    logic                  table_in_range;
    logic [GAIN_BITS-1:0]  gain;
    logic [GAIN_BITS-1:0]  first_gain;
    logic [GAIN_BITS-1:0]  largest;
    logic [GAIN_BITS-1:0]  smallest;
    logic [GAIN_BITS-1:0]  gain_agree;
    logic [GAIN_BITS-1:0]  agree_value;
    logic [GAIN_BITS-1:0]  table_agree;
    logic                  agree_written;
    logic                  gain_flagged;
    logic                  spread_over;
    logic [1:0]            product;
    logic [4:0]            product_step;
    logic                  bit_i;
    logic                  bit_q;
    logic                  top_bit;
    logic                  add;
    logic                  subtract;
    logic signed [12:0]    multiplicand;
    logic signed [13:0]    addend;
    logic signed [13:0]    sum;
    logic signed [12:0]    accumulator;
    logic [4:0]            low_bits;
    logic signed [17:0]    product_value;
    logic signed [15:0]    corrected;

    sync_2ff done_synchroniser (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (done),
        .q     (done_sync)
    );

    assign start = write && addr == ADDR_CONTROL && wdata[0];

    // Stop the clock of every register below while the self-test is idle. They change only
    // during a measurement or on a write to 10h to 1Fh. The done synchroniser stays on clk,
    // so that a start reads its settled output.
    assign clock_enable = busy || (write && addr[7:4] == 4'h1);

    clock_gate idle_gate (
        .clk       (clk),
        .enable    (clock_enable),
        .gated_clk (gated_clk)
    );
    assign run_time = timer[TIMER_BITS-1:2];

    // Done rises at the end of a run
    assign run_end = busy && !reducing && !between && done_sync && !done_before;

    // Signed errors in 1/65536 of the cycle, saturated to 16 bits
    function automatic logic signed [15:0] offset_from(input logic [16:0] count, input logic [16:0] centre);
        logic signed [23:0] difference;
        difference = ($signed({7'd0, count}) - $signed({7'd0, centre})) <<< SCALE;
        if (difference > 24'sd32767) offset_from = 16'sh7FFF;
        else if (difference < -24'sd32768) offset_from = 16'sh8000;
        else offset_from = difference[15:0];
    endfunction

    function automatic logic [15:0] saturated(input logic [16:0] count);
        saturated = count[16] ? 16'hFFFF : count[15:0];
    endfunction

    function automatic logic signed [15:0] saturated16(input logic signed [17:0] value);
        if (value > 18'sd32767) saturated16 = 16'sh7FFF;
        else if (value < -18'sd32768) saturated16 = 16'sh8000;
        else saturated16 = value[15:0];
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

    // Sort four readings in place, one compare-exchange a cycle, least in the lowest word
    function automatic logic [63:0] exchange(input logic [63:0] words, input logic [2:0] step);
        logic [1:0]         low;
        logic [1:0]         high;
        logic signed [15:0] word [4];
        logic signed [15:0] first;
        logic signed [15:0] other;
        logic               swap;
        case (step)
            3'd0:    {low, high} = {2'd0, 2'd1};
            3'd1:    {low, high} = {2'd2, 2'd3};
            3'd2:    {low, high} = {2'd0, 2'd2};
            3'd3:    {low, high} = {2'd1, 2'd3};
            default: {low, high} = {2'd1, 2'd2};
        endcase
        {word[3], word[2], word[1], word[0]} = words;
        first = word[low];
        other = word[high];
        swap  = first > other;
        for (int index = 0; index < 4; index++)
            if (swap && index == low) word[index] = other;
            else if (swap && index == high) word[index] = first;
        exchange = {word[3], word[2], word[1], word[0]};
    endfunction

    // Magnification of the last run, from its own length at its setting
    st_gain_table magnification (
        .setting  (table_setting),
        .count    (table_count),
        .gain     (table_gain),
        .agree    (table_agree),
        .in_range (table_in_range)
    );

    assign spread_over = {1'b0, largest} - {1'b0, smallest} > {1'b0, gain_agree};

    // Take one bit of the newest duty errors a step. The top bit weighs -2^15, so its digit
    // is negated.
    assign bit_i = duty_i_runs[{2'd0, product_step[3:0]}];
    assign bit_q = duty_q_runs[{2'd0, product_step[3:0]}];
    assign top_bit = product_step == 5'd15;

    always_comb begin
        case (product)
            PRODUCT_PHASE:  {add, subtract} = {bit_i && !bit_q, bit_q && !bit_i};
            PRODUCT_DUTY_I: {add, subtract} = {bit_i, 1'b0};
            default:        {add, subtract} = {bit_q, 1'b0};
        endcase
        if (top_bit) {add, subtract} = {subtract, add};
    end

    // Add or subtract the gain, or 2048 less the gain for the phase, at the accumulator's
    // lowest weight. The accumulator shifts right each step and keeps the five bits that
    // pass 2^11 to 2^15, so after the sixteenth step it holds the product over 2^11.
    assign multiplicand = product == PRODUCT_PHASE ? 13'sd2048 - $signed({1'b0, gain}) : $signed({1'b0, gain});
    assign addend       = add ? {multiplicand[12], multiplicand} : subtract ? -{multiplicand[12], multiplicand} : '0;
    assign sum          = {accumulator[12], accumulator} + addend;

    // Round and saturate the product into the reading. The accumulator starts at 1024 for a
    // duty error and at 2048 for the phase, so dropping the low bits rounds.
    assign product_value = product == PRODUCT_PHASE
                         ? {{2{phase_runs[15]}}, phase_runs[15:0]} - {accumulator[12], accumulator, low_bits[4:1]}
                         : {accumulator, low_bits};
    assign corrected     = saturated16(product_value);

    // Steps of the correction that change the gain registers
    assign load_step  = correcting && product == PRODUCT_LOAD && product_step == WRITE_STEP;
    assign range_step = correcting && product == PRODUCT_PHASE && product_step == '0;
    assign last_step  = correcting && product == PRODUCT_DUTY_Q && product_step == WRITE_STEP;
    assign write_step = correcting && product != PRODUCT_LOAD && product_step == WRITE_STEP;

    // Clock each group of registers only on the steps that change it, so that the table and
    // the products see still inputs outside the correction
    clock_gate count_gate (
        .clk       (gated_clk),
        .enable    (run_end),
        .gated_clk (count_clk)
    );

    clock_gate correct_gate (
        .clk       (gated_clk),
        .enable    (correcting || run_end),
        .gated_clk (correct_clk)
    );

    clock_gate gain_gate (
        .clk       (gated_clk),
        .enable    (load_step || range_step || last_step),
        .gated_clk (gain_clk)
    );

    clock_gate agree_gate (
        .clk       (gated_clk),
        .enable    (write && addr == ADDR_GAIN_AGREE),
        .gated_clk (agree_clk)
    );

    // Take the run's setting and its length at its end, as a full-length run takes it
    always_ff @(posedge count_clk or negedge rst_n)
        if (!rst_n) begin
            table_setting <= '0;
            table_count   <= '0;
        end else begin
            table_setting <= ring_setting;
            table_count   <= 18'(timer << SCALE);
        end

    // Correct the newest readings of each run while the ring waits in the gap. The flag is
    // held only while it is set and the gap lasts.
    always_ff @(posedge correct_clk or negedge rst_n)
        if (!rst_n) begin
            correcting   <= 1'b0;
            product      <= PRODUCT_LOAD;
            product_step <= '0;
            accumulator  <= '0;
            low_bits     <= '0;
        end else if (run_end) begin
            correcting   <= 1'b1;
            product      <= PRODUCT_LOAD;
            product_step <= WRITE_STEP - 5'd1;
        end else if (product_step == WRITE_STEP) begin
            correcting   <= correcting && between && product != PRODUCT_DUTY_Q;
            product_step <= '0;
            product      <= product + 2'd1;
            accumulator  <= product == PRODUCT_LOAD ? 13'sd2048 : 13'sd1024;
        end else begin
            correcting   <= correcting && between;
            accumulator  <= sum[13:1];
            low_bits     <= {sum[0], low_bits[4:1]};
            product_step <= product_step + 5'd1;
        end

    // Load the run's gain, keep the first run's gain and the range of the gains, and flag a
    // count out of range or a spread over the limit
    always_ff @(posedge gain_clk or negedge rst_n)
        if (!rst_n) begin
            gain         <= '0;
            first_gain   <= '0;
            largest      <= '0;
            smallest     <= '0;
            gain_flagged <= 1'b0;
        end else if (load_step) begin
            gain         <= table_gain;
            gain_flagged <= (gain_flagged && table_setting != 2'd0) || !table_in_range;
        end else if (range_step) begin
            if (table_setting == 2'd0) begin
                first_gain <= gain;
                largest    <= gain;
                smallest   <= gain;
            end else begin
                if (gain > largest) largest <= gain;
                if (gain < smallest) smallest <= gain;
            end
        end else if (last_step)
            gain_flagged <= gain_flagged || spread_over;

    // Largest spread of the gains: the table's own limit until one is written
    always_ff @(posedge agree_clk or negedge rst_n)
        if (!rst_n) begin
            agree_written <= 1'b0;
            agree_value   <= '0;
        end else if (!busy) begin
            agree_written <= 1'b1;
            agree_value   <= wdata[GAIN_BITS-1:0];
        end

    assign gain_agree = agree_written ? agree_value : table_agree;

    // Median and agreement of the readings in the first history, once sorted
    assign limit_now = quantity == 2'd0 ? phase_agree : duty_agree;

    st_median median_of_runs (
        .sorted (phase_runs),
        .limit  (limit_now),
        .median (median),
        .agree  (agrees)
    );

    // Run the ring once at each of its four settings and take the counts of each run once
    // the sample domain is done. The counts stop changing at the edge that raises done, two
    // flops before it is seen here. Only a rising done counts, because the last run's done
    // may still be in the synchroniser.
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            busy          <= 1'b0;
            st_en         <= 1'b0;
            ring_setting  <= 2'd0;
            between       <= 1'b0;
            gap           <= '0;
            finished      <= 1'b0;
            timed_out     <= 1'b0;
            timer         <= '0;
            first_time    <= '0;
            done_before   <= 1'b0;
            result_i      <= '0;
            result_q      <= '0;
            result_differ <= '0;
            result_i_only <= '0;
            phase_runs    <= '0;
            duty_i_runs   <= '0;
            duty_q_runs   <= '0;
            reducing      <= 1'b0;
            reduce_step   <= 3'd0;
            quantity      <= 2'd0;
            trusted       <= 1'b0;
            phase_error   <= '0;
            duty_i_error  <= '0;
            duty_q_error  <= '0;
        end else if (start && !busy) begin
            done_before  <= done_sync;
            busy         <= 1'b1;
            st_en        <= 1'b1;
            ring_setting <= 2'd0;
            between      <= 1'b0;
            finished     <= 1'b0;
            timed_out    <= 1'b0;
            timer        <= '0;
        end else if (busy && reducing) begin
            // Sort the phase, then the duty of I, then of Q, turning each to the front in turn
            if (reduce_step != 3'd5) begin
                phase_runs  <= exchange(phase_runs, reduce_step);
                reduce_step <= reduce_step + 3'd1;
            end else begin
                case (quantity)
                    2'd0:    phase_error  <= median;
                    2'd1:    duty_i_error <= median;
                    default: duty_q_error <= median;
                endcase
                trusted     <= trusted && agrees;
                phase_runs  <= duty_i_runs;
                duty_i_runs <= duty_q_runs;
                duty_q_runs <= phase_runs;
                reduce_step <= 3'd0;
                quantity    <= quantity + 2'd1;
                if (quantity == 2'd2) begin
                    reducing <= 1'b0;
                    busy     <= 1'b0;
                    finished <= 1'b1;
                end
            end
        end else if (busy && between) begin
            done_before <= done_sync;
            gap         <= gap + 6'd1;

            // Put each corrected reading in place of the raw one
            if (write_step)
                case (product)
                    PRODUCT_PHASE:  phase_runs[15:0]  <= corrected;
                    PRODUCT_DUTY_I: duty_i_runs[15:0] <= corrected;
                    default:        duty_q_runs[15:0] <= corrected;
                endcase

            if (gap == GAP_CYCLES - 6'd1) begin
                between <= 1'b0;
                if (table_setting == 2'd3) begin
                    reducing    <= 1'b1;
                    reduce_step <= 3'd0;
                    quantity    <= 2'd0;
                    trusted     <= !gain_flagged;
                end else begin
                    st_en <= 1'b1;
                    timer <= '0;
                end
            end
        end else if (busy) begin
            timer       <= timer + 1'b1;
            done_before <= done_sync;
            if (run_end) begin
                st_en         <= 1'b0;
                result_i      <= saturated(count_i);
                result_q      <= saturated(count_q);
                result_differ <= saturated(count_differ);
                result_i_only <= saturated(count_i_only);
                phase_runs    <= {phase_runs[47:0], new_phase};
                duty_i_runs   <= {duty_i_runs[47:0], new_duty_i};
                duty_q_runs   <= {duty_q_runs[47:0], new_duty_q};
                if (ring_setting == 2'd0) first_time <= run_time;
                if (ring_setting != 2'd3) ring_setting <= ring_setting + 2'd1;
                between <= 1'b1;
                gap     <= '0;
            end else if (timer == '1) begin
                busy      <= 1'b0;
                st_en     <= 1'b0;
                timed_out <= 1'b1;
            end
        end

    // Readings of the finished measurement. A reading whose runs disagree is flagged and
    // passes nothing.
    assign untrusted  = finished && !trusted;
    assign phase_pass = finished && trusted && meets_limit(phase_error, phase_limit);
    assign duty_pass  = finished && trusted && meets_limit(duty_i_error, duty_limit)
                        && meets_limit(duty_q_error, duty_limit);

    // Pass limits: 4 degrees is 728 counts of 360/65536 degrees, 2% of duty is 1311 counts.
    // Agreement limits: 1.5 degrees is 273 counts, 0.8% of duty is 524.
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            phase_limit <= 16'd728;
            duty_limit  <= 16'd1311;
            phase_agree <= 16'd273;
            duty_agree  <= 16'd524;
        end else if (write && !busy) begin
            if (addr == ADDR_PHASE_LIMIT) phase_limit <= wdata;
            if (addr == ADDR_DUTY_LIMIT) duty_limit <= wdata;
            if (addr == ADDR_PHASE_AGREE) phase_agree <= wdata;
            if (addr == ADDR_DUTY_AGREE) duty_agree <= wdata;
        end

    // Read back, registered by the register block
    always_comb
        case (addr)
            ADDR_STATUS:      rdata = {10'd0, untrusted, timed_out, duty_pass, phase_pass, finished, busy};
            ADDR_I_HIGH:      rdata = result_i;
            ADDR_Q_HIGH:      rdata = result_q;
            ADDR_DIFFER:      rdata = result_differ;
            ADDR_I_ONLY:      rdata = result_i_only;
            ADDR_DUTY_I:      rdata = duty_i_error;
            ADDR_DUTY_Q:      rdata = duty_q_error;
            ADDR_PHASE:       rdata = phase_error;
            ADDR_TIME:        rdata = first_time;
            ADDR_PHASE_LIMIT: rdata = phase_limit;
            ADDR_DUTY_LIMIT:  rdata = duty_limit;
            ADDR_PHASE_AGREE: rdata = phase_agree;
            ADDR_DUTY_AGREE:  rdata = duty_agree;
            ADDR_GAIN:        rdata = {gain_flagged, 15'(first_gain)};
            ADDR_GAIN_AGREE:  rdata = 16'(gain_agree);
            default:          rdata = '0;
        endcase

endmodule
