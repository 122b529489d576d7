// Register block

`timescale 1ns/1ps

module ctrl_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    output logic [15:0] rdata,
    output logic        enable,
    output logic        restart_enable,
    output logic        step_enable,
    output logic        start,
    output logic [15:0] bias_wait,
    output logic [15:0] hold_wait,
    output logic [7:0]  lock_timeout,
    output logic [7:0]  reach,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        lost_set,
    input  logic        order_fault_set,
    input  logic        stepped_set,
    input  logic        hold,
    input  logic [1:0]  restarts,
    input  logic [2:0]  fail_cause,
    input  logic [2:0]  state_code,
    input  logic [3:0]  band,
    input  logic [3:0]  chosen,
    input  logic [15:0] last_count,
    input  logic [15:0] error_sum,
    input  logic [15:0] st_rdata,
    output logic        lost
);

    localparam logic [7:0] ADDR_CONTROL      = 8'h00;
    localparam logic [7:0] ADDR_STATUS       = 8'h01;
    localparam logic [7:0] ADDR_BAND         = 8'h02;
    localparam logic [7:0] ADDR_LAST_COUNT   = 8'h03;
    localparam logic [7:0] ADDR_ERROR_SUM    = 8'h04;
    localparam logic [7:0] ADDR_BIAS_WAIT    = 8'h05;
    localparam logic [7:0] ADDR_HOLD_WAIT    = 8'h06;
    localparam logic [7:0] ADDR_LOCK_TIMEOUT = 8'h07;
    localparam logic [7:0] ADDR_REACH        = 8'h08;

    logic        order_fault;
    logic        stepped;
    logic [15:0] status;
    logic        settings_clk;

    assign status = {1'b0, state_code, 1'b0, fail_cause, restarts, hold, stepped,
                     order_fault, lost, cal_fail, lock};

    // Clock the settings on a write, and once more to end the start pulse
    clock_gate settings_gate (
        .clk       (clk),
        .enable    (write || start),
        .gated_clk (settings_clk)
    );

    // Control and settings
    // The hold wait of 2000 cycles is five time constants of the hold path at slow (C1
    // through R1 and the vmid source, 3.7 us), so that the first count starts with vctrl at vmid.
    always_ff @(posedge settings_clk or negedge rst_n)
        if (!rst_n) begin
            enable         <= 1'b1;
            restart_enable <= 1'b1;
            step_enable    <= 1'b1;
            start          <= 1'b0;
            bias_wait      <= 16'd200;
            hold_wait      <= 16'd2000;
            lock_timeout   <= 8'd32;
            reach          <= 8'd9;
        end else begin
            start <= 1'b0;
            if (write) begin
                case (addr)
                    ADDR_CONTROL: begin
                        enable         <= wdata[0];
                        restart_enable <= wdata[1];
                        step_enable    <= wdata[2];
                        start          <= wdata[8];
                    end
                    ADDR_BIAS_WAIT:    bias_wait    <= wdata;
                    ADDR_HOLD_WAIT:    hold_wait    <= wdata;
                    ADDR_LOCK_TIMEOUT: lock_timeout <= wdata[7:0];
                    ADDR_REACH:        reach        <= wdata[7:0];
                    default: ;
                endcase
            end
        end

    // Sticky flags, cleared by writing one or by a start
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            lost        <= 1'b0;
            order_fault <= 1'b0;
            stepped     <= 1'b0;
        end else if (start) begin
            lost        <= 1'b0;
            order_fault <= 1'b0;
            stepped     <= 1'b0;
        end else begin
            lost        <= lost_set | (lost & !(write && addr == ADDR_STATUS && wdata[2]));
            order_fault <= order_fault_set | (order_fault & !(write && addr == ADDR_STATUS && wdata[3]));
            stepped     <= stepped_set | (stepped & !(write && addr == ADDR_STATUS && wdata[4]));
        end

    // Registered read, with the self-test at 10h to 1Fh
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rdata <= '0;
        else
            case (addr)
                ADDR_CONTROL:      rdata <= {13'd0, step_enable, restart_enable, enable};
                ADDR_STATUS:       rdata <= status;
                ADDR_BAND:         rdata <= {8'd0, chosen, band};
                ADDR_LAST_COUNT:   rdata <= last_count;
                ADDR_ERROR_SUM:    rdata <= error_sum;
                ADDR_BIAS_WAIT:    rdata <= bias_wait;
                ADDR_HOLD_WAIT:    rdata <= hold_wait;
                ADDR_LOCK_TIMEOUT: rdata <= {8'd0, lock_timeout};
                ADDR_REACH:        rdata <= {8'd0, reach};
                default:           rdata <= addr[7:4] == 4'h1 ? st_rdata : '0;
            endcase

endmodule
