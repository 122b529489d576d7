// Self-test testbench

`timescale 1ps/1fs

module selftest_tb #(
    parameter int STATE_BITS = 14
);

    localparam real VCO_PS = 156.25;
    localparam real CLK_HALF_PS = 5000.0;
    localparam real SAMPLER_DELAY_PS = 600.0;
    localparam real RING_START_PS = 20000.0;
    localparam real DEGREE_COUNTS = 65536.0 / 360.0;
    localparam real PERCENT_COUNTS = 655.36;
    localparam real RING_STEP = 0.035;
    localparam int  STATE_SAMPLES = 4 * 2 ** STATE_BITS;

    localparam logic [7:0] ST_CONTROL = 8'h10;
    localparam logic [7:0] ST_STATUS  = 8'h11;
    localparam logic [7:0] ST_I_HIGH  = 8'h12;
    localparam logic [7:0] ST_Q_HIGH  = 8'h13;
    localparam logic [7:0] ST_DIFFER  = 8'h14;
    localparam logic [7:0] ST_I_ONLY  = 8'h15;
    localparam logic [7:0] ST_DUTY_I  = 8'h16;
    localparam logic [7:0] ST_DUTY_Q  = 8'h17;
    localparam logic [7:0] ST_PHASE   = 8'h18;
    localparam logic [7:0] ST_TIME    = 8'h19;
    localparam logic [7:0] ST_PHASE_AGREE = 8'h1C;
    localparam logic [7:0] ST_DUTY_AGREE  = 8'h1D;
    localparam logic [7:0] ST_GAIN        = 8'h1E;
    localparam logic [7:0] ST_GAIN_AGREE  = 8'h1F;

    // Stimulus
    logic        clk_logic = 1'b0;
    logic        clk_count = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        write = 1'b0;
    logic        st_clk = 1'b0;
    logic        st_i = 1'b0;
    logic        st_q = 1'b0;

    wire  [15:0] rdata;
    wire  [3:0]  band;
    wire         hold;
    wire         lock;
    wire         cal_fail;
    wire         lost;
    wire         st_en;
    wire         st_swap_iq;
    wire         st_swap_pn;
    wire  [1:0]  st_ring_set;
    wire  [2:0]  st_ratio;

    // Case settings from the runner
    string  case_name = "";
    string  label = "";
    real    phase_error_deg = 0.0;
    real    duty_i_error_pct = 0.0;
    real    duty_q_error_pct = 0.0;
    real    ring_ps = 1180.0;
    real    ring_step = RING_STEP;
    real    ring_move = 0.0;
    real    sampler_gain = 1.0;
    real    ring_jitter_fs = 300.0;
    real    offset_a_pct = 0.0;
    real    offset_b_pct = 0.0;
    real    skew_a_ps = 0.0;
    real    skew_b_ps = 0.0;
    integer seed = 1;
    bit     ring_stopped = 1'b0;
    integer pulled_settings = 0;
    integer phase_agree = -1;
    integer duty_agree = -1;
    integer gain_agree = -1;

    // Results
    integer failures = 0;
    string  reasons = "";
    integer state_samples [4];
    real    phase_offset;

    always #(CLK_HALF_PS) clk_logic = ~clk_logic;
    always #(CLK_HALF_PS - 50.0) clk_count = ~clk_count;

    pll_ctrl #(
        .ST_STATE_BITS (STATE_BITS)
    ) dut (
        .clk_logic (clk_logic),
        .clk_count (clk_count),
        .rst_n     (rst_n),
        .order_iq  (1'b0),
        .order_qi  (1'b1),
        .vwin_low  (1'b0),
        .vwin_high (1'b0),
        .addr      (addr),
        .wdata     (wdata),
        .write     (write),
        .st_clk    (st_clk),
        .st_i      (st_i),
        .st_q      (st_q),
        .rdata     (rdata),
        .band      (band),
        .hold      (hold),
        .lock      (lock),
        .cal_fail  (cal_fail),
        .lost      (lost),
        .st_en     (st_en),
        .st_swap_iq(st_swap_iq),
        .st_swap_pn(st_swap_pn),
        .st_ring_set(st_ring_set),
        .st_ratio  (st_ratio)
    );

    // Share of the VCO cycle at a time, I's rising edge at 0
    function automatic real cycle_share(input real time_ps);
        real cycles;
        cycles = (time_ps + phase_offset) / VCO_PS;
        cycle_share = cycles - $floor(cycles);
    endfunction

    // Level of I or Q as a sampler reads it. A duty error is a level shift, which moves the
    // true rising and falling edges by half of it each, and the samplers see both edges moved
    // 1/gain times as far. An offset narrows the high interval that a sampler sees by its
    // share of the cycle, at both edges, and widens it when p and n are exchanged, because
    // the sampler then reads the complement.
    function automatic bit level(input bit read_q, input bit exchanged_pn, input real time_ps,
                                 input real offset_pct);
        real share;
        real duty;
        real start;
        real shift;
        real narrowing;
        share = cycle_share(time_ps);
        if (read_q) begin
            shift = duty_q_error_pct / 100.0 / (2.0 * sampler_gain);
            start = (90.0 + phase_error_deg) / 360.0 - shift;
        end else begin
            shift = duty_i_error_pct / 100.0 / (2.0 * sampler_gain);
            start = -shift;
        end
        duty = 0.5 + 2.0 * shift;
        narrowing = (exchanged_pn ? -1.0 : 1.0) * offset_pct / 100.0;
        share = share - start - narrowing / 2.0;
        share = share - $floor(share);
        level = share < duty - narrowing;
    endfunction

    // Ring and dithered divider: one rising edge of st_clk every 8 + st_ratio ring periods,
    // with the ring's period jitter adding up over them. Each ring setting lengthens the
    // period by ring_step, and every run after the first by ring_move. The settings below
    // pulled_settings are held by the VCO on exactly eight of its cycles, without jitter, so
    // their samples fall on one phase.
    initial begin : sample_clock
        real period;
        real ring;
        integer cycles;
        integer draw;
        bit pulled;
        forever begin
            wait (st_en === 1'b1);
            if (!ring_stopped) begin
                pulled = st_ring_set < pulled_settings;
                ring = ring_ps * (1.0 + ring_step * st_ring_set) * (st_ring_set > 0 ? 1.0 + ring_move : 1.0);
                if (pulled) ring = 8.0 * VCO_PS;
                #(RING_START_PS);
                while (st_en === 1'b1) begin
                    cycles = 8 + st_ratio;
                    draw = $dist_normal(seed, 0, 1000000);
                    period = cycles * ring;
                    if (!pulled) period = period + $sqrt(cycles) * ring_jitter_fs * 1.0e-3 * draw / 1.0e6;
                    #(2.0 * ring_ps) st_clk = 1'b0;
                    #(period - 2.0 * ring_ps) st_clk = 1'b1;
                end
                st_clk = 1'b0;
            end else
                wait (st_en === 1'b0);
        end
    end

    // Samplers A and B behind the exchange switches, as the analog side wires them
    always @(posedge st_clk) begin : samplers
        bit a;
        bit b;
        real now;
        now = $realtime;
        a = level(st_swap_iq, st_swap_pn, now + skew_a_ps, offset_a_pct) ^ st_swap_pn;
        b = level(!st_swap_iq, st_swap_pn, now + skew_b_ps, offset_b_pct) ^ st_swap_pn;
        state_samples[{st_swap_iq, st_swap_pn}] = state_samples[{st_swap_iq, st_swap_pn}] + 1;
        #(SAMPLER_DELAY_PS);
        st_i = a;
        st_q = b;
    end

    `include "bench_tasks.svh"

    // Start a measurement of four runs and wait for its end, at most 12 ms
    task automatic run_selftest(output logic [15:0] status);
        integer index;
        for (index = 0; index < 4; index = index + 1) state_samples[index] = 0;
        write_register(ST_CONTROL, 16'h0001);
        read_register(ST_STATUS, status);
        check(status[0] === 1'b1, "busy after start");
        while (status[0] === 1'b1 && $realtime < 1.2e10) read_register(ST_STATUS, status);
        $display("  status %04h after %.3f ms", status, $realtime / 1.0e9);
        check(st_en === 1'b0, "ring off after the run");
    endtask

    // Compare the readings with the injected errors. The phase is held to the spacing of the
    // true rising edges, which a duty error moves by half of it.
    task automatic measure(input real phase_tolerance_deg, input real duty_tolerance_pct,
                           input bit expect_phase_pass, input bit expect_duty_pass,
                           input bit expect_untrusted = 1'b0, input bit expect_gain_flag = 1'b0,
                           input bit expect_raw_off = 1'b0);
        logic [15:0] status;
        logic [15:0] value;
        real phase_deg;
        real duty_i_pct;
        real duty_q_pct;
        real true_phase_deg;
        real gain;
        real raw_phase_deg;
        real raw_i_pct;
        real raw_q_pct;
        bit  raw_off;
        integer index;

        // Widen the agreement limits where a short run's own spread would pass them
        if (phase_agree >= 0) begin
            write_register(ST_PHASE_AGREE, phase_agree[15:0]);
            read_register(ST_PHASE_AGREE, value);
            check(value === phase_agree[15:0], "phase agreement limit written");
        end
        if (duty_agree >= 0) begin
            write_register(ST_DUTY_AGREE, duty_agree[15:0]);
            read_register(ST_DUTY_AGREE, value);
            check(value === duty_agree[15:0], "duty agreement limit written");
        end
        if (gain_agree >= 0) begin
            write_register(ST_GAIN_AGREE, gain_agree[15:0]);
            read_register(ST_GAIN_AGREE, value);
            check(value === gain_agree[15:0], "gain agreement limit written");
        end
        read_register(ST_GAIN_AGREE, value);
        $display("  gain agreement limit %0d", value);

        run_selftest(status);
        check(status[1] === 1'b1, "done");
        check(status[4] === 1'b0, "no time-out");
        check(status[5] === expect_untrusted, expect_untrusted ? "reading flagged" : "reading trusted");
        read_register(ST_PHASE, value);
        phase_deg = $signed(value) / DEGREE_COUNTS;
        read_register(ST_DUTY_I, value);
        duty_i_pct = $signed(value) / PERCENT_COUNTS;
        read_register(ST_DUTY_Q, value);
        duty_q_pct = $signed(value) / PERCENT_COUNTS;
        true_phase_deg = phase_error_deg + 1.8 * (duty_i_error_pct - duty_q_error_pct);
        $display("  phase error %+.3f deg (true %+.3f), duty error I %+.3f%% (%+.3f), Q %+.3f%% (%+.3f)",
                 phase_deg, true_phase_deg, duty_i_pct, duty_i_error_pct, duty_q_pct, duty_q_error_pct);
        if (!expect_untrusted) begin
            check($abs(phase_deg - true_phase_deg) <= phase_tolerance_deg, "phase reading");
            check($abs(duty_i_pct - duty_i_error_pct) <= duty_tolerance_pct, "duty reading of I");
            check($abs(duty_q_pct - duty_q_error_pct) <= duty_tolerance_pct, "duty reading of Q");
        end
        check(status[2] === expect_phase_pass, "phase pass flag");
        check(status[3] === expect_duty_pass, "duty pass flag");

        // Read the first run's gain and its flag
        read_register(ST_GAIN, value);
        gain = value[11:0] / 2048.0;
        $display("  gain %0d/2048 at setting 0, flagged %0d", value[11:0], value[15]);
        if (!expect_untrusted) check(value[15] === 1'b0, "gain not flagged");
        if (expect_gain_flag) check(value[15] === 1'b1, "gain flagged");

        // Undo the correction with that gain to show what the samplers read
        if (gain > 0.0) begin
            raw_i_pct = duty_i_pct / gain;
            raw_q_pct = duty_q_pct / gain;
            raw_phase_deg = phase_deg + 1.8 * (raw_i_pct - raw_q_pct) * (1.0 - gain);
            $display("  raw phase error %+.3f deg, duty error I %+.3f%%, Q %+.3f%%",
                     raw_phase_deg, raw_i_pct, raw_q_pct);
            raw_off = $abs(raw_phase_deg - true_phase_deg) > phase_tolerance_deg
                      || $abs(raw_i_pct - duty_i_error_pct) > duty_tolerance_pct
                      || $abs(raw_q_pct - duty_q_error_pct) > duty_tolerance_pct;
            if (expect_raw_off) check(raw_off, "raw reading off by more than the tolerance");
        end else if (expect_raw_off) check(1'b0, "gain read");

        // Counts agree with each other
        read_register(ST_I_ONLY, value);
        index = value;
        read_register(ST_DIFFER, value);
        check(value >= index, "I differing from Q at least I high with Q low");
        for (index = 0; index < 4; index = index + 1)
            check(state_samples[index] >= STATE_SAMPLES && state_samples[index] <= STATE_SAMPLES + 160,
                  $sformatf("samples in exchange state %0d over four runs: %0d", index, state_samples[index]));
        read_register(ST_TIME, value);
        check(value > 0, "run time counted");
        $display("  run time %0d x 40 ns", value);
    endtask

    task automatic run_stopped;
        logic [15:0] status;
        run_selftest(status);
        check(status[4] === 1'b1, "time-out flagged");
        check(status[1] === 1'b0, "no result");
        check(status[3:2] === 2'b00, "no pass flags");
    endtask

    // Pick the case and run it
    initial begin
        integer draw;
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "selftest_tb: no +case=NAME given");
        label = case_name;
        void'($value$plusargs("name=%s", label));
        void'($value$plusargs("phase=%g", phase_error_deg));
        void'($value$plusargs("duty_i=%g", duty_i_error_pct));
        void'($value$plusargs("duty_q=%g", duty_q_error_pct));
        void'($value$plusargs("ring_ps=%g", ring_ps));
        void'($value$plusargs("ring_step=%g", ring_step));
        void'($value$plusargs("ring_move=%g", ring_move));
        void'($value$plusargs("gain=%g", sampler_gain));
        void'($value$plusargs("offset_a=%g", offset_a_pct));
        void'($value$plusargs("offset_b=%g", offset_b_pct));
        void'($value$plusargs("skew_a=%g", skew_a_ps));
        void'($value$plusargs("skew_b=%g", skew_b_ps));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("pulled=%d", pulled_settings));
        void'($value$plusargs("phase_agree=%d", phase_agree));
        void'($value$plusargs("duty_agree=%d", duty_agree));
        void'($value$plusargs("gain_agree=%d", gain_agree));
        draw = $dist_uniform(seed, 0, 1000000);
        phase_offset = VCO_PS * draw / 1.0e6;

        #(200000.0) rst_n = 1'b1;
        #(100000.0);
        // The tolerances check the arithmetic, not the accuracy, which the self-test model judges
        if (case_name == "measure_pass") measure(1.0, 0.3, 1'b1, 1'b1);
        else if (case_name == "measure_phase_fail") measure(1.0, 0.3, 1'b0, 1'b1);
        else if (case_name == "measure_duty_fail") measure(1.0, 0.3, 1'b1, 1'b0);
        else if (case_name == "measure_flagged") measure(1.0, 0.3, 1'b0, 1'b0, 1'b1);
        else if (case_name == "gain_end") measure(1.0, 0.3, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1);
        else if (case_name == "gain_flagged") measure(1.0, 0.3, 1'b0, 1'b0, 1'b1, 1'b1);
        else if (case_name == "ring_stopped") begin
            ring_stopped = 1'b1;
            run_stopped;
        end else $fatal(1, "selftest_tb: unknown case %s", case_name);

        if (failures == 0) $display("case %s: PASS", label);
        else $display("case %s: FAIL (%s)", label, reasons);
        $finish;
    end

endmodule
