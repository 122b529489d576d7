// Lock and loss-of-lock detector

`timescale 1ns/1ps

module lock_detect #(
    parameter int WINDOW_CYCLES  = 256,
    parameter int LOCK_WINDOWS   = 16,
    parameter int LOCK_LIMIT     = 1,
    parameter int LOSS_LIMIT     = 2,
    parameter int STABLE_WINDOWS = 256
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic               step_enable,
    input  logic [7:0]         lock_timeout,
    input  logic               order_ok,
    // The reference came back after the watchdog saw it stop: the counts across the gap
    // mean nothing, so lock falls and the run starts again
    input  logic               drop,
    input  logic               vwin_low,
    input  logic               vwin_high,
    output logic               sample,
    input  logic               busy,
    input  logic               valid,
    input  logic [15:0]        value,
    output logic               lock,
    output logic               loss,
    output logic               timeout,
    output logic               stable,
    output logic               step_faster,
    output logic               step_slower,
    output logic               order_fault,
    output logic [15:0]        count,
    output logic               count_valid,
    output logic signed [15:0] error_sum
);

    logic [7:0]         timer;
    logic               have_reference;
    logic [15:0]        reference;
    logic [4:0]         run;
    logic [7:0]         waiting;
    logic [8:0]         held;

    logic               order_all;
    logic               high_all;
    logic               low_all;
    logic               order_window;
    logic               high_window;
    logic               low_window;

    logic               boundary;
    logic [15:0]        delta;
    logic signed [17:0] error;
    logic signed [17:0] sum_next;
    logic               lock_ok;
    logic               loss_now;

    assign boundary = timer == 8'(WINDOW_CYCLES - 1);
    assign delta    = value - reference;
    assign error    = $signed({2'b00, delta}) - 18'sd256;
    assign sum_next = 18'(error_sum) + error;
    assign lock_ok  = sum_next >= -18'(LOCK_LIMIT) && sum_next <= 18'(LOCK_LIMIT);
    assign loss_now = error < -18'(LOSS_LIMIT) || error > 18'(LOSS_LIMIT)
                   || sum_next < -18'(LOSS_LIMIT) || sum_next > 18'(LOSS_LIMIT)
                   || !order_window;

    // Window timer and flag gathering
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            timer        <= '0;
            order_all    <= 1'b1;
            high_all     <= 1'b1;
            low_all      <= 1'b1;
            order_window <= 1'b0;
            high_window  <= 1'b0;
            low_window   <= 1'b0;
        end else if (!enable) begin
            timer     <= '0;
            order_all <= 1'b1;
            high_all  <= 1'b1;
            low_all   <= 1'b1;
        end else begin
            timer <= timer + 8'd1;
            if (boundary) begin
                order_window <= order_all & order_ok;
                high_window  <= high_all & vwin_high;
                low_window   <= low_all & vwin_low;
                order_all    <= 1'b1;
                high_all     <= 1'b1;
                low_all      <= 1'b1;
            end else begin
                order_all <= order_all & order_ok;
                high_all  <= high_all & vwin_high;
                low_all   <= low_all & vwin_low;
            end
        end

    // Judge each window
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sample         <= 1'b0;
            have_reference <= 1'b0;
            reference      <= '0;
            run            <= '0;
            waiting        <= '0;
            held           <= '0;
            lock           <= 1'b0;
            loss           <= 1'b0;
            timeout        <= 1'b0;
            stable         <= 1'b0;
            step_faster    <= 1'b0;
            step_slower    <= 1'b0;
            order_fault    <= 1'b0;
            count          <= '0;
            count_valid    <= 1'b0;
            error_sum      <= '0;
        end else begin
            sample      <= 1'b0;
            loss        <= 1'b0;
            timeout     <= 1'b0;
            stable      <= 1'b0;
            step_faster <= 1'b0;
            step_slower <= 1'b0;
            order_fault <= 1'b0;
            count_valid <= 1'b0;

            if (!enable) begin
                have_reference <= 1'b0;
                run            <= '0;
                waiting        <= '0;
                held           <= '0;
                lock           <= 1'b0;
                error_sum      <= '0;
            end else if (drop) begin
                have_reference <= 1'b0;
                run            <= '0;
                waiting        <= '0;
                error_sum      <= '0;
                if (lock) begin
                    lock <= 1'b0;
                    loss <= 1'b1;
                end
            end else begin
                // Request a sample at every boundary
                // A sample still outstanding means a lost window, and the next one starts a
                // new reference, because the count between them is unknown.
                if (boundary) begin
                    if (busy) begin
                        have_reference <= 1'b0;
                        run            <= '0;
                        error_sum      <= '0;
                        if (lock) begin
                            lock <= 1'b0;
                            loss <= 1'b1;
                        end
                    end else begin
                        sample <= 1'b1;
                    end

                    // Time out the lock, and mark a long lock as stable
                    if (lock) begin
                        waiting <= '0;
                        if (held != 9'(STABLE_WINDOWS)) held <= held + 9'd1;
                        if (held == 9'(STABLE_WINDOWS - 1)) stable <= 1'b1;
                    end else begin
                        held <= '0;
                        if (waiting != 8'hff) waiting <= waiting + 8'd1;
                        if (lock_timeout != 0 && waiting + 8'd1 == lock_timeout) timeout <= 1'b1;
                    end
                end

                if (valid) begin
                    reference      <= value;
                    have_reference <= 1'b1;
                end

                if (valid && have_reference) begin
                    count       <= delta;
                    count_valid <= 1'b1;

                    if (lock) begin
                        if (loss_now) begin
                            lock      <= 1'b0;
                            loss      <= 1'b1;
                            run       <= '0;
                            error_sum <= '0;
                            waiting   <= '0;
                        end else begin
                            error_sum <= 16'(sum_next);
                            // Step the band when vctrl sat outside the window all along
                            if (step_enable && high_window) step_faster <= 1'b1;
                            else if (step_enable && low_window) step_slower <= 1'b1;
                        end
                    end else if (lock_ok && order_window) begin
                        error_sum <= 16'(sum_next);
                        run       <= run + 5'd1;
                        if (run == 5'(LOCK_WINDOWS - 1)) lock <= 1'b1;
                    end else begin
                        // Start the run again from this window
                        run       <= '0;
                        error_sum <= '0;
                        if (lock_ok) order_fault <= 1'b1;
                    end
                end
            end
        end

endmodule
