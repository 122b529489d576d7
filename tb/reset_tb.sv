// Reset test with unknown inputs

`timescale 1ns/1ps

module reset_tb;

    logic        clk_logic;
    logic        clk_count;
    logic        rst_n;
    logic        order_iq;
    logic        order_qi;
    logic        vwin_low;
    logic        vwin_high;
    logic [7:0]  addr;
    logic [15:0] wdata;
    logic        write;
    logic        st_clk;
    logic        st_i;
    logic        st_q;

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

    logic [32:0] ever_unknown = '0;
    logic        clocks_on = 1'b0;

    pll_ctrl dut (
        .clk_logic (clk_logic),
        .clk_count (clk_count),
        .rst_n     (rst_n),
        .order_iq  (order_iq),
        .order_qi  (order_qi),
        .vwin_low  (vwin_low),
        .vwin_high (vwin_high),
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

    // Count the output bits that are unknown now
    task automatic sample_outputs(input string phase);
        logic [32:0] outputs;
        integer bit_index;
        integer unknown;
        outputs = {rdata, band, hold, lock, cal_fail, lost, st_en, st_swap_iq, st_swap_pn, st_ring_set, st_ratio, 1'b0};
        unknown = 0;
        for (bit_index = 1; bit_index < 33; bit_index = bit_index + 1)
            if ($isunknown(outputs[bit_index])) begin
                ever_unknown[bit_index] = 1'b1;
                unknown = unknown + 1;
            end
        $display("  %s: %0d unknown output bits", phase, unknown);
    endtask

    always #5 if (clocks_on) clk_logic = ~clk_logic;
    always #4.9 if (clocks_on) clk_count = ~clk_count;

    initial begin
        // Every input unknown, then reset
        {clk_logic, clk_count, rst_n, order_iq, order_qi, vwin_low, vwin_high} = 'x;
        {st_clk, st_i, st_q} = 'x;
        addr  = 'x;
        wdata = 'x;
        write = 1'bx;
        #10 rst_n = 1'b0;
        #1 sample_outputs("reset with every input unknown");

        // Run the clocks with the other inputs still unknown
        clk_logic = 1'b0;
        clk_count = 1'b0;
        clocks_on = 1'b1;
        #200 sample_outputs("reset with the clocks running");

        // Release with the bus idle and the analog flags unknown
        write = 1'b0;
        addr  = 8'h00;
        #20 rst_n = 1'b1;
        #1000 sample_outputs("after release, bus idle");

        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
