// PLL control logic

`timescale 1ns/1ps

module pll_ctrl #(
    parameter int ST_STATE_BITS = 14
) (
    input  logic        clk_logic,
    input  logic        clk_count,
    input  logic        rst_n,
    input  logic        order_iq,
    input  logic        order_qi,
    input  logic        vwin_low,
    input  logic        vwin_high,
    input  logic [7:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    input  logic        st_clk,
    input  logic        st_i,
    input  logic        st_q,
    output logic [15:0] rdata,
    output logic [3:0]  band,
    output logic        hold,
    output logic        lock,
    output logic        cal_fail,
    output logic        lost,
    output logic        st_en,
    output logic        st_swap_iq,
    output logic        st_swap_pn,
    output logic [1:0]  st_ring_set,
    output logic [2:0]  st_ratio
);

    logic        rst_logic_n;
    logic [3:0]  flags;
    logic        order_ok;

    logic        enable;
    logic        restart_enable;
    logic        step_enable;
    logic        start;
    logic [15:0] bias_wait;
    logic [15:0] hold_wait;
    logic [7:0]  lock_timeout;
    logic [7:0]  reach;

    logic        request;
    logic        acknowledge;
    logic [15:0] snapshot;
    logic        sample;
    logic        busy;
    logic        valid;
    logic [15:0] value;
    logic        window_timeout;

    logic        search_start;
    logic        search_abort;
    logic        search_done;
    logic        search_fail;
    logic [3:0]  search_code;
    logic        search_sample;
    logic [15:0] search_count;
    logic        search_count_valid;

    logic        track;
    logic        track_sample;
    logic        loss;
    logic        lock_timeout_hit;
    logic        stable;
    logic        step_faster;
    logic        step_slower;
    logic        order_fault_set;
    logic [15:0] track_count;
    logic        track_count_valid;
    logic [15:0] error_sum;
    logic        detected_lock;
    logic        lost_flag;

    logic [1:0]  beat;
    logic        ref_lost;
    logic        ref_lost_seen;
    logic        ref_answer;
    logic        ref_drop;

    logic [2:0]  state_code;
    logic [3:0]  chosen;
    logic [2:0]  fail_cause;
    logic [1:0]  restarts;
    logic        lost_set;
    logic        stepped_set;
    logic [15:0] last_count;
    logic        last_count_clk;

    logic        st_rst_n;
    logic        st_done;
    logic [15:0] st_rdata;
    logic [16:0] st_count_i;
    logic [16:0] st_count_q;
    logic [16:0] st_count_differ;
    logic [16:0] st_count_i_only;

    reset_sync reset_logic (
        .clk        (clk_logic),
        .rst_n      (rst_n),
        .rst_sync_n (rst_logic_n)
    );

    // Analog flags
    sync_2ff #(.WIDTH(4)) flag_sync (
        .clk   (clk_logic),
        .rst_n (rst_logic_n),
        .d     ({order_iq, order_qi, vwin_low, vwin_high}),
        .q     (flags)
    );

    // Q lags I when order_iq reads low and order_qi high
    assign order_ok = !flags[3] && flags[2];

    ctrl_regs registers (
        .clk             (clk_logic),
        .rst_n           (rst_logic_n),
        .addr            (addr),
        .wdata           (wdata),
        .write           (write),
        .rdata           (rdata),
        .enable          (enable),
        .restart_enable  (restart_enable),
        .step_enable     (step_enable),
        .start           (start),
        .bias_wait       (bias_wait),
        .hold_wait       (hold_wait),
        .lock_timeout    (lock_timeout),
        .reach           (reach),
        .lock            (detected_lock & track),
        .cal_fail        (cal_fail),
        .lost_set        (lost_set),
        .order_fault_set (order_fault_set),
        .stepped_set     (stepped_set),
        .hold            (hold),
        .restarts        (restarts),
        .fail_cause      (fail_cause),
        .state_code      (state_code),
        .band            (band),
        .chosen          (chosen),
        .last_count      (last_count),
        .error_sum       (error_sum),
        .st_rdata        (st_rdata),
        .lost            (lost_flag)
    );

    // Count domain and its handshake
    count_capture capture (
        .clk_count   (clk_count),
        .rst_n       (rst_n),
        .request     (request),
        .acknowledge (acknowledge),
        .snapshot    (snapshot)
    );

    assign sample = search_sample | track_sample;

    count_sampler sampler (
        .clk         (clk_logic),
        .rst_n       (rst_logic_n),
        .sample      (sample),
        .busy        (busy),
        .valid       (valid),
        .value       (value),
        .timeout     (window_timeout),
        .request     (request),
        .acknowledge (acknowledge),
        .snapshot    (snapshot)
    );

    band_search search (
        .clk         (clk_logic),
        .rst_n       (rst_logic_n),
        .start       (search_start),
        .abort       (search_abort),
        .reach       (reach),
        .code        (search_code),
        .done        (search_done),
        .fail        (search_fail),
        .sample      (search_sample),
        .busy        (busy),
        .valid       (valid),
        .value       (value),
        .count       (search_count),
        .count_valid (search_count_valid)
    );

    lock_detect detector (
        .clk          (clk_logic),
        .rst_n        (rst_logic_n),
        .enable       (track),
        .step_enable  (step_enable),
        .lock_timeout (lock_timeout),
        .order_ok     (order_ok),
        .drop         (ref_drop),
        .vwin_low     (flags[1]),
        .vwin_high    (flags[0]),
        .sample       (track_sample),
        .busy         (busy),
        .valid        (valid),
        .value        (value),
        .lock         (detected_lock),
        .loss         (loss),
        .timeout      (lock_timeout_hit),
        .stable       (stable),
        .step_faster  (step_faster),
        .step_slower  (step_slower),
        .order_fault  (order_fault_set),
        .count        (track_count),
        .count_valid  (track_count_valid),
        .error_sum    (error_sum)
    );

    // Reference watchdog (count domain)
    // A heartbeat that changes every second clk_logic edge; the watchdog raises ref_lost
    // when it stops, and lowers it once the logic domain answers. The logic domain sees
    // ref_lost only when the reference is back: it then drops lock as for any loss, and
    // the sequencer searches again if the reference stopped during the search.
    always_ff @(posedge clk_logic or negedge rst_logic_n)
        if (!rst_logic_n) beat <= '0;
        else beat <= beat + 2'd1;

    ref_watchdog watchdog (
        .clk_count   (clk_count),
        .rst_n       (rst_n),
        .heartbeat   (beat[1]),
        .acknowledge (ref_answer),
        .ref_lost    (ref_lost)
    );

    sync_2ff ref_lost_sync (
        .clk   (clk_logic),
        .rst_n (rst_logic_n),
        .d     (ref_lost),
        .q     (ref_lost_seen)
    );

    always_ff @(posedge clk_logic or negedge rst_logic_n)
        if (!rst_logic_n) ref_answer <= 1'b0;
        else ref_answer <= ref_lost_seen;

    assign ref_drop = ref_lost_seen & !ref_answer;

    // The ports take ref_lost straight from the count domain, because the logic domain is
    // frozen while the reference is away. When ref_lost falls, lock has already been
    // dropped and lost set in the logic domain: the answer reaches the watchdog through
    // two count-domain flops, at least 17 ns after the logic domain's edge that drops lock
    // and one clk_logic period (10 ns) after the edge that sets lost.
    assign lock = detected_lock & track & !ref_lost;
    assign lost = lost_flag | ref_lost;

    sequencer control (
        .clk            (clk_logic),
        .rst_n          (rst_logic_n),
        .enable         (enable),
        .restart_enable (restart_enable),
        .start          (start),
        .bias_wait      (bias_wait),
        .hold_wait      (hold_wait),
        .search_start   (search_start),
        .search_abort   (search_abort),
        .search_done    (search_done),
        .search_fail    (search_fail),
        .search_code    (search_code),
        .window_timeout (window_timeout),
        .track          (track),
        .loss           (loss),
        .ref_drop       (ref_drop),
        .lock_timeout   (lock_timeout_hit),
        .stable         (stable),
        .step_faster    (step_faster),
        .step_slower    (step_slower),
        .state_code     (state_code),
        .hold           (hold),
        .band           (band),
        .chosen         (chosen),
        .cal_fail       (cal_fail),
        .fail_cause     (fail_cause),
        .restarts       (restarts),
        .lost_set       (lost_set),
        .stepped_set    (stepped_set)
    );

    // Self-test. The sample domain runs only while st_en starts the ring, and is held in
    // reset otherwise, so its counts cross back once done has passed a synchroniser.
    st_control #(
        .STATE_BITS (ST_STATE_BITS)
    ) selftest_control (
        .clk          (clk_logic),
        .rst_n        (rst_logic_n),
        .addr         (addr),
        .wdata        (wdata),
        .write        (write),
        .rdata        (st_rdata),
        .st_en        (st_en),
        .ring_setting (st_ring_set),
        .done         (st_done),
        .count_i      (st_count_i),
        .count_q      (st_count_q),
        .count_differ (st_count_differ),
        .count_i_only (st_count_i_only)
    );

    reset_sync reset_sample (
        .clk        (st_clk),
        .rst_n      (st_en),
        .rst_sync_n (st_rst_n)
    );

    st_dither dither (
        .clk   (st_clk),
        .rst_n (st_rst_n),
        .ratio (st_ratio)
    );

    st_counts #(
        .STATE_BITS (ST_STATE_BITS)
    ) counts (
        .clk          (st_clk),
        .rst_n        (st_rst_n),
        .sample_a     (st_i),
        .sample_b     (st_q),
        .swap_iq      (st_swap_iq),
        .swap_pn      (st_swap_pn),
        .done         (st_done),
        .count_i      (st_count_i),
        .count_q      (st_count_q),
        .count_differ (st_count_differ),
        .count_i_only (st_count_i_only)
    );

    // Last window count, from either engine
    clock_gate last_count_gate (
        .clk       (clk_logic),
        .enable    (search_count_valid || track_count_valid),
        .gated_clk (last_count_clk)
    );

    always_ff @(posedge last_count_clk or negedge rst_logic_n)
        if (!rst_logic_n) last_count <= '0;
        else if (search_count_valid) last_count <= search_count;
        else last_count <= track_count;

endmodule
