// Locked-state activity of the routed logic

`timescale 1ns/1ps

module locked_tb;

    localparam real LOGIC_HALF_NS = 5.0;
    localparam int  WINDOW_CYCLES = 256;

    // In lock clk_count is the feedback divided by 2, exactly 100 MHz, and sits at a fixed
    // phase to clk_logic. A whole band search then ends on a count of 256 and the first
    // lock comes after 16 windows, as on the loop.
    localparam real COUNT_PHASE_NS = 3.7;

    localparam logic [7:0] STATUS    = 8'h01;
    localparam logic [7:0] BIAS_WAIT = 8'h05;
    localparam logic [7:0] HOLD_WAIT = 8'h06;

    logic        clk_logic = 1'b0;
    logic        clk_count = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        write = 1'b0;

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

    integer      failures = 0;
    string       reasons = "";
    string       sdf_file;
    string       vcd_file = "locked.vcd";
    integer      windows = 2;
    real         lock_ns;

    // The self-test is idle: its ring is stopped, so st_clk and the samplers stay low
    pll_ctrl dut (
        .clk_logic   (clk_logic),
        .clk_count   (clk_count),
        .rst_n       (rst_n),
        .order_iq    (1'b0),
        .order_qi    (1'b1),
        .vwin_low    (1'b0),
        .vwin_high   (1'b0),
        .addr        (addr),
        .wdata       (wdata),
        .write       (write),
        .st_clk      (1'b0),
        .st_i        (1'b0),
        .st_q        (1'b0),
        .rdata       (rdata),
        .band        (band),
        .hold        (hold),
        .lock        (lock),
        .cal_fail    (cal_fail),
        .lost        (lost),
        .st_en       (st_en),
        .st_swap_iq  (st_swap_iq),
        .st_swap_pn  (st_swap_pn),
        .st_ring_set (st_ring_set),
        .st_ratio    (st_ratio)
    );

    always #(LOGIC_HALF_NS) clk_logic = ~clk_logic;

    initial begin
        #(COUNT_PHASE_NS);
        forever #(LOGIC_HALF_NS) clk_count = ~clk_count;
    end

    `include "bench_tasks.svh"

    // Annotate the routed delays, so that no register samples its neighbour's new state
    initial
        if ($value$plusargs("sdf=%s", sdf_file)) $sdf_annotate(sdf_file, dut);

    initial begin
        void'($value$plusargs("vcd=%s", vcd_file));
        void'($value$plusargs("windows=%d", windows));

        // Reset, then shorten the bias and hold waits, which the loop model needs and the
        // ideal clocks do not
        #(200.0);
        rst_n = 1'b1;
        write_register(BIAS_WAIT, 16'd16);
        write_register(HOLD_WAIT, 16'd16);
        addr = STATUS;
        $display("  %8.2f us  reset released, waits shortened", $realtime / 1000.0);

        // Search and lock
        fork
            wait (lock === 1'b1 || cal_fail === 1'b1);
            #(200000.0);
        join_any
        disable fork;
        check(lock === 1'b1, "no lock within 200 us");
        check(cal_fail === 1'b0, "cal_fail set");
        lock_ns = $realtime;
        $display("  %8.2f us  lock on band %0d", $realtime / 1000.0, band);

        // Dump whole count windows once lock has settled for one window
        if (lock === 1'b1) begin
            #(2.0 * LOGIC_HALF_NS * WINDOW_CYCLES);
            $display("  %8.2f us  dump %0d windows to %s", $realtime / 1000.0, windows, vcd_file);
            $dumpfile(vcd_file);
            $dumpvars(0, dut);
            #(2.0 * LOGIC_HALF_NS * WINDOW_CYCLES * windows);
            $dumpflush;
            check(lock === 1'b1 && lost === 1'b0 && cal_fail === 1'b0, "lock not held while dumping");
            check(st_en === 1'b0, "self-test running");
            $display("  %8.2f us  dump ends", $realtime / 1000.0);
        end

        $display("lock_us = %.3f", lock_ns / 1000.0);
        $display("window_us = %.3f", 2.0 * LOGIC_HALF_NS * WINDOW_CYCLES * windows / 1000.0);
        if (failures == 0) $display("case locked: PASS");
        else $display("case locked: FAIL (%s)", reasons);
        $finish;
    end

endmodule
